# Sign-off table of the last CI run in runs/ci.md

Copied from the `spec/table.md` files that `signoff run` left in the 8-core run of commit 3c456e2 (the circuits and benches of 5b0b0ed), for `signoff/hunil.toml` and `signoff/decision_path.toml`. The 2-core run of the same commit left the same figures. Where a status says "on the schematic", at least one cell of the bench had no layout: the phase detector, filter and comparator were simulated from their extracted layout (`parasitics = "c"`) in every bench that holds them, and the other cells from their SPICE netlists.

## signoff/hunil.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 32-bit PRBS at 5 Mb/s and 5 mV peak, bit errors, typical corner alone | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 32-bit PRBS at 5 Mb/s and 5 mV peak, bit errors, trim code searched at each corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| bits compared against the PRBS after the lock preamble | at least 32 | 32 |  | tt | 32 | 32 | met on the schematic |
| larger tone's peak at the amplifier input during the PRBS | at most 5 | 4.939 | mV | ss_cold | 4.932 | 4.939 | met on the schematic |
| 32-bit PRBS at 5 mV peak under mismatch, bit errors | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| 32-bit PRBS at 1 mV peak, bit errors | at most 0 | 7 |  | ff_hot vin_mv=1 | 1 | 7 | missed on the schematic (stretch) |
| total supply power while receiving at 5 Mb/s | at most 2 | 0.67943 | mW | tt | 0.67943 | 0.67943 | met on the schematic |
| energy per received bit at 1.62 V | at most 200 | 94.848 | pJ | tt vdd=1.62 | 94.848 | 94.848 | met on the schematic (stretch) |
| bit-centre average of the filtered phase-detector differential output, 60 MHz bits less 40 MHz bits | at least 60 | 199.38 | mV | ss_cold | 199.38 | 199.38 | met on the schematic |
| free-running frequency after the on-chip trim search | at least 48.5, at most 51.5 | 49.326 | MHz | ff_hot | 49.326 | 50.064 | met on the schematic |
| trim steps that do not rise, over codes 0 to 31 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest trim step over codes 0 to 31 | at most 1 | 0.83508 | MHz | ff_hot | 0.75257 | 0.83508 | met on the schematic |
| trim steps that do not rise, under mismatch | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| largest trim step under mismatch | at most 1 | 0.84497 | MHz | tt sample 3 | 0.76243 | 0.84497 | met on the schematic |
| free-running frequency at the power-on code, reported for the untrimmed spread | no limit | 51.5 | MHz | tt | 45.833 | 53.354 | measured on the schematic (stretch) |
| largest frequency drift from -20 to 85 C of a code trimmed at 27 C, reported | no limit | -5.718 | % | tt | -5.718 | -5.718 | measured on the schematic (stretch) |
| limiting amplifier small-signal gain, lowest from 40 to 60 MHz, with its real loads | at least 40 | 50.249 | dB | ss_cold | 50.249 | 54.924 | met on the schematic |
| half-width of the injection lock range around the free-running frequency at 5 mV peak | at least 11.5 | 18.047 | MHz | ss_cold | 18.047 | 22.734 | met on the schematic |
| worst phase margin of the limiter's feedback stages | at least 45 | 56.979 | deg | ss_cold | 56.979 | 69.871 | met on the schematic |
| worst error of the self-biased currents after supply ramps, against their operating point | at most 5 | 0.018166 | % | ff_hot | 0.001119 | 0.018166 | met on the schematic |
| body-channel loss, least from 10 to 100 MHz, with the receiver as its load | at least 40 | 41.865 | dB | tt | 41.865 | 41.865 | met on the schematic |
| body-channel loss, greatest from 10 to 100 MHz, with the receiver as its load | at most 50 | 48.705 | dB | tt | 48.705 | 48.705 | met on the schematic |
| real-number model against transistors, filtered differential output at 40 MHz | at most 15 | 11.19 | % | tt | 4.61 | 11.19 | met on the schematic |
| real-number model against transistors, filtered differential output at 60 MHz | at most 15 | 6.1 | % | ss_cold | 1.57 | 6.1 | met on the schematic |
| failures of the trim logic's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown outputs after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and antenna violations of the trim logic in the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 7.8258 | ns | tt | 7.8258 | 7.8258 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1571 | ns | tt | 0.1571 | 0.1571 | met |
| 32-bit PRBS at 50 mV peak, 20 dB over the sensitivity row, at the stored tt code, bit errors | at most 0 | 0 |  | tt phase60=0 vin_mv=50 | 0 | 0 | met on the schematic |
| 32-bit PRBS at 5 mV peak with the 60 MHz tone 180 degrees late at every tone change, at the stored tt code, bit errors | at most 0 | 0 |  | tt phase60=180 vin_mv=5 | 0 | 0 | met on the schematic |
| code the rx deck's search finds at tt, which the held bench stores for the two rows above | at least 14, at most 14 | 14 |  | tt | 14 | 14 | met on the schematic |
| wrong decisions with either input anywhere from 0 to 0.8 V and the other near 0 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| filtered phase-detector output against VDD x lead / period, 2.9 ns at 40 MHz, input duty 40 and 60 % | at most 5 | 3.3171 | % | ss_cold | 0.96796 | 3.3171 | met on the schematic |
| phase margin of the bias's Vgs-referenced loop, with its real loads | at least 45 | 64.609 | deg | ss_cold | 64.609 | 64.959 | met on the schematic |
| phase sweep from -150 to +150 degrees at 40 and 60 MHz, input duty 0.45 and 0.57, filtered outputs of the wrong sign | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| lowest bit-centre average of the filtered differential output over the 60 MHz bits at 5 mV | at least 20 | 88.439 | mV | tt | 88.439 | 127.31 | met on the schematic |
| highest bit-centre average of the filtered differential output over the 40 MHz bits at 5 mV | at most -20 | -86.141 | mV | tt | -106.37 | -86.141 | met on the schematic |
| free-running frequency at code 31, the top of the trim's reach | at least 51.5 | 52.998 | MHz | ss_cold sample 8 | 52.998 | 67.482 | met on the schematic |
| free-running frequency at code 0, the bottom of the trim's reach | at most 48.5 | 41.873 | MHz | ff_hot sample 1 | 34.852 | 41.873 | met on the schematic |

## signoff/decision_path.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator input-referred offset, no trim, extracted layout | at most 4 | 2.9142 | mV | tt, sigma of 30 samples | 2.9142 | 2.9142 | met |
