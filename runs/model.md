# Chip-level model against the transistors

The model bench (`benches/model.py` with its decks `benches/model_*.spice`, `doc/model.rst`) at the three CI corners, each run with `taskset -c 5-7 signoff sim signoff/hunil.toml model --corner CORNER --samples 0 -j 3 --out build/model/NAME` on 2026-12-21 at commit 14f45f7, the three corners side by side on cores 5 to 7. The decision path is extracted and the other cells are schematic. The parameters of these runs are in `model/parameters/`.

## Agreement

Each level is the mean over one tone's bits of the 50 ns average of `up_f - dn_f` centred on the sampling edge, at the code the model's own search picks from the sweep. The PRBS columns are the 16 PRBS7 bits at 5 mV after four preamble bits (rows `model_40` and `model_60`, limit 15 %). The next 16 PRBS7 bits run at 1 mV. The runs columns are the 24 bits that follow at 5 mV, in runs of 3, 6, 1, 5, 2, 4, 1 and 2 equal bits.

| Corner | Code | 40 MHz, model / transistors | `error_40_pct` | 60 MHz, model / transistors | `error_60_pct` | `runs_error_40_pct` | `runs_error_60_pct` |
|---|---|---|---|---|---|---|---|
| tt | 13 | -96.78 / -87.39 mV | 10.75 | 94.37 / 95.55 mV | 1.23 | 10.23 | 2.85 |
| ss_cold | 16 | -122.17 / -107.99 mV | 13.14 | 112.04 / 102.86 mV | 8.92 | 19.16 | 8.00 |
| ff_hot | 15 | -116.55 / -113.97 mV | 2.26 | 127.13 / 122.72 mV | 3.59 | 0.79 | 1.90 |

The 16 bits at 1 mV were read with 1, 3 and 2 errors by the model and 0, 4 and 0 by the transistors (tt, ss_cold, ff_hot).

Over the bits with long runs the bench also prints the ring's edge delay and the detector's pulses in the same windows (model against transistors):

| Corner | Tone | `ref` to `vco_out` delay | `up` high in 50 ns | `dn` high in 50 ns |
|---|---|---|---|---|
| tt | 40 MHz | -1.372 / -1.280 ns | 1.374 / 1.402 ns | 4.035 / 3.870 ns |
| tt | 60 MHz | 0.829 / 0.872 ns | 4.549 / 4.683 ns | 1.936 / 1.985 ns |
| ss_cold | 40 MHz | -1.948 / -1.745 ns | 2.160 / 2.115 ns | 5.954 / 5.425 ns |
| ss_cold | 60 MHz | 1.106 / 1.059 ns | 6.559 / 6.313 ns | 3.088 / 3.143 ns |
| ff_hot | 40 MHz | -1.501 / -1.479 ns | 1.028 / 1.035 ns | 3.967 / 3.957 ns |
| ff_hot | 60 MHz | 1.041 / 1.042 ns | 4.666 / 4.649 ns | 1.447 / 1.557 ns |

The largest remaining error is the ring's phase on the 40 MHz side at tt and ss_cold, where the model's edge comes 92 and 203 ps early. Taking that phase into account, the model's `up` and `dn` times agree with the transistors' to within 50 ps a window at tt and ff_hot, except `dn` at 60 MHz at ff_hot (110 ps short). At ss_cold the model's leading pulse is 100 to 120 ps a window longer still on both tones.

## Fitted ring and detector

| Corner | Above f0: K, c, half-range | Phases 5 and 15 MHz above | Below f0: K, c, half-range | Phases 5 and 15 MHz below | `pd_level` | `pd_skew` | `pd_reset` |
|---|---|---|---|---|---|---|---|
| tt | -0.497, -31.0 MHz, 17.74 MHz | 9.53, 35.43 deg | -0.481, -36.3 MHz, 19.94 MHz | 8.63, 30.06 deg | 1.7970 V | 42 ps | 645 ps |
| ss_cold | -0.263, -65.3 MHz, 17.85 MHz | 12.46, 45.20 deg | -0.438, -32.3 MHz, 15.75 MHz | 11.63, 49.00 deg | 1.6148 V | 51 ps | 1029 ps |
| ff_hot | -0.434, -35.8 MHz, 17.27 MHz | 10.61, 40.07 deg | -0.375, -47.8 MHz, 19.33 MHz | 10.14, 35.58 deg | 1.9664 V | 32 ps | 482 ps |

## The 60 MHz side

The bench as it was at the branch's starting commit 9d85451, run beside the others below (`build/model/cpu2/old_9d85451_tt`), read `error_40_pct` 11.36 and `error_60_pct` 5.74 at tt, code 13. The tt run above kept the transistors' waveforms, so the model was run again on that stimulus with other parameter files, and its levels and pulses compared with the same transistor run:

| Model and parameters | 40 MHz runs, level | 60 MHz runs, level | 60 MHz runs, delay | `up` high at 40 / 60 MHz |
|---|---|---|---|---|
| transistors | -86.91 mV | 96.62 mV | 0.872 ns | 1.402 / 4.683 ns |
| starting commit's parameters (lock-in fit, no skew) | -95.96 mV | 89.53 mV | 0.814 ns | 1.290 / 4.378 ns |
| the same with this bench's detector level and skew | -90.90 mV | 92.24 mV | 0.814 ns | 1.375 / 4.505 ns |
| two-offset fit, starting commit's detector figures | -98.75 mV | 94.09 mV | 0.856 ns | 1.290 / 4.502 ns |
| this bench (two-offset fit and skew) | -95.80 mV | 93.87 mV | 0.829 ns | 1.374 / 4.549 ns |

The third and fourth rows take their parameters from the first new-bench run at tt (commit 86e42a5, before the phases were timed on the slow edges), whose phases 5 MHz off f0 differ from those above by +0.6 degree above f0 and -0.4 degree below.

## Timing the phases

Three runs at tt whose tone segments were the same up to the 5 mV segments gave these phases 5 MHz off f0 when they were timed on `ref` and `vco_out` (above, below): 10.14 and 8.20 degrees (commit 86e42a5), 10.61 and 7.16 degrees (the 10 mV level dropped after them), and 9.79 and 8.84 degrees (the same with a 0.5 ns step). Timed on `lim` and `ring1` (commit 60a71ad), 0.3 and 0.5 ns steps gave 9.52 and 8.62 against 9.61 and 8.69 degrees. The 0.5 ns step moved the transistors' own 60 MHz level from 95.55 to 100.80 mV (commit e222beb), so the receiver and tone runs keep 0.3 ns.

## Planted fault

`tests/faults/detector_inputs_swapped.patch` applied with `patch -p1` to a detached worktree at commit 475fb2c (the bench of 14f45f7), then the same command at each corner (`build/model/fault_final_CORNER`):

| Corner | `error_40_pct` | `error_60_pct` | `runs_error_40_pct` | `runs_error_60_pct` | transistors, 40 / 60 MHz |
|---|---|---|---|---|---|
| tt | 205.27 | 209.38 | 203.52 | 207.91 | 91.95 / -86.39 mV |
| ss_cold | 207.35 | 220.04 | 213.08 | 219.45 | 113.90 / -93.28 mV |
| ff_hot | 198.39 | 207.39 | 197.47 | 206.01 | 119.32 / -116.67 mV |

The model's block runs do not see the swap, and the transistors' levels change sign, so `model_40` and `model_60` fail with a value at every corner.

## CPU time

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

The new bench takes 0.75 of the old one's CPU at commit 75e9401 and 0.82 at 9d85451. The lock runs are gone, and the receiver run grew by the 24 bits with long runs. An earlier trio the same way (`build/model/cpu3`) read 106.7, 97.3 and 118.4 s, but the new bench's sweep alone took 61.1 s there against 17 to 19 s in every other run of it, so the machine was busier then. The corner runs above took 72.1, 71.3 and 67.4 s (tt, ss_cold, ff_hot). The CI run of 9f52748 spent 1,377 to 1,396 s a corner on the old bench, on a slower and fuller machine. Scaled by 0.75 that is about 1,040 s, so the bench does not come within 400 s a corner on such a machine. The receiver run, which holds the 56 compared bits, and the sweep of 32 codes are two thirds of what is left. A shorter settle was tried and does not hold: with a 1 us start and 210 ns a code, the sweep read code 0 as 0 MHz and code 1 0.8 MHz low. Fitting the 32 codes from 5 or 9 measured ones would miss the ss_cold sweep by up to 0.6 %, so the sweep stays whole. A tt run with 0.3 us tone segments and 200 ns a code (`build/model/v5_tt`, made while the bit error rate record ran on the same cores) took 17.4 s for the tones and 17.6 s for the sweep against 21.2 and 19.4 s, moved the phases 15 MHz off f0 by 1.0 and 0.6 degree and the ring table by at most 0.07 %, and was not kept.
