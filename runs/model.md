# Chip-level model against the transistors

## Fit 7 and 13 MHz off f0, the detector's skew per leading input, comparison at the rx deck's code, 2026-12-23

`signoff sim signoff/hunil.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/m20/fix3` on 2026-12-23, on the working tree of commit ac427e9, which differs from it only in comments and documents. The decision path is extracted and the other cells are schematic. The parameters of these runs are in `model/parameters/`. Each level is the mean over one tone's bits of the 50 ns average of `up_f - dn_f` centred on the sampling edge, over the 16 PRBS7 bits at 5 mV (rows `model_40`, `model_60`, `model_40_rx_code` and `model_60_rx_code`, limit 15 %), and over the 24 bits in runs after them.

| Corner | Code | 40 MHz, model / transistors | error | 60 MHz, model / transistors | error | runs, 40 and 60 MHz |
|---|---|---|---|---|---|---|
| tt | 14 (own and rx) | -98.41 / -93.37 mV | 5.41 % | 75.21 / 77.39 mV | 2.83 % | 4.25, 4.73 % |
| ss_cold | 23 (own) | -91.96 / -86.18 mV | 6.71 % | 89.73 / 86.11 mV | 4.20 % | 9.09, 2.06 % |
| ss_cold | 22 (rx) | -86.18 / -77.54 mV | 11.15 % | 98.16 / 97.45 mV | 0.73 % | 10.67, 1.25 % |
| ff_hot | 12 (own and rx) | -161.73 / -162.80 mV | 0.66 % | 98.45 / 98.62 mV | 0.17 % | 1.95, 1.61 % |

The 16 bits at 1 mV were read with 0, 0 and 0 errors by the model and 0, 0 and 2 by the transistors (tt, ss_cold, ff_hot), at the model's own code.

| Corner | Above f0: K, c, half-range | Phases 7 and 13 MHz above | Below f0: K, c, half-range | Phases 7 and 13 MHz below | `pd_level` | Skew, `ref` leading and ring leading |
|---|---|---|---|---|---|---|
| tt | -0.611, -20.9 MHz, 16.13 MHz | 12.80, 27.92 deg | -0.696, -16.8 MHz, 16.29 MHz | 10.92, 24.05 deg | 1.8026 V | 36, 48 ps |
| ss_cold | -0.547, -22.9 MHz, 14.95 MHz | 15.33, 34.97 deg | -0.591, -23.9 MHz, 17.49 MHz | 12.09, 25.58 deg | 1.6248 V | 38, 63 ps |
| ff_hot | -0.285, -70.9 MHz, 21.08 MHz | 14.52, 28.78 deg | -0.513, -23.6 MHz, 14.06 MHz | 17.21, 42.93 deg | 1.9722 V | 27, 36 ps |

Over the bits with long runs the bench prints the ring's edge delay and the detector's pulses (model against transistors):

| Corner, code | Tone | `ref` to `vco_out` delay | `up` high in 50 ns | `dn` high in 50 ns |
|---|---|---|---|---|
| tt, 14 | 40 MHz | -1.391 / -1.380 ns | 1.386 / 1.420 ns | 4.072 / 4.025 ns |
| tt, 14 | 60 MHz | 0.652 / 0.714 ns | 3.997 / 4.275 ns | 1.936 / 1.999 ns |
| ss_cold, 22 | 40 MHz | -1.373 / -1.355 ns | 2.184 / 2.118 ns | 4.805 / 4.586 ns |
| ss_cold, 22 | 60 MHz | 0.964 / 0.996 ns | 6.094 / 6.218 ns | 3.088 / 3.112 ns |
| ss_cold, 23 | 40 MHz | -1.463 / -1.435 ns | 2.184 / 2.106 ns | 4.985 / 4.744 ns |
| ss_cold, 23 | 60 MHz | 0.877 / 0.880 ns | 5.833 / 5.846 ns | 3.088 / 3.123 ns |
| ff_hot, 12 | 40 MHz | -2.075 / -2.157 ns | 1.038 / 1.084 ns | 5.114 / 5.347 ns |
| ff_hot, 12 | 60 MHz | 0.796 / 0.843 ns | 3.918 / 4.084 ns | 1.447 / 1.602 ns |

The largest error left is the 40 MHz tone at ss_cold on code 22 (11.15 %). There the model's ring edge is 18 ps early, its `dn` pulse 0.22 ns longer in the window and its `up` pulse 0.07 ns longer. The fit's phase 9.5 MHz below f0 is about 5 % high (below), the ring's own edge lengthens the detector's skew when the ring leads by about 40 ps more than the detector run gives (below), and the first bit after a tone change reads lower on the transistors than in the model. None of these was mended further.

The planted fault `detector_inputs_swapped`, applied with `patch -p1` to a copy of this tree, read `error_40_pct` 200.08 % and `error_60_pct` 211.01 % at tt (`signoff sim signoff/hunil.toml model --corner tt --samples 0` in that copy). In the CI run of commit 11766bb (`runs/ci.md`) the same fault was caught by `model_40` at every corner, 195.95 to 201.05 %. The CI run's model rows equal the figures above.

### The fault shown first

The same command with only the comparison at the rx deck's code added to the bench of commit 5b5cb43 (`--out build/m20/show`) read `rx_code_error_40_pct` 9.60, 19.47 and 4.26 % (tt, ss_cold, ff_hot), so row `model_40_rx_code` failed at ss_cold; `rx_code_error_60_pct` read 4.43, 2.14 and 0.23 %. At code 22 the model read -92.63 mV at 40 MHz against the transistors' -77.54 mV, with the ring's edge 117 ps early (-1.472 against -1.355 ns over the bits with long runs) and `dn` 0.42 ns longer in the window. The rows at the model's own code read as in CI (`model_40` 9.60, 14.97 and 4.26 %, `model_60` 4.43, 6.02 and 0.23 %).

### The ring's phase below f0

A working copy of the bench's tone run, not committed, with 0.5 us segments at 5 mV at f0 and 3, 5, 7, 9, 10, 11, 13 and 15 MHz either side of it, ran in plain ngspice with the header and netlist of `build/m20/show` at each corner's rx code (`build/m20/curve_*`). Its phases, timed as the bench times them, in degrees:

| Corner, code | Side | 3 | 5 | 7 | 9 | 10 | 11 | 13 | 15 MHz off |
|---|---|---|---|---|---|---|---|---|---|
| tt, 14 | below | 4.79 | 7.89 | 10.96 | 14.20 | 16.09 | 18.40 | 24.68 | 32.81 |
| tt, 14 | above | 5.29 | 9.08 | 12.86 | 17.03 | 19.46 | 22.09 | 28.10 | 35.06 |
| ss_cold, 22 | below | 5.45 | 8.76 | 12.00 | 15.23 | 17.00 | 18.91 | 25.14 | 37.82 |
| ss_cold, 22 | above | 6.52 | 11.10 | 15.32 | 20.07 | 22.95 | 26.37 | 35.22 | 47.68 |
| ff_hot, 12 | below | 6.72 | 11.62 | 17.20 | 23.82 | 27.64 | 31.93 | 42.82 | 60.50 |
| ff_hot, 12 | above | 6.38 | 10.47 | 14.64 | 19.01 | 21.36 | 23.76 | 28.92 | 34.24 |

The equation through two of these phases, solved at the tone's own offset and set against the ring's phase interpolated there (a Python check on this table, with no pin levels):

| Corner, side | Tone offset | Ring | Points 5 and 15 MHz | Points 7 and 13 MHz |
|---|---|---|---|---|
| tt, below | 10.02 MHz | 16.14 deg | 17.18 deg (+6.5 %) | 16.78 deg (+4.0 %) |
| tt, above | 9.98 MHz | 19.41 deg | 19.43 deg (+0.1 %) | 19.42 deg (0.0 %) |
| ss_cold, below | 9.53 MHz | 16.17 deg | 18.00 deg (+11.3 %) | 16.95 deg (+4.8 %) |
| ss_cold, above | 10.47 MHz | 24.55 deg | 25.61 deg (+4.3 %) | 24.98 deg (+1.8 %) |
| ff_hot, below | 10.11 MHz | 28.11 deg | 25.89 deg (-7.9 %) | 27.21 deg (-3.2 %) |
| ff_hot, above | 9.89 MHz | 21.10 deg | 21.30 deg (+0.9 %) | 21.17 deg (+0.3 %) |

### The detector's skew

On the transistors' receiver run at ss_cold, code 23, of `build/m20/show`, each `ref` edge and its nearest ring edge were paired with the `up` and `dn` pulses they start. At 40 MHz (ring leading) `dn` rose 0.425 ns after `vco_out` and `up` 0.347 ns after `ref`. At 60 MHz (`ref` leading) the two were 0.375 and 0.369 ns. So the pulses' difference less the edge delay was 116 ps when the ring led and 28 ps when `ref` led, against the detector run's one skew of 51 ps from bench edges. The detector run now has cases 4 ns ahead and behind as well, and gives 38 and 63 ps at ss_cold with `ref` and the ring leading. The rest of the difference comes from the ring's own `vco_out` edge. The same run's bits read 4 to 5 % lower than their own pulses in the first bit after a tone change and within 2 % in the bits after it, where the model's bits read within 1 % in both.

### Skews tried on the same transistor runs

The model was run again in Icarus on the stimulus and transistor waveforms of `build/m20/fix1` and of a rerun of its code 22 receiver deck, with only `pd_skew` (and in the last row `pd_level`) changed. PRBS errors at 40 and 60 MHz:

| Skews | tt, 14 | ss_cold, 23 | ss_cold, 22 | ff_hot, 12 |
|---|---|---|---|---|
| the detector run's one skew | 5.54, 2.25 % | 6.94, 5.01 % | 11.44, 1.39 % | 0.66, 0.16 % |
| each side's from the tone run's filter outputs, two 5 mV segments | 3.46, 8.32 % | 4.32, 1.42 % | 8.53, 1.78 % | 0.55, 1.40 % |
| the same, six segments a side | 4.46, 6.82 % | 3.27, 1.98 % | 7.37, 1.29 % | 0.03, 0.04 % |
| the detector run's two skews, with its level from one side's pair (the bench now) | 5.40, 2.80 % | 6.68, 4.26 % | 11.11, 0.78 % | 0.67, 0.14 % |

Skews from the tone run's filter outputs agreed best, and `build/m20/fix2` ran the whole bench that way (largest error 7.50 %, at ss_cold on code 22). They were dropped. They are read from the receiver's own detector outputs, the figure the model is compared on, and with the detector's inputs swapped at the top (the planted fault) the skews came out at -1.13 ns above f0 and +2.45 ns below, the first outside the model's range, so the bench stopped without a value at tt (`build/fault_tt`). One segment's estimate also scattered by about 20 ps.

A tone run at tt with the 5 MHz sample clock running, against one with it held low, gave the same phases within 0.11 degree at f0 +/- 7, 10 and 13 MHz. Over 120 ns windows of the tt receiver run (its deck rerun with `lim` and `ring1` kept), both tones' ring edges came about 20 ps later than in the tone run at f0 +/- 10 MHz.

### CPU time

ngspice's analysis time of `build/m20/fix3`, three corners side by side on 8 cores beside other runs of this work: sweep 136 to 142 s, tone segments 160 to 166 s, receiver 216 to 243 s a code, detector 46 to 51 s (four cases, against 18 to 21 s with two in `build/m20/fix2`), comparator and noise 21 to 23 s. The second receiver run at ss_cold (code 22 beside the model's 23) adds 239 s there, and the planted fault that reruns this bench pays it again.

## Earlier runs

Before this change the CI run of commit 8d23676 (`runs/ci.md`) read `model_40` 9.60, 14.97 and 4.26 % and `model_60` 4.43, 6.02 and 0.23 % at the model's own codes 14, 23 and 12, on the five-stage limiter, with the fit 5 and 15 MHz off f0 and the detector run's one skew; `model/parameters/` then held the runs of commit 1ef37a5. The record below is of the three-term bias, before the five-stage limiter.

The model bench (`benches/model.py` with its decks `benches/model_*.spice`, `doc/model.rst`) at the three CI corners, run with `taskset -c 5-7 signoff sim signoff/hunil.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/m40/trip_pins` on 2026-12-21 on the tree of commit dd6b66e, on the three-term bias. The decision path is extracted and the other cells are schematic. The parameters of these runs were in `model/parameters/` until the five-stage limiter. A model-only rerun from these run folders' saved logs and data at commit 32a5536, which only adds a check on the trip level's search, gave the same figures.

### Agreement

Each level is the mean over one tone's bits of the 50 ns average of `up_f - dn_f` centred on the sampling edge, at the code the model's own search picks from the sweep. The PRBS columns are the 16 PRBS7 bits at 5 mV after four preamble bits (rows `model_40` and `model_60`, limit 15 %). The next 16 PRBS7 bits run at 1 mV. The runs columns are the 24 bits that follow at 5 mV, in runs of 3, 6, 1, 5, 2, 4, 1 and 2 equal bits.

| Corner | Code | 40 MHz, model / transistors | `error_40_pct` | 60 MHz, model / transistors | `error_60_pct` | `runs_error_40_pct` | `runs_error_60_pct` |
|---|---|---|---|---|---|---|---|
| tt | 14 | -99.25 / -89.26 mV | 11.19 | 88.34 / 91.06 mV | 2.98 | 12.50 | 5.41 |
| ss_cold | 23 | -113.20 / -106.85 mV | 5.94 | 109.43 / 103.14 mV | 6.10 | 10.13 | 5.29 |
| ff_hot | 12 | -125.66 / -120.13 mV | 4.61 | 112.99 / 111.25 mV | 1.57 | 2.44 | 1.09 |

The 16 bits at 1 mV were read with 2, 2 and 2 errors by the model and 2, 2 and 0 by the transistors (tt, ss_cold, ff_hot).

Over the bits with long runs the bench also prints the ring's edge delay and the detector's pulses in the same windows (model against transistors):

| Corner | Tone | `ref` to `vco_out` delay | `up` high in 50 ns | `dn` high in 50 ns |
|---|---|---|---|---|
| tt | 40 MHz | -1.405 / -1.313 ns | 1.374 / 1.433 ns | 4.101 / 3.928 ns |
| tt | 60 MHz | 0.773 / 0.826 ns | 4.380 / 4.584 ns | 1.936 / 1.978 ns |
| ss_cold | 40 MHz | -1.801 / -1.752 ns | 2.160 / 2.130 ns | 5.660 / 5.472 ns |
| ss_cold | 60 MHz | 1.079 / 1.064 ns | 6.477 / 6.305 ns | 3.088 / 3.137 ns |
| ff_hot | 40 MHz | -1.614 / -1.597 ns | 1.029 / 1.055 ns | 4.193 / 4.184 ns |
| ff_hot | 60 MHz | 0.921 / 0.943 ns | 4.306 / 4.351 ns | 1.447 / 1.536 ns |

The largest remaining error is the 40 MHz side at tt, where the model's ring edge comes 92 ps early. The model's level follows its own pulses within 1 % (the high times' difference times `pd_level` over 50 ns). The transistors' 40 MHz level is 2.6, 5.8 and 1.0 % smaller in magnitude than their pulses give in the same way (tt, ss_cold, ff_hot), and their 60 MHz level 0.9 % smaller, 1.3 % larger and 2.7 % larger. That part is not traced.

### Fitted ring and detector

The phases are timed on `lim` at its mean and on `ring1` at the trip level below. K is printed at the 5 mV level's pin on its own side (4.89 mV above f0 and 4.75 to 4.76 mV below).

| Corner | `ring1` trip level | Above f0: K, c, half-range | Phases 5 and 15 MHz above | Below f0: K, c, half-range | Phases 5 and 15 MHz below | `pd_level` | `pd_skew` | `pd_reset` |
|---|---|---|---|---|---|---|---|---|
| tt | 0.480 of vdd | -0.502, -30.4 MHz, 17.62 MHz | 9.54, 35.43 deg | -0.409, -48.8 MHz, 21.88 MHz | 8.57, 29.90 deg | 1.7976 V | 42 ps | 645 ps |
| ss_cold | 0.432 of vdd | -0.290, -57.9 MHz, 17.56 MHz | 12.31, 44.99 deg | -0.390, -41.0 MHz, 17.38 MHz | 11.12, 44.95 deg | 1.6146 V | 51 ps | 1029 ps |
| ff_hot | 0.488 of vdd | -0.440, -35.0 MHz, 17.13 MHz | 10.63, 39.95 deg | -0.326, -59.0 MHz, 20.37 MHz | 10.16, 36.06 deg | 1.9670 V | 32 ps | 482 ps |

### The 40 MHz side

The same command on the merged tree before this change (commit a0ddd53, whose bench is that of 2603ca5) read the figures below. The transistors' levels are the same as above, since neither their decks nor the stimulus changed.

| Corner | `error_40_pct` | `error_60_pct` | `runs_error_40_pct` | `runs_error_60_pct` | 40 MHz runs delay, model / transistors |
|---|---|---|---|---|---|
| tt | 13.74 | 3.07 | 15.17 | 5.50 | -1.439 / -1.313 ns |
| ss_cold | 14.53 | 7.62 | 19.40 | 6.83 | -1.950 / -1.752 ns |
| ff_hot | 6.48 | 1.26 | 4.33 | 1.40 | -1.644 / -1.597 ns |

To trace it, the bench at commit 2603ca5 was changed in the working tree only (`build/m40/diag`, the same command at the three corners): the tone run got a 40 MHz and a 60 MHz segment at 5 mV after the fitted ones and kept the ring buffer's first output `buf1`, and the receiver run kept `lim` and `ring1`. These segments were read and never fitted, and the bench's own figures came out within 0.12 mV of the run before. The first table is the buffer delay from `ring1` to `vco_out` in the tone run, timed at the node's mean and at the trip level the new bench finds. The spread is over the five segments at 5 mV, and the 40 MHz column is the 40 MHz segment's buffered-minus-slow delay against the average over f0 and f0 +/- 5 MHz that the edge offset takes.

| Corner | `ring1` mean | Spread, 40 MHz at the mean | Trip level | Spread, 40 MHz at the trip level |
|---|---|---|---|---|
| tt | 0.869 V | 16 ps, +9 ps | 0.864 V | 15 ps, +4 ps |
| ss_cold | 0.783 V | 131 ps, +193 ps | 0.700 V | 14 ps, +9 ps |
| ff_hot | 0.956 V | 33 ps, -7 ps | 0.966 V | 31 ps, +3 ps |

At ss_cold the node's falling slope at mid-supply is 0.36 V/ns at f0 and 0.14 V/ns 15 MHz below f0. The second table is the `ref` to `vco_out` delay in the added segments, against the model's locked delay from its parameters at that segment's pin level (4.65 to 4.66 mV at 40 MHz and 4.93 to 4.94 mV at 60 MHz): the parameters of the run before this change, and those of `build/m40/trip_pins`.

| Corner | 40 MHz: transistors, before, now | 60 MHz: transistors, before, now |
|---|---|---|
| tt | -1.346, -1.441, -1.408 ns | 0.777, 0.776, 0.777 ns |
| ss_cold | -1.774, -1.941, -1.797 ns | 1.055, 1.096, 1.079 ns |
| ff_hot | -1.571, -1.642, -1.613 ns | 0.945, 0.922, 0.925 ns |

To split the two causes, the model was run again from the saved data of `build/m40/trip_pins` at commit 3f2b6f7 with the ring node timed at its mean and the per-side pin levels kept. That read `error_40_pct` 11.42, 10.59 and 4.10 and `runs_error_40_pct` 12.72, 15.09 and 1.93 (tt, ss_cold, ff_hot), against 11.19, 5.94 and 4.61 and 12.50, 10.13 and 2.44 with both. The pin levels carry most of the change at tt and ff_hot, and the trip level most of it at ss_cold.

Timed at the trip level, the ring's phase in the tone run at tt is 8.6, 17.1 and 29.9 degrees 5, 10 and 15 MHz below f0, while the fitted equation gives 18.1 degrees at 10 MHz. In the receiver run the transistors' 40 MHz edge is 33 ps later than in the tone run at tt, 22 ps later at ss_cold and 26 ps earlier at ff_hot, in the bench's own windows.

### The 60 MHz side

The bench as it was at the branch's starting commit 9d85451, run beside the others below (`build/model/cpu2/old_9d85451_tt`), read `error_40_pct` 11.36 and `error_60_pct` 5.74 at tt, code 13. The tt run above kept the transistors' waveforms, so the model was run again on that stimulus with other parameter files, and its levels and pulses compared with the same transistor run:

| Model and parameters | 40 MHz runs, level | 60 MHz runs, level | 60 MHz runs, delay | `up` high at 40 / 60 MHz |
|---|---|---|---|---|
| transistors | -86.91 mV | 96.62 mV | 0.872 ns | 1.402 / 4.683 ns |
| starting commit's parameters (lock-in fit, no skew) | -95.96 mV | 89.53 mV | 0.814 ns | 1.290 / 4.378 ns |
| the same with this bench's detector level and skew | -90.90 mV | 92.24 mV | 0.814 ns | 1.375 / 4.505 ns |
| two-offset fit, starting commit's detector figures | -98.75 mV | 94.09 mV | 0.856 ns | 1.290 / 4.502 ns |
| this bench (two-offset fit and skew) | -95.80 mV | 93.87 mV | 0.829 ns | 1.374 / 4.549 ns |

The third and fourth rows take their parameters from the first new-bench run at tt (commit 86e42a5, before the phases were timed on the slow edges), whose phases 5 MHz off f0 differ from those above by +0.6 degree above f0 and -0.4 degree below.

### Timing the phases

Three runs at tt whose tone segments were the same up to the 5 mV segments gave these phases 5 MHz off f0 when they were timed on `ref` and `vco_out` (above, below): 10.14 and 8.20 degrees (commit 86e42a5), 10.61 and 7.16 degrees (the 10 mV level dropped after them), and 9.79 and 8.84 degrees (the same with a 0.5 ns step). Timed on `lim` and `ring1` (commit 60a71ad), 0.3 and 0.5 ns steps gave 9.52 and 8.62 against 9.61 and 8.69 degrees. The 0.5 ns step moved the transistors' own 60 MHz level from 95.55 to 100.80 mV (commit e222beb), so the receiver and tone runs keep 0.3 ns.

### Planted fault

This fault was not run again after the trip level and the per-side pin levels.

`tests/faults/detector_inputs_swapped.patch` applied with `patch -p1` to a detached worktree at commit 475fb2c (the bench of 14f45f7), then the same command at each corner (`build/model/fault_final_CORNER`):

| Corner | `error_40_pct` | `error_60_pct` | `runs_error_40_pct` | `runs_error_60_pct` | transistors, 40 / 60 MHz |
|---|---|---|---|---|---|
| tt | 205.27 | 209.38 | 203.52 | 207.91 | 91.95 / -86.39 mV |
| ss_cold | 207.35 | 220.04 | 213.08 | 219.45 | 113.90 / -93.28 mV |
| ff_hot | 198.39 | 207.39 | 197.47 | 206.01 | 119.32 / -116.67 mV |

The model's block runs do not see the swap, and the transistors' levels change sign, so `model_40` and `model_60` fail with a value at every corner.

### CPU time

ngspice's analysis time from each deck's log. Three tt runs were started together on cores 5 to 7 (`build/model/cpu4`): the bench at commit 75e9401 (the ring's trim units as 31 instances, the checkout in `/work/wt_base`), at commit 9d85451 (units merged per bit, this branch's start) and at commit 14f45f7. Nothing else of ours ran on those cores meanwhile; the other five cores were busy with other work.

| Run | 75e9401 | 9d85451 | 14f45f7 |
|---|---|---|---|
| sweep | 21.4 s | 19.8 s | 19.4 s |
| lock check at 55 MHz | 3.8 s | 3.7 s | |
| tone segments | 21.9 s | 20.4 s | 21.2 s |
| lock-in bisection, four runs | 28.5 s | 25.8 s | |
| detector and filter | 3.3 s | 3.1 s | 2.4 s |
| comparator | 3.1 s | 3.3 s | 3.2 s |
| noise | 0.3 s | 0.3 s | 0.3 s |
| channel (`.ac`, prints no time) | | | |
| receiver | 20.1 s | 17.8 s | 30.4 s |
| total | 102.3 s | 94.3 s | 76.9 s |

The runs of commit dd6b66e above took 71.6, 68.6 and 67.9 s (tt, ss_cold, ff_hot) with the same decks. The trip level adds about 0.2 s of Python to the bench and no ngspice run.

The new bench takes 0.75 of the old one's CPU at commit 75e9401 and 0.82 at 9d85451. The lock runs are gone, and the receiver run grew by the 24 bits with long runs. An earlier trio the same way (`build/model/cpu3`) read 106.7, 97.3 and 118.4 s, but the new bench's sweep alone took 61.1 s there against 17 to 19 s in every other run of it, so the machine was busier then. The corner runs above took 72.1, 71.3 and 67.4 s (tt, ss_cold, ff_hot). The CI run of 9f52748 spent 1,377 to 1,396 s a corner on the old bench, on a slower and fuller machine. Scaled by 0.75 that is about 1,040 s, so the bench does not come within 400 s a corner on such a machine. The receiver run, which holds the 56 compared bits, and the sweep of 32 codes are two thirds of what is left. A shorter settle was tried and does not hold: with a 1 us start and 210 ns a code, the sweep read code 0 as 0 MHz and code 1 0.8 MHz low. Fitting the 32 codes from 5 or 9 measured ones would miss the ss_cold sweep by up to 0.6 %, so the sweep stays whole. A tt run with 0.3 us tone segments and 200 ns a code (`build/model/v5_tt`, made while the bit error rate record ran on the same cores) took 17.4 s for the tones and 17.6 s for the sweep against 21.2 and 19.4 s, moved the phases 15 MHz off f0 by 1.0 and 0.6 degree and the ring table by at most 0.07 %, and was not kept.
