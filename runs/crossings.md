# Crossings

## Five-stage limiter, 2026-12-22

The limiter, stability and standby benches at the four crossings ran on commit 1ef37a5, the five-stage limiter with its last load at L = 3 um, one `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0` each. Every row is met except `limiter_rail_loop` at `ss_cold_1v98`, where 1 V on stage 1's rail moves the shared supply by +5.7 dB, a resonance of the supply loop, not a margin (the three-stage limiter read -2.0 dB there). It is open in `signoff/pending` with three attempts. `standby_current` is a tt row, and the 0.54 and 1.09 uA at the ff crossings are readings, not misses.

```
== limiter --corner ff_hot_1v62
row limiter_gain, met on the schematic: 54.2314 dB (at least 40) at ff_hot_1v62
row limiter_in_band, met on the schematic: 54.2314 dB (at least 46) at ff_hot_1v62
row limiter_rejection, met on the schematic: 26.2827 dB (at least 10) at ff_hot_1v62
== stability --corner ff_hot_1v62
row stability, met on the schematic: 85.3969 deg (at least 45) at ff_hot_1v62
row limiter_rail_loop, met on the schematic: -38.2387 dB (at most -10) at ff_hot_1v62
== standby --corner ff_hot_1v62
row standby_current, met on the schematic: 0.541131 uA (at most 1) at ff_hot_1v62
row standby_current_corners, measured on the schematic: 0.541131 uA (no limit) at ff_hot_1v62
row standby_goal, missed on the schematic: 0.541131 uA (at most 0.1) at ff_hot_1v62
row standby_held_nodes, met on the schematic: 0 (at most 0) at ff_hot_1v62
== limiter --corner ss_cold_1v98
row limiter_gain, met on the schematic: 72.1377 dB (at least 40) at ss_cold_1v98
row limiter_in_band, met on the schematic: 72.1377 dB (at least 46) at ss_cold_1v98
row limiter_rejection, met on the schematic: 16.7044 dB (at least 10) at ss_cold_1v98
== stability --corner ss_cold_1v98
row stability, met on the schematic: 77.3939 deg (at least 45) at ss_cold_1v98
row limiter_rail_loop, missed on the schematic: 5.73381 dB (at most -10) at ss_cold_1v98
== standby --corner ss_cold_1v98
row standby_current, met on the schematic: 0.00215429 uA (at most 1) at ss_cold_1v98
row standby_current_corners, measured on the schematic: 0.00215429 uA (no limit) at ss_cold_1v98
row standby_goal, met on the schematic: 0.00215429 uA (at most 0.1) at ss_cold_1v98
row standby_held_nodes, met on the schematic: 0 (at most 0) at ss_cold_1v98
== limiter --corner ss_passives_low
row limiter_gain, met on the schematic: 59.1393 dB (at least 40) at ss_passives_low
row limiter_in_band, met on the schematic: 59.1393 dB (at least 46) at ss_passives_low
row limiter_rejection, met on the schematic: 26.7941 dB (at least 10) at ss_passives_low
== stability --corner ss_passives_low
row stability, met on the schematic: 79.95 deg (at least 45) at ss_passives_low
row limiter_rail_loop, met on the schematic: -24.5407 dB (at most -10) at ss_passives_low
== standby --corner ss_passives_low
row standby_current, met on the schematic: 0.00191136 uA (at most 1) at ss_passives_low
row standby_current_corners, measured on the schematic: 0.00191136 uA (no limit) at ss_passives_low
row standby_goal, met on the schematic: 0.00191136 uA (at most 0.1) at ss_passives_low
row standby_held_nodes, met on the schematic: 0 (at most 0) at ss_passives_low
== limiter --corner ff_passives_high
row limiter_gain, met on the schematic: 63.4258 dB (at least 40) at ff_passives_high
row limiter_in_band, met on the schematic: 63.4258 dB (at least 46) at ff_passives_high
row limiter_rejection, met on the schematic: 15.7385 dB (at least 10) at ff_passives_high
== stability --corner ff_passives_high
row stability, met on the schematic: 84.2619 deg (at least 45) at ff_passives_high
row limiter_rail_loop, met on the schematic: -14.2896 dB (at most -10) at ff_passives_high
== standby --corner ff_passives_high
row standby_current, missed on the schematic: 1.08952 uA (at most 1) at ff_passives_high
row standby_current_corners, measured on the schematic: 1.08952 uA (no limit) at ff_passives_high
row standby_goal, missed on the schematic: 1.08952 uA (at most 0.1) at ff_passives_high
row standby_held_nodes, met on the schematic: 0 (at most 0) at ff_passives_high
```

Every other bench of `make crossings` ran on commit ffbfc3c, before the five-stage limiter landed, through `scripts/crossings.sh` with its output sent to a scratch file. Its rows for the bias, comparator, detector, filter, reach and trim all held, and its limiter rows were those of the three-stage limiter, whose rejection missed at every crossing. The start-up and bias-loop decks hold the limiter as a load, so theirs held the three-stage one, and they were not run again at the crossings on the five-stage one.

```
== bias_loop --corner ff_hot_1v62
row bias_stability, met on the schematic: 65.6024 deg (at least 45) at ff_hot_1v62
== bias_loop --corner ss_cold_1v98
row bias_stability, met on the schematic: 63.8512 deg (at least 45) at ss_cold_1v98
== bias_loop --corner ss_passives_low
row bias_stability, met on the schematic: 63.3536 deg (at least 45) at ss_passives_low
== bias_loop --corner ff_passives_high
row bias_stability, met on the schematic: 64.6613 deg (at least 45) at ff_passives_high
== comparator --corner ff_hot_1v62
== comparator --corner ss_cold_1v98
== comparator --corner ss_passives_low
== comparator --corner ff_passives_high
== comparator_range --corner ff_hot_1v62
row comparator_range, met on the schematic: 0 (at most 0) at ff_hot_1v62
== comparator_range --corner ss_cold_1v98
row comparator_range, met on the schematic: 0 (at most 0) at ss_cold_1v98
== comparator_range --corner ss_passives_low
row comparator_range, met on the schematic: 0 (at most 0) at ss_passives_low
== comparator_range --corner ff_passives_high
row comparator_range, met on the schematic: 0 (at most 0) at ff_passives_high
== limiter --corner ff_hot_1v62
row limiter_gain, met on the schematic: 49.5957 dB (at least 40) at ff_hot_1v62
row limiter_in_band, met on the schematic: 49.5957 dB (at least 46) at ff_hot_1v62
row limiter_rejection, missed on the schematic: -2.09522 dB (at least 10) at ff_hot_1v62
signoff sim limiter --corner ff_hot_1v62 exited non-zero
== limiter --corner ss_cold_1v98
row limiter_gain, met on the schematic: 56.1755 dB (at least 40) at ss_cold_1v98
row limiter_in_band, met on the schematic: 56.1755 dB (at least 46) at ss_cold_1v98
row limiter_rejection, missed on the schematic: -3.05845 dB (at least 10) at ss_cold_1v98
signoff sim limiter --corner ss_cold_1v98 exited non-zero
== limiter --corner ss_passives_low
row limiter_gain, met on the schematic: 45.2111 dB (at least 40) at ss_passives_low
row limiter_in_band, missed on the schematic: 45.2111 dB (at least 46) at ss_passives_low
row limiter_rejection, missed on the schematic: -3.57831 dB (at least 10) at ss_passives_low
signoff sim limiter --corner ss_passives_low exited non-zero
== limiter --corner ff_passives_high
row limiter_gain, met on the schematic: 55.9854 dB (at least 40) at ff_passives_high
row limiter_in_band, met on the schematic: 55.9854 dB (at least 46) at ff_passives_high
row limiter_rejection, missed on the schematic: -1.87424 dB (at least 10) at ff_passives_high
signoff sim limiter --corner ff_passives_high exited non-zero
== pd_filter --corner ff_hot_1v62
row pd_gain, met on the schematic: 2.09046 % (at most 5) at ff_hot_1v62
== pd_filter --corner ss_cold_1v98
row pd_gain, met on the schematic: 1.77055 % (at most 5) at ss_cold_1v98
== pd_filter --corner ss_passives_low
row pd_gain, met on the schematic: 2.81065 % (at most 5) at ss_passives_low
== pd_filter --corner ff_passives_high
row pd_gain, met on the schematic: 0.961394 % (at most 5) at ff_passives_high
== pd_sweep --corner ff_hot_1v62
row pd_sign, met on the schematic: 0 (at most 0) at ff_hot_1v62
== pd_sweep --corner ss_cold_1v98
row pd_sign, met on the schematic: 0 (at most 0) at ss_cold_1v98
== pd_sweep --corner ss_passives_low
row pd_sign, met on the schematic: 0 (at most 0) at ss_passives_low
== pd_sweep --corner ff_passives_high
row pd_sign, met on the schematic: 0 (at most 0) at ff_passives_high
== reach --corner ff_hot_1v62
== reach --corner ss_cold_1v98
== reach --corner ss_passives_low
== reach --corner ff_passives_high
== stability --corner ff_hot_1v62
row stability, met on the schematic: 60.3654 deg (at least 45) at ff_hot_1v62
row limiter_rail_loop, met on the schematic: -29.0631 dB (at most -10) at ff_hot_1v62
== stability --corner ss_cold_1v98
row stability, met on the schematic: 63.8124 deg (at least 45) at ss_cold_1v98
row limiter_rail_loop, missed on the schematic: -2.0382 dB (at most -10) at ss_cold_1v98
signoff sim stability --corner ss_cold_1v98 exited non-zero
== stability --corner ss_passives_low
row stability, met on the schematic: 52.9944 deg (at least 45) at ss_passives_low
row limiter_rail_loop, met on the schematic: -23.3597 dB (at most -10) at ss_passives_low
== stability --corner ff_passives_high
row stability, met on the schematic: 59.9393 deg (at least 45) at ff_passives_high
row limiter_rail_loop, met on the schematic: -18.0707 dB (at most -10) at ff_passives_high
== startup --corner ff_hot_1v62
row startup, met on the schematic: 0.00816248 % (at most 5) at ff_hot_1v62
== startup --corner ss_cold_1v98
row startup, met on the schematic: 0.00585347 % (at most 5) at ss_cold_1v98
== startup --corner ss_passives_low
row startup, met on the schematic: 0.000690179 % (at most 5) at ss_passives_low
== startup --corner ff_passives_high
row startup, met on the schematic: 0.0188544 % (at most 5) at ff_passives_high
== trim --corner ss_hot_1v62_passives_high
row trim_freq, met on the schematic: 49.7789 MHz (at least 48.5, at most 51.5) at ss_hot_1v62_passives_high
== trim --corner ff_cold_1v98_passives_low
row trim_freq, met on the schematic: 49.2481 MHz (at least 48.5, at most 51.5) at ff_cold_1v98_passives_low
```

## Earlier runs

Each block's shortest bench, run once outside CI at the crossings of the specification's ranges, with the netlists that `signoff/hunil.toml` names (the decision path extracted). The corners are defined in `benches/crossings.toml`: ff at 85 C and 1.62 V with passives low (`ff_hot_1v62`), ss at -20 C and 1.98 V with passives high (`ss_cold_1v98`), ss at -20 C and 1.62 V with passives low (`ss_passives_low`), ff at 85 C and 1.98 V with passives high (`ff_passives_high`), and for the trim deck ss at 85 C and 1.62 V with passives high and ff at -20 C and 1.98 V with passives low.

## Summary

| Bench | Result |
|---|---|
| limiter, stability, startup, bias_loop, comparator, comparator_range, pd_sweep | every row met at all four crossings (gain 47.0 dB and up, limiter margin 58.1 deg and up, bias margin 72.9 deg and up, no range error, no wrong sign) |
| pd_filter | `pd_gain` missed at `ss_passives_low`: 5.96 % against 5 % (met at the other three, 2.6 to 4.2 %). Mended since by balanced output buffers in the detector, after which it reads 0.98 to 2.05 % at the four crossings (`runs/pd_gain.md`) |
| reach | the trim's reach misses 50 MHz at the two passives-against-transistors crossings: code 0 runs at 52.06 MHz at `ss_passives_low` (a part there trims no lower than about 52 MHz), and code 31 at 46.15 MHz at `ff_passives_high` (no higher than about 46 MHz). The reach holds at `ff_hot_1v62` (41.9 to 68.3 MHz) and `ss_cold_1v98` (37.7 to 57.6 MHz). |
| trim | `ss_hot_1v62_passives_high`: code 21, 49.70 MHz, met. `ff_cold_1v98_passives_low`: code 6, 49.58 MHz, met (run later on its own, below). |
| rx at 50 mV, ss_cold and ff_hot | 0 bit errors at both (below) |

So the trim reach does not hold at the crossings of passives against transistors, and it stands in the pending list with the analysis below. The detector gain missed there too, and its buffers were mended. Nothing at these crossings is a CI row.

With the three-term bias the reach and the trim hold at every crossing, and the figures before it are kept below for comparison (section The ring's reference).

## Why the reach misses at the passive crossings

Read from the reach lines below. With passives against transistors the ring's frequency at one code moves by a factor of 1.88 at code 0 (52.06 MHz at `ss_passives_low` against 27.64 MHz at `ff_passives_high`) and 1.64 at code 31 (75.87 against 46.15 MHz). The bias current is (VDD + Vgs) over high-po resistors (`ip/hunil_bias.spice`), so it follows the resistor's -15 % and +14 % corners on top of the transistors' own spread, and at these two crossings the two add instead of cancelling as they do at ss_cold and ff_hot.

To reach the window at both, the code-0 frequency at `ss_passives_low` must fall by a factor of 1.073 (52.06 to 48.5 MHz) and the code-31 frequency at `ff_passives_high` must rise by 1.116 (46.15 to 51.5 MHz). No shift of the whole curve does both, so the ratio of code 31 to code 0 must grow by 1.073 x 1.116 = 1.20, from 1.46 to 1.75 at `ss_passives_low`. The array is nearly linear already: in the CI run's sweep the largest step is 1.01 to 1.10 times the average step (0.757 against 0.747 MHz at tt, 0.701 against 0.635 MHz at ss_cold, 0.790 against 0.768 MHz at ff_hot). Stretching the ratio by 1.20 with code 16 kept near 50 MHz takes the average step at tt from 0.75 to about 1.03 MHz (code 0 near 35 MHz, code 31 near 67 MHz), over the specification's 1 MHz even with perfectly even steps. So the 5-bit array cannot cover these crossings with this bias. What could work is a bias whose current follows the transistors as well as the resistor, so that the passive crossings close in while ss_cold and ff_hot move apart by a similar amount. That is a change to the bias and ring and every row on them, and it was not tried in this round.

## Overload at ss_cold and ff_hot

`rx_overload` is a CI row at tt only. At ss_cold and ff_hot the rx deck that signoff writes for each corner (`signoff sim signoff/hunil.toml rx --samples 0`, at the circuits of the CI run) was run in plain ngspice with signoff's start-up file and `vin_mv` set to 50, because `signoff sim ... --at vin_mv=50` also runs every other rx case at that corner.

| Corner | bit_errors | split_mv | low_one_mv | high_zero_mv | code |
|---|---|---|---|---|---|
| ss_cold | 0 | 95.5 | 54.2 | -41.3 | 16 |
| ff_hot | 0 | 111.4 | 56.3 | -55.1 | 15 |

## The ring's reference

The bias now sums three terms for the ring (Vgs/R, 1.5 times (VDD - Vgs)/R and a long PFET on the supply) and gives the comparator's tail its own sink on the loop. The design and its budget are in the bias document (Bias and the ring's reference). Every run below was made on 2026-12-21 in the `bias` worktree, each with `taskset -c 2-4 signoff sim CONFIG BENCH --corner CORNERS --samples N -j 3 --out build/bias/FOLDER` (CONFIG is `benches/crossings.toml` unless the table says `hunil.toml`), on the schematics of the bias, limiter, regenerator and ring and the extracted decision path.

### Trim at the corners and crossings

Figures of the final circuit: `reach` (folder `reach`), `sweep` (folder `sweep`) and `trim` (folder `trim`), all nine corners, `--samples 0`. The average step is (f(31) - f(0)) / 31 from the sweep's own codes.

| Corner | f(0) MHz | f(31) MHz | average step MHz | largest step MHz | falling steps | f(16) MHz | searched code | trimmed MHz |
|---|---|---|---|---|---|---|---|---|
| tt | 39.69 | 62.70 | 0.743 | 0.753 | 0 | 51.50 | 14 | 50.02 |
| ss_cold | 36.20 | 54.84 | 0.595 | 0.767 | 0 | 45.83 | 23 | 50.06 |
| ff_hot | 40.66 | 65.66 | 0.807 | 0.835 | 0 | 53.35 | 11 | 49.33 |
| ff, 85 C, 1.62 V, passives low | 38.04 | 62.69 | 0.795 | 0.811 | 0 | 50.65 | 15 | 49.85 |
| ss, -20 C, 1.98 V, passives high | 41.78 | 63.25 | 0.693 | 0.741 | 0 | 52.85 | 12 | 50.09 |
| ss, -20 C, 1.62 V, passives low | 45.62 | 67.50 | 0.705 | 0.723 | 0 | 57.07 | 6 | 49.95 |
| ff, 85 C, 1.98 V, passives high | 32.61 | 53.65 | 0.679 | 0.700 | 0 | 43.29 | 26 | 50.16 |
| ss, 85 C, 1.62 V, passives high | 34.07 | 53.53 | 0.628 | 0.652 | 0 | 44.18 | 25 | 49.81 |
| ff, -20 C, 1.98 V, passives low | 46.72 | 73.95 | 0.878 | 0.902 | 0 | 60.60 | 3 | 49.28 |

So code 0 stays at most 46.72 MHz and code 31 at least 53.53 MHz everywhere, no step falls, the largest step is 0.902 MHz (ff, -20 C, 1.98 V), and every case trims into 49.28 to 50.16 MHz. Before, code 0 ran at 52.06 MHz at ss with passives low and code 31 at 46.15 MHz at ff with passives high.

### Mismatch

| Run | Folder | Result |
|---|---|---|
| `reach`, ss_cold and ff_hot, `--samples 10` | `reach_samples` | code 31 from 52.998 (ss_cold sample 8) to 67.482 MHz, code 0 from 34.852 to 41.873 MHz (ff_hot sample 1); sigma 1.03 MHz at code 31 at ss_cold, 0.626 MHz at code 0 at ff_hot; `reach_high` and `reach_low` met |
| `sweep` on `hunil.toml`, tt, `--samples 10` | `sweep_samples` | no falling step in any sample; largest step 0.762 to 0.845 MHz (sample 3); f(16) 49.87 to 53.01 MHz, sigma 0.865 MHz; `trim_monotonic_mismatch` and `trim_step_mismatch` met |
| `comparator` on `decision_path.toml`, tt, `--samples 30` | `comparator_offset` | offset sigma 2.914 mV (2.779 mV before), `comparator_offset` met |

### The bias's own rows and the receiver

| Run | Folder | Result |
|---|---|---|
| `bias_loop`, nine corners | `bias_loop` | margin 63.35 (ss, -20 C, 1.62 V, passives low) to 66.04 degrees; 64.87 at tt, 64.61 at ss_cold, 64.96 at ff_hot; before, 72.9 and up |
| `startup`, nine corners | `startup` | error 0.00027 to 0.0182 % (ff_hot); nbias copy 13.77 uA expected and 13.77 uA after the slow ramp at tt |
| `startup` with `tests/faults/startup_kick_grounded.patch` on a copy, tt, ss_cold, ff_hot | `fault_startup` | 99.993 to 99.996 %, missed as the fault wants; the nbias probe reads 8.77 against 13.77 uA at tt, carried by the two supply terms, and the pbias probe nothing |
| `comparator_range`, tt, ss_cold, ff_hot and ss at -20 C 1.98 V, -20 C 1.62 V passives low, 85 C 1.62 V passives high | `comparator_range` | 0 wrong decisions at all six |
| `lock` on `hunil.toml`, tt, ss_cold, ff_hot | `lock` | half-range 22.734, 18.047 and 20.391 MHz (codes 14, 23 and 12); tt and ss_cold read as in the last CI table, to the bench's 0.23 MHz bisection step |
| `drift` on `hunil.toml`, tt | `drift_tt` | -5.718 % at code 14 (52.14 MHz at -20 C, 50.02 at 27 C, 47.16 at 85 C); -7.556 % before |
| `drift` on `hunil.toml`, ss_cold and ff_hot, `-j 2` | `drift_corners` | -2.794 % (code 23) and -7.094 % (code 7); -8.2 % at ff_hot before |
| `rx` on `hunil.toml`, tt, `-j 1` | `rx_tt` | 0 bit errors of 32, code 14, power 0.679 mW, split 175.2 mV, low one 88.5 mV, high zero -86.8 mV, input 4.93 mV. At 1.62 V: 0 errors, code 16, 94.9 pJ. At 1 mV (stretch): 1 bit error, code 14 (0 before at tt). `rx_held_code` missed at 14 against 13, so the held bench's code and that row now hold 14 |
| `held` on `hunil.toml`, tt, at the stored code 14 | `held_tt` | 50 mV: 0 bit errors, low one 56.9 mV, high zero -58.0 mV; phase step at 5 mV: 0 bit errors, low one 61.4 mV, high zero -71.5 mV; `rx_overload` and `rx_phase_step` met |
| `rx` on `hunil.toml`, ss_cold and ff_hot | `rx_corners` | ss_cold: 0 bit errors, code 23, split 199.6 mV (`pd_split` met), low one 101.5 mV, high zero -98.2 mV, 0.373 mW. ff_hot: 0 bit errors, code 11, split 234.2 mV, low one 127.7 mV, high zero -106.5 mV, 1.154 mW. At 1 mV (stretch): 1 bit error at ss_cold (2 before) and 5 at ff_hot (at most 2 before). The run's `--corner` also judged the tt-only rows there, which is why it lists `rx_held_code` as missed |
| `rx` on `hunil.toml`, tt, `--samples 5` | `rx_mismatch` | 0 bit errors in all five samples, codes 13 to 17, split 173.0 to 181.2 mV, power 0.666 to 0.682 mW; `rx_mismatch` met; the nominal cases as in `rx_tt` |
| `limiter`, `stability`, `channel`, `pd_filter`, `pd_sweep` on `hunil.toml`, tt, ss_cold, ff_hot | `blocks` | gain 54.92, 50.25, 54.52 dB; limiter margin 62.5, 57.0, 69.9 degrees; channel loss 41.86 to 48.71 dB; detector gain error 1.34, 3.32, 0.97 %; no wrong sign, least output 265.0 mV; every row met |
| `model` on `hunil.toml`, tt, ss_cold, ff_hot | `model` | `error_40_pct` 25.31, 9.43, 13.43 and `error_60_pct` 11.35, 0.94, 2.12 (codes 14, 23, 12); `model_40` missed at tt against 15 % |
| `model`, the same command on a copy of the commit before the new bias | `model_old` | `error_40_pct` 11.36, 3.38, 9.89 and `error_60_pct` 5.74, 8.01, 3.43 (codes 13, 16, 15) |
| `model` on a copy with the supply PFET at W = 4.5 um and the supply branch 1.625 times | `model_v4.5_a52` | `error_40_pct` 16.49, 11.51, 6.83 (tt at code 13, f0 49.98 MHz); still missed at tt |

### Design runs

| Run | Folder | Result |
|---|---|---|
| `bias_current`, old bias, nine corners | `current_old` | nbias 20.3 uA at tt, 16.3 at ss_cold, 24.9 at ff_hot, 21.8 at ss with passives low, 18.8 at ff with passives high |
| `ring_current`, nine corners, first version | `ring_20ua` | every figure failed: the control block read the first transient's measures after the second had replaced the plot. The deck now names each plot |
| `ring_current`, nine corners, 20 and 26 uA | `ring_20ua` | the ring at a fixed current, tabulated in the bias document |
| candidate terms, first version | `explore` | failed: a PFET of L = 30 um has no model bin; L = 20 um used since |
| candidate terms, as `reference_terms` now holds them | `explore`, `reference_terms` | tabulated in the bias document |
| three Vgs/R terms from long diodes held at 4 uA | `explore2` | the two of W = 0.42 um, L = 20 um needed 1.8 to 2.1 V of Vgs, so their figures mean nothing for a loop; the third (W = 1 um, L = 8 um, about 1.1 V) is the zero-TC term in `reference_terms`, which the loop cannot hold at 1.62 V |
| four loop copies and a supply PFET of W = 6, 8, 10 um, no supply branch, tail copy W = 28 um | `explore_w6`, `_w8`, `_w10` | nbias at tt 14.3, 16.1, 17.9 uA; tail 8.2 uA at tt and 6.7 at ss_cold, too weak |
| four loop copies, PFET W = 7.5 um, supply branch 0.75, tail W = 56 um | `current_a`, `reach_a` | nbias 20.1 uA at tt; tail 13.0 uA at ss_cold; code 31 at 52.71 MHz at ss, 85 C, 1.62 V and 53.80 at ss_cold, code 0 at 47.24 MHz at ff, -20 C, 1.98 V |
| three loop copies, PFET W = 5.5 um, supply branch 1.5, tail W = 68 um | `current_b`, `reach_b` | code 0 at 48.08 MHz at ff, -20 C, 1.98 V, too close to 48.5 |
| the same with PFET W and supply branch copy 4.5 um and 1.625, 4.5 and 1.5, 4.0 and 1.75 | `reach_v4.5_a52`, `reach_v4.5_a48`, `reach_v4.0_a56` | least margins: code 0 at 47.20 MHz (ff, -20 C, 1.98 V); code 31 at 51.81 MHz (ff, 85 C, 1.98 V, passives high); code 0 at 47.84 MHz (ss, -20 C, 1.62 V, passives low) |
| PFET W = 5 um, supply branch 1.5 (the final sizes) | `reach_v5.0_a48`, `current_c` | as the final reach above |
| final circuit, `bias_current`, nine corners, on core 4 alone | `bias_current` | nbias 20.14 uA at tt (14.81 at ss_cold, 26.25 at ff_hot), pbias 19.21 uA at tt (15.68 at ss_cold); bias supply 74.7 uA at tt (71.2 before) |
| each term's copy removed in turn, nine corners, on a copy of the cell | `split_no_loop_copies`, `split_no_supply_branch`, `split_no_pfet` | nbias at tt falls by 6.2, 8.8 and 4.8 uA |

### After the merge with the shorter search and the new model bench

On main after both were merged (commit a0ddd53), with `taskset` on three free cores:

| Run | Folder | Result |
|---|---|---|
| `comparator` on `benches/crossings.toml`, the four crossings, `--samples 0` | `build/cross_comparator` | offset 0.462 mV (ff, 85 C, 1.62 V), 0.390 mV (ss, -20 C, 1.98 V), 0.468 mV (ss, passives low) and 0.378 mV (ff, passives high) on the extracted comparator, with the tail from its own branch |
| `rx` on `hunil.toml`, tt, `--samples 0` | `build/merged_rx_tt` | 0 bit errors, code 14, split 174.6 mV, 0.679 mW; at 1.62 V 0 errors at code 16; at 1 mV (stretch) 1 error |
| `model` on `hunil.toml`, tt, ss_cold, ff_hot | `build/merged_model` | `error_40_pct` 13.74, 14.53 and 6.48, `error_60_pct` 3.07, 7.62 and 1.26 (codes 14, 23 and 12); both rows met, `model_40` with 0.5 % to spare at ss_cold |
| `lock` on `benches/crossings.toml`, the four crossings and the two trim crossings, `--samples 0` | `build/cross_lock` | half-range 14.30 MHz (ff, 85 C, 1.62 V), at least 30 MHz (ss, -20 C, 1.98 V; the bench's span), 15.23 MHz (ss, passives low), 22.97 MHz (ff, passives high), 12.89 MHz (ss, 85 C, 1.62 V, passives high) and at least 30 MHz (ff, -20 C, 1.98 V, passives low); `lock_range` met at all six, with 1.4 MHz to spare at ss, 85 C, 1.62 V |
| `held` on `hunil.toml`, ss_cold at code 23 and ff_hot at code 11 (each corner's searched code in CI), `--samples 0` | `build/held_ss`, `build/held_ff` | 50 mV: 0 bit errors at both; 5 mV with the 60 MHz tone 180 degrees late: 0 bit errors at both; `rx_overload` and `rx_phase_step` met there too |

### Not run

The drawn-ring form of the ring's trim units, `trim` under mismatch, `drift` at the crossings, `noise` and `level`, and the crossings of `limiter`, `stability`, `pd_filter` and `pd_sweep`, whose blocks the bias does not feed. The ring's three-sigma mismatch budget is short by 1.6 to 3 % at the passive and trim crossings (Bias and the ring's reference, Budget), and no sampled run was made there.

## Logs of `make crossings`

Every line as `signoff sim benches/crossings.toml` printed it (scripts/crossings.sh, run from 02:50 UTC on 2026-12-21, in part beside the CI run at low priority).

```
== bias_loop --corner ff_hot_1v62
bias_loop ff_hot_1v62: dc_gain_db=35.191, crossover=1.4838e+06, crossing_phase=-105.28, bias_dc_gain_db=35.191, bias_margin_deg=74.722
row bias_stability, met on the schematic: 74.7217 deg (at least 45) at ff_hot_1v62
== bias_loop --corner ss_cold_1v98
bias_loop ss_cold_1v98: dc_gain_db=35.634, crossover=1.8923e+06, crossing_phase=-107.1, bias_dc_gain_db=35.634, bias_margin_deg=72.903
row bias_stability, met on the schematic: 72.9032 deg (at least 45) at ss_cold_1v98
== bias_loop --corner ss_passives_low
bias_loop ss_passives_low: dc_gain_db=35.022, crossover=2.3521e+06, crossing_phase=-105.97, bias_dc_gain_db=35.022, bias_margin_deg=74.032
row bias_stability, met on the schematic: 74.0321 deg (at least 45) at ss_passives_low
== bias_loop --corner ff_passives_high
bias_loop ff_passives_high: dc_gain_db=35.093, crossover=1.1709e+06, crossing_phase=-106.5, bias_dc_gain_db=35.093, bias_margin_deg=73.504
row bias_stability, met on the schematic: 73.5035 deg (at least 45) at ff_passives_high
== comparator --corner ff_hot_1v62
comparator ff_hot_1v62: offset_mv=-1.1988
== comparator --corner ss_cold_1v98
comparator ss_cold_1v98: offset_mv=-1.6245
== comparator --corner ss_passives_low
comparator ss_passives_low: offset_mv=-0.94402
== comparator --corner ff_passives_high
comparator ff_passives_high: offset_mv=-1.6527
== comparator_range --corner ff_hot_1v62
comparator_range ff_hot_1v62: range_errors=0
row comparator_range, met on the schematic: 0 (at most 0) at ff_hot_1v62
== comparator_range --corner ss_cold_1v98
comparator_range ss_cold_1v98: range_errors=0
row comparator_range, met on the schematic: 0 (at most 0) at ss_cold_1v98
== comparator_range --corner ss_passives_low
comparator_range ss_passives_low: range_errors=0
row comparator_range, met on the schematic: 0 (at most 0) at ss_passives_low
== comparator_range --corner ff_passives_high
comparator_range ff_passives_high: range_errors=0
row comparator_range, met on the schematic: 0 (at most 0) at ff_passives_high
== limiter --corner ff_hot_1v62
limiter ff_hot_1v62: gain_db=50.947
row limiter_gain, met on the schematic: 50.9467 dB (at least 40) at ff_hot_1v62
== limiter --corner ss_cold_1v98
limiter ss_cold_1v98: gain_db=57.887
row limiter_gain, met on the schematic: 57.887 dB (at least 40) at ss_cold_1v98
== limiter --corner ss_passives_low
limiter ss_passives_low: gain_db=46.982
row limiter_gain, met on the schematic: 46.9822 dB (at least 40) at ss_passives_low
== limiter --corner ff_passives_high
limiter ff_passives_high: gain_db=57.154
row limiter_gain, met on the schematic: 57.1542 dB (at least 40) at ff_passives_high
== pd_filter --corner ff_hot_1v62
pd_filter ff_hot_1v62: gain_error_pct=3.7066
row pd_gain, met on the schematic: 3.70664 % (at most 5) at ff_hot_1v62
== pd_filter --corner ss_cold_1v98
pd_filter ss_cold_1v98: gain_error_pct=4.2465
row pd_gain, met on the schematic: 4.24651 % (at most 5) at ss_cold_1v98
== pd_filter --corner ss_passives_low
pd_filter ss_passives_low: gain_error_pct=5.9633
row pd_gain, missed on the schematic: 5.9633 % (at most 5) at ss_passives_low
signoff sim pd_filter --corner ss_passives_low exited non-zero
== pd_filter --corner ff_passives_high
pd_filter ff_passives_high: gain_error_pct=2.6256
row pd_gain, met on the schematic: 2.62555 % (at most 5) at ff_passives_high
== pd_sweep --corner ff_hot_1v62
pd_sweep ff_hot_1v62: sign_errors=0, least_output_mv=260.62
row pd_sign, met on the schematic: 0 (at most 0) at ff_hot_1v62
== pd_sweep --corner ss_cold_1v98
pd_sweep ss_cold_1v98: sign_errors=0, least_output_mv=314.37
row pd_sign, met on the schematic: 0 (at most 0) at ss_cold_1v98
== pd_sweep --corner ss_passives_low
pd_sweep ss_passives_low: sign_errors=0, least_output_mv=254.54
row pd_sign, met on the schematic: 0 (at most 0) at ss_passives_low
== pd_sweep --corner ff_passives_high
pd_sweep ff_passives_high: sign_errors=0, least_output_mv=319.99
row pd_sign, met on the schematic: 0 (at most 0) at ff_passives_high
== reach --corner ff_hot_1v62
reach ff_hot_1v62: low_first=2.217e-06, low_last=2.6944e-06, high_first=3.3125e-06, high_last=3.6053e-06, f_code0_mhz=41.896, f_code31_mhz=68.31
== reach --corner ss_cold_1v98
reach ss_cold_1v98: low_first=2.225e-06, low_last=2.7551e-06, high_first=3.3093e-06, high_last=3.6564e-06, f_code0_mhz=37.725, f_code31_mhz=57.62
== reach --corner ss_passives_low
reach ss_passives_low: low_first=2.207e-06, low_last=2.5912e-06, high_first=3.3005e-06, high_last=3.5642e-06, f_code0_mhz=52.058, f_code31_mhz=75.869
== reach --corner ff_passives_high
reach ff_passives_high: low_first=2.2295e-06, low_last=2.953e-06, high_first=3.3206e-06, high_last=3.754e-06, f_code0_mhz=27.642, f_code31_mhz=46.146
== stability --corner ff_hot_1v62
stability ff_hot_1v62: phase_margin_deg=67.248
row stability, met on the schematic: 67.2477 deg (at least 45) at ff_hot_1v62
== stability --corner ss_cold_1v98
stability ss_cold_1v98: phase_margin_deg=60.842
row stability, met on the schematic: 60.8422 deg (at least 45) at ss_cold_1v98
== stability --corner ss_passives_low
stability ss_passives_low: phase_margin_deg=58.106
row stability, met on the schematic: 58.106 deg (at least 45) at ss_passives_low
== stability --corner ff_passives_high
stability ff_passives_high: phase_margin_deg=71.243
row stability, met on the schematic: 71.2428 deg (at least 45) at ff_passives_high
== startup --corner ff_hot_1v62
startup ff_hot_1v62: error_pct=0.0058038
row startup, met on the schematic: 0.00580383 % (at most 5) at ff_hot_1v62
== startup --corner ss_cold_1v98
startup ss_cold_1v98: error_pct=0.0035144
row startup, met on the schematic: 0.00351444 % (at most 5) at ss_cold_1v98
== startup --corner ss_passives_low
startup ss_passives_low: error_pct=0.00041798
row startup, met on the schematic: 0.000417976 % (at most 5) at ss_passives_low
== startup --corner ff_passives_high
startup ff_passives_high: error_pct=0.0089434
row startup, met on the schematic: 0.00894336 % (at most 5) at ff_passives_high
== trim --corner ss_hot_1v62_passives_high
trim ss_hot_1v62_passives_high: code_b4=1.6199, code_b3=2.1233e-06, code_b2=1.6199, code_b1=2.0711e-06, code_b0=1.6199, done_at=2.4852e-05, edge_first=2.5406e-05, edge_last=2.6613e-05, f_trimmed_mhz=49.701, code=21
row trim_freq, met on the schematic: 49.7006 MHz (at least 48.5, at most 51.5) at ss_hot_1v62_passives_high
== trim --corner ff_cold_1v98_passives_low
```

The last trim case did not finish in the first run of `make crossings`. It was run on its own on 2026-12-21 with `signoff sim benches/crossings.toml trim --corner ff_cold_1v98_passives_low --samples 0`, with the trim deck whose reset, test mode and trim code drive through plain source resistance (`runs/deck_cost.md`) and the comparator before its clock was rerouted:

```
trim ff_cold_1v98_passives_low: code_b4=-4.5989e-07, code_b3=-5.1837e-07, code_b2=1.98, code_b1=1.98, code_b0=-4.7996e-07, done_at=2.4852e-05, edge_first=2.5414e-05, edge_last=2.6624e-05, f_trimmed_mhz=49.578, code=6
row trim_freq, met on the schematic: 49.5778 MHz (at least 48.5, at most 51.5) at ff_cold_1v98_passives_low
```
