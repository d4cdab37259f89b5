# Sign-off table of the last CI run in runs/ci.md

Copied from the `spec/table.md` files that `signoff run` left in the 8-core CI run of commit 11766bb (2026-12-23); the run of adcc0a7 left the same tables, for `signoff/hunil.toml` and `signoff/decision_path.toml`. Where a status says "on the schematic", at least one cell of the bench had no layout: the phase detector, filter and comparator were simulated from their extracted layout (`parasitics = "c"`) in every bench that holds them, and the other cells from their SPICE netlists.

## signoff/hunil.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 32-bit PRBS at 5 Mb/s and 5 mV peak, bit errors, typical corner alone | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 32-bit PRBS at 5 Mb/s and 5 mV peak, bit errors, trim code searched at each corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| bits compared against the PRBS after the lock preamble | at least 32 | 32 |  | tt | 32 | 32 | met on the schematic |
| larger tone's peak at the amplifier input during the PRBS | at most 5 | 4.8662 | mV | ss_cold | 4.8415 | 4.8662 | met on the schematic |
| 32-bit PRBS at 5 mV peak under mismatch, bit errors | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| 32-bit PRBS at 1 mV peak, bit errors | at most 0 | 3 |  | ff_hot vin_mv=1 | 0 | 3 | missed on the schematic (stretch) |
| total supply power while receiving at 5 Mb/s | at most 2 | 1.0885 | mW | tt | 1.0885 | 1.0885 | met on the schematic |
| energy per received bit at 1.62 V | at most 200 | 146.26 | pJ | tt vdd=1.62 | 146.26 | 146.26 | met on the schematic (stretch) |
| bit-centre average of the filtered phase-detector differential output, 60 MHz bits less 40 MHz bits | at least 60 | 169.77 | mV | ss_cold | 169.77 | 169.77 | met on the schematic |
| free-running frequency after the on-chip trim search | at least 48.5, at most 51.5 | 49.534 | MHz | ss_cold | 49.534 | 50.105 | met on the schematic |
| trim steps that do not rise, over codes 0 to 31 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest trim step over codes 0 to 31 | at most 1 | 0.83152 | MHz | ff_hot | 0.61652 | 0.83152 | met on the schematic |
| trim steps that do not rise, under mismatch | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| largest trim step under mismatch | at most 1 | 0.8804 | MHz | tt sample 6 | 0.75626 | 0.8804 | met on the schematic |
| free-running frequency at the power-on code, reported for the untrimmed spread | no limit | 51.51 | MHz | tt | 45.912 | 53.331 | measured on the schematic (stretch) |
| largest frequency drift from -20 to 85 C of a code trimmed at 27 C, reported | no limit | -5.787 | % | tt | -5.787 | -5.787 | measured on the schematic (stretch) |
| limiting amplifier small-signal gain, lowest from 40 to 60 MHz, with its real loads | at least 40 | 54.706 | dB | ff_hot | 54.706 | 69.618 | met on the schematic |
| half-width of the injection lock range around the free-running frequency at 5 mV peak | at least 11.5 | 15.703 | MHz | ff_hot | 15.703 | 21.328 | met on the schematic |
| worst phase margin of the limiter's feedback stages | at least 45 | 77.117 | deg | ss_cold | 77.117 | 86.241 | met on the schematic |
| worst error of the self-biased currents after supply ramps, against their operating point | at most 5 | 0.019779 | % | ff_hot | 0.00057284 | 0.019779 | met on the schematic |
| body-channel loss, least from 10 to 100 MHz, with the receiver as its load | at least 40 | 41.942 | dB | tt | 41.942 | 41.942 | met on the schematic |
| body-channel loss, greatest from 10 to 100 MHz, with the receiver as its load | at most 50 | 48.756 | dB | tt | 48.756 | 48.756 | met on the schematic |
| real-number model against transistors, filtered differential output at 40 MHz | at most 15 | 6.71 | % | ss_cold | 0.66 | 6.71 | met on the schematic |
| real-number model against transistors, filtered differential output at 60 MHz | at most 15 | 4.2 | % | ss_cold | 0.17 | 4.2 | met on the schematic |
| failures of the trim logic's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown outputs after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and antenna violations of the trim logic in the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 8.7487 | ns | tt | 8.7487 | 8.7487 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1157 | ns | tt | 0.1157 | 0.1157 | met |
| 32-bit PRBS at 50 mV peak, 20 dB over the sensitivity row, at the stored tt code, bit errors | at most 0 | 0 |  | tt phase60=0 vin_mv=50 | 0 | 0 | met on the schematic |
| 32-bit PRBS at 5 mV peak with the 60 MHz tone 180 degrees late at every tone change, at the stored tt code, bit errors | at most 0 | 0 |  | tt phase60=180 vin_mv=5 | 0 | 0 | met on the schematic |
| code the rx deck's search finds at tt, which the held bench stores for the two rows above and the model bench compares at | at least 14, at most 14 | 14 |  | tt | 14 | 14 | met on the schematic |
| real-number model against transistors, filtered differential output at 40 MHz, at the rx deck's searched code | at most 15 | 11.15 | % | ss_cold | 0.66 | 11.15 | met on the schematic |
| real-number model against transistors, filtered differential output at 60 MHz, at the rx deck's searched code | at most 15 | 2.83 | % | tt | 0.17 | 2.83 | met on the schematic |
| code the rx deck's search finds at ss_cold, which the model bench compares at | at least 22, at most 22 | 22 |  | ss_cold | 22 | 22 | met on the schematic |
| code the rx deck's search finds at ff_hot, which the model bench compares at | at least 12, at most 12 | 12 |  | ff_hot | 12 | 12 | met on the schematic |
| wrong decisions with either input anywhere from 0 to 0.8 V and the other near 0 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| filtered phase-detector output against VDD x lead / period, 2.9 ns at 40 MHz, input duty 40 and 60 % | at most 5 | 3.3493 | % | ss_cold | 0.96701 | 3.3493 | met on the schematic |
| phase margin of the bias's Vgs-referenced loop, with its real loads | at least 45 | 64.613 | deg | ss_cold | 64.613 | 64.963 | met on the schematic |
| phase sweep from -150 to +150 degrees at 40 and 60 MHz, input duty 0.45 and 0.57, filtered outputs of the wrong sign | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| lowest bit-centre average of the filtered differential output over the 60 MHz bits at 5 mV | at least 20 | 76.65 | mV | tt | 76.65 | 96.137 | met on the schematic |
| highest bit-centre average of the filtered differential output over the 40 MHz bits at 5 mV | at most -20 | -73.635 | mV | ss_cold | -146.41 | -73.635 | met on the schematic |
| free-running frequency at code 31, the top of the trim's reach | at least 51.5 | 52.547 | MHz | ss_cold sample 3 | 52.547 | 69.008 | met on the schematic |
| free-running frequency at code 0, the bottom of the trim's reach | at most 48.5 | 42.863 | MHz | ff_hot sample 10 | 34.345 | 42.863 | met on the schematic |
| total supply current with en low, the larger of the readings 2 and 50 us after en falls | at most 1 | 0.0059002 | uA | tt | 0.0059002 | 0.0059002 | met on the schematic |
| total supply current with en low, the larger of the readings 2 and 50 us after en falls, reported | no limit | 0.0022313 | uA | ss_cold | 0.0022313 | 1.0906 | measured on the schematic (stretch) |
| total supply current with en low against the goal of 0.1 uA | at most 0.1 | 0.0059002 | uA | tt | 0.0059002 | 0.0059002 | met on the schematic (stretch) |
| nodes that drive a gate and sit more than a tenth of the supply from both rails, 2 or 50 us after en falls | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 32-bit PRBS at 5 mV with the preamble 2 us after en rises, from a standby that follows the search, bit errors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| limiter gain, lowest from 40 to 60 MHz, with its real loads, against the design's own floor | at least 46 | 54.706 | dB | ff_hot | 54.706 | 69.618 | met on the schematic |
| lowest limiter gain from 40 to 60 MHz less its gain at 13.56 MHz | at least 10 | 14.707 | dB | ss_cold | 14.707 | 27.111 | met on the schematic |
| shared supply's response to 1 V on stage 1's rail, largest from 1 MHz to 1 GHz, through 1 Ohm of supply | at most -10 | -12.236 | dB | ss_cold | -18.277 | -12.236 | met on the schematic |
| 32-bit PRBS at 5 mV with a 13.56 MHz blocker 6 dB over the 60 MHz tone at rx_in, at the stored tt code, bit errors | at most 0 | 0 |  | tt blocker_db=6 blocker_mhz=13.56 | 0 | 0 | met on the schematic |

## signoff/decision_path.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator input-referred offset, no trim, extracted layout | at most 4 | 2.7422 | mV | tt, sigma of 30 samples | 2.7422 | 2.7422 | met |
