# Sign-off table of the last CI run in runs/ci.md

Copied from the `spec/table.md` files that `signoff run` left in the run of commit 9f52748, for `signoff/hunil.toml` and `signoff/decision_path.toml`. Where a status says "on the schematic", at least one cell of the bench had no layout: the phase detector, filter and comparator were simulated from their extracted layout (`parasitics = "c"`) in every bench that holds them, and the other cells from their SPICE netlists.

## signoff/hunil.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 32-bit PRBS at 5 Mb/s and 5 mV peak, bit errors, typical corner alone | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 32-bit PRBS at 5 Mb/s and 5 mV peak, bit errors, trim code searched at each corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| bits compared against the PRBS after the lock preamble | at least 32 | 32 |  | tt | 32 | 32 | met on the schematic |
| larger tone's peak at the amplifier input during the PRBS | at most 5 | 4.9383 | mV | ss_cold | 4.9323 | 4.9383 | met on the schematic |
| 32-bit PRBS at 5 mV peak under mismatch, bit errors | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| 32-bit PRBS at 1 mV peak, bit errors | at most 0 | 2 |  | ss_cold vin_mv=1 | 0 | 2 | missed on the schematic (stretch) |
| total supply power while receiving at 5 Mb/s | at most 2 | 0.67495 | mW | tt | 0.67495 | 0.67495 | met on the schematic |
| energy per received bit at 1.62 V | at most 200 | 96.134 | pJ | tt vdd=1.62 | 96.134 | 96.134 | met on the schematic (stretch) |
| bit-centre average of the filtered phase-detector differential output, 60 MHz bits less 40 MHz bits | at least 60 | 201.37 | mV | ss_cold | 201.37 | 201.37 | met on the schematic |
| comparator input-referred offset, no trim | at most 4 | 2.7788 | mV | tt, sigma of 30 samples | 2.7788 | 2.7788 | met on the schematic |
| free-running frequency after the on-chip trim search | at least 48.5, at most 51.5 | 49.521 | MHz | ff_hot | 49.521 | 50.074 | met on the schematic |
| trim steps that do not rise, over codes 0 to 31 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest trim step over codes 0 to 31 | at most 1 | 0.81507 | MHz | ss_cold | 0.76042 | 0.81507 | met on the schematic |
| trim steps that do not rise, under mismatch | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| largest trim step under mismatch | at most 1 | 0.85113 | MHz | tt sample 2 | 0.77257 | 0.85113 | met on the schematic |
| free-running frequency at the power-on code, reported for the untrimmed spread | no limit | 51.91 | MHz | tt | 50.059 | 51.91 | measured on the schematic (stretch) |
| largest frequency drift from -20 to 85 C of a code trimmed at 27 C, reported | no limit | -7.556 | % | tt | -7.556 | -7.556 | measured on the schematic (stretch) |
| limiting amplifier small-signal gain, lowest from 40 to 60 MHz, with its real loads | at least 40 | 50.249 | dB | ss_cold | 50.249 | 54.924 | met on the schematic |
| half-width of the injection lock range around the free-running frequency at 5 mV peak | at least 11.5 | 18.047 | MHz | ss_cold | 18.047 | 22.734 | met on the schematic |
| worst phase margin of the limiter's feedback stages | at least 45 | 56.979 | deg | ss_cold | 56.979 | 69.871 | met on the schematic |
| worst error of the self-biased currents after supply ramps, against their operating point | at most 5 | 0.010563 | % | ff_hot | 0.00069556 | 0.010563 | met on the schematic |
| body-channel loss, least from 10 to 100 MHz, with the receiver as its load | at least 40 | 41.865 | dB | tt | 41.865 | 41.865 | met on the schematic |
| body-channel loss, greatest from 10 to 100 MHz, with the receiver as its load | at most 50 | 48.705 | dB | tt | 48.705 | 48.705 | met on the schematic |
| real-number model against transistors, filtered differential output at 40 MHz | at most 15 | 9.13 | % | ss_cold | 1.55 | 9.13 | met on the schematic |
| real-number model against transistors, filtered differential output at 60 MHz | at most 15 | 11.03 | % | tt | 3.86 | 11.03 | met on the schematic |
| failures of the trim logic's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown outputs after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and antenna violations of the trim logic in the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 7.8258 | ns | tt | 7.8258 | 7.8258 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1571 | ns | tt | 0.1571 | 0.1571 | met |
| 32-bit PRBS at 50 mV peak, 20 dB over the sensitivity row, at the stored tt code, bit errors | at most 0 | 0 |  | tt phase60=0 vin_mv=50 | 0 | 0 | met on the schematic |
| 32-bit PRBS at 5 mV peak with the 60 MHz tone 180 degrees late at every tone change, at the stored tt code, bit errors | at most 0 | 0 |  | tt phase60=180 vin_mv=5 | 0 | 0 | met on the schematic |
| code the rx deck's search finds at tt, which the held bench stores for the two rows above | at least 13, at most 13 | 13 |  | tt | 13 | 13 | met on the schematic |
| wrong decisions with either input anywhere from 0 to 0.8 V and the other near 0 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| filtered phase-detector output against VDD x lead / period, 2.9 ns at 40 MHz, input duty 40 and 60 % | at most 5 | 2.1026 | % | ss_cold | 0.96028 | 2.1026 | met on the schematic |
| phase margin of the bias's Vgs-referenced loop, with its real loads | at least 45 | 73.824 | deg | ss_cold | 73.824 | 74.034 | met on the schematic |
| phase sweep from -150 to +150 degrees at 40 and 60 MHz, input duty 0.45 and 0.57, filtered outputs of the wrong sign | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| lowest bit-centre average of the filtered differential output over the 60 MHz bits at 5 mV | at least 20 | 92.745 | mV | tt | 92.745 | 121.48 | met on the schematic |
| highest bit-centre average of the filtered differential output over the 40 MHz bits at 5 mV | at most -20 | -84.862 | mV | tt | -109.89 | -84.862 | met on the schematic |
| free-running frequency at code 31, the top of the trim's reach | at least 51.5 | 56.326 | MHz | ss_cold sample 1 | 56.326 | 62.98 | met on the schematic |
| free-running frequency at code 0, the bottom of the trim's reach | at most 48.5 | 40.709 | MHz | ss_cold sample 9 | 36.054 | 40.709 | met on the schematic |

## signoff/decision_path.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator input-referred offset, no trim, extracted layout | at most 4 | 2.7788 | mV | tt, sigma of 30 samples | 2.7788 | 2.7788 | met |
