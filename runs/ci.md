# CI run

## The same circuits at commit adcc0a7, 2026-12-23

`.ci/run` in a fresh clone of main at commit adcc0a7 ("Model bench: one helper reads both runs' bit levels; comment wording") in `/work/ci_run2`, with the shared folder beside it, HOME set to an empty folder and CI=true, on this 8-core machine, from 12:42 UTC, with nothing else of ours running. The commits since 11766bb change records, documents and one refactor of the model bench's Python.

| Step | Result |
|---|---|
| unit tests (`make test`) | 195 passed |
| `signoff run signoff/decision_path.toml` | SIGNOFF PASS (115 s), lock check passed |
| `signoff run signoff/hunil.toml` | SIGNOFF PASS (4130 s): lock check passed, spec 47 of 47 items, faults 4 of 4 caught |
| exit | 0 |
| wall time | 4267 s (71.1 minutes) |

Every figure in `spec/values.csv` and `spec/table.md` of the receiver's configuration is the same as in the run of 11766bb below. The runs add up to 21,324 s of analysis time over 86 runs (the rx deck at tt 875 s, the model bench 861, 1061 and 843 s at tt, ss_cold and ff_hot), and the faults took 1140 s of wall time at the end. The 2-core run was not made.

## Model compared at the rx deck's code, 2026-12-23

`.ci/run` in a fresh clone of main at commit 11766bb ("Datasheet: trim_done on edge 244 (288 for code 0), standby figures with sample_clk stopped low") in `/work/ci_run`, with the shared folder beside it, HOME set to an empty folder and CI=true, on this 8-core machine, from 09:30 UTC. For its first 20 minutes `make model-ber JOBS=3` ran beside it.

| Step | Result |
|---|---|
| unit tests (`make test`) | 195 passed |
| `signoff run signoff/decision_path.toml` | SIGNOFF PASS (123 s), lock check passed, `comparator_offset` 2.74 mV sigma over 30 samples |
| `signoff run signoff/hunil.toml` | SIGNOFF PASS (4646 s): lock check passed, spec 47 of 47 items, faults 4 of 4 caught (`detector_inputs_swapped` by `model_40`, 195.95 to 201.05 % over the corners). Stretch row `rx_1mv` missed at ff_hot only (0, 0 and 3 bit errors) |
| exit | 0 |
| wall time | 4789 s (79.8 minutes) |

Every figure of the receiver's rows is the same as in the run of 8d23676 below, except the model rows. `model_40` and `model_60` read 5.41 and 2.83 % at tt, 6.71 and 4.20 % at ss_cold and 0.66 and 0.17 % at ff_hot. The new rows `model_40_rx_code` and `model_60_rx_code` read 5.41 and 2.83, 11.15 and 0.73, and 0.66 and 0.17 %, and `rx_code_ss_cold` and `rx_code_ff_hot` read 22 and 12. The full table is in `runs/signoff_table.md`.

The receiver configuration's runs add up to 24,425 s of analysis time over 86 runs, against 13,654 s in the run of 8d23676. The same decks cost about twice as much here (the rx deck at tt 981 s against 451 to 469 s, the trim deck 495 to 528 s against 319 to 334 s), so the machine was slower or busier, and the two totals do not give the cost of this change. The model bench took 933, 1189 and 915 s at tt, ss_cold and ff_hot, the ss_cold case with its second receiver run. The faults took 1238 s of wall time at the end, most of it the model bench rerun at three corners for `detector_inputs_swapped`. The 2-core run was not made, and `ci_cost` stays in `signoff/pending`.


## Five-stage limiter, power-down and blocker row, 2026-12-22

`.ci/run` in a fresh clone of main at commit 8d23676 ("Model parameters from the five-stage limiter; pending list: rejection and blocker rows met, datasheet modes written") in `/tmp/ci`, with an empty HOME, on this 8-core machine, from 20:51 UTC. There was no shared folder beside the clone, so the lock check read N/A in both configurations. Beside it ran `make model-ber` (two jobs) and, from 21:01, `make blocker-record` (two, then three simulations at a time), so its times are not those of a quiet machine.

| Step | Result |
|---|---|
| unit tests (`make test`) | 190 passed |
| `signoff run signoff/decision_path.toml` | SIGNOFF PASS (101 s), `comparator_offset` 2.74 mV sigma over 30 samples |
| `signoff run signoff/hunil.toml` | SIGNOFF PASS: spec 43 of 43 items, faults 4 of 4 caught. Stretch row `rx_1mv` missed at ff_hot only (0, 0 and 3 bit errors at tt, ss_cold and ff_hot) |
| exit | 0 |
| wall time | 2682 s (44.7 minutes) |

The receiver configuration's runs add up to 13,654 s of analysis time over 86 runs. The CI run of 6af99b1 read 7,562 s over 85 runs, but on another machine and without other work beside it, so the two do not give the added cost. That cost was not measured on one machine against the starting commit, and the 2-core run (`taskset -c 0,1 bash .ci/run`) was not made. Both stand in `signoff/pending`.

The longest cases were the rx deck at 1 mV at tt (559 s of analysis, 1,130 s of wall time), the model bench (485 to 524 s a corner), the rx deck at each corner (451 to 469 s) and the trim deck (319 to 334 s). The new cases cost 102 s (blocker at tt) and 10 to 13 s (standby, a corner).

The commits after 8d23676 change documents and records, the wake-up sweep's script and make target, and one line of the rx deck (`.csparam wake_us`, so that `signoff sim` accepts `--at wake_us`), which prints a value and changes no simulation. CI was not run again on them.

## Earlier runs

`.ci/run` in a fresh clone of main at commit "Design notes and review rows: the phase step's cause and the shorter filter, the mended detector gain", with HOME set to an empty folder, CI=true, and a copy of the shared folder beside the clone, on this 8-core machine, on 2026-12-21 from 07:34 UTC. No other simulation of this session ran during it.

| Step | Result |
|---|---|
| build | trim logic compiled by Icarus, decision path GDS by Magic (`make layout`) |
| unit tests (`make test`) | 45 passed, pytest installed into `build/venv` |
| `signoff run signoff/decision_path.toml` | SIGNOFF PASS: DRC, LVS, extraction, `comparator_offset` 2.78 mV sigma over 30 samples on the extracted comparator, and the planted layout fault caught by LVS. Areas 684.67 um2 (phase detector), 2162.2 um2 (filter) and 1775.6 um2 (comparator) |
| `signoff run signoff/hunil.toml` | SIGNOFF OPEN: spec 34 of 36 items passed, and the two open ones, `model_40` and `model_60`, are on the pending list because the model is not built. The planted start-up fault was caught. Stretch row `rx_1mv` missed (0, 2 and 2 bit errors at tt, ss_cold and ff_hot) |
| exit | 0 |
| wall time | 3480 s (58.0 minutes), 406 CPU minutes in all |

The two configurations ran side by side. The decision path finished in about 5 minutes. In the receiver configuration the eight rx cases at the three corners and the five mismatch samples ran first, each 980 to 1180 CPU s with eight side by side (2,040 to 2,120 s in the previous CI run). The project's overload and phase-step cases started 42 minutes into the run, after every locked row had been dispatched, and ended about 16 minutes later.

## A second run

`.ci/run` was run once more the same way at commit "Review row R12 gives the midpoint on the present circuits", which differs from the one above only in documents and records, from 08:43 UTC. It gave the same verdicts (SIGNOFF PASS for the decision path, SIGNOFF OPEN for the receiver with only `model_40` and `model_60` open) and took 3878 s (64.6 minutes), over the 60-minute bar. The ngspice total was 25,627 CPU s. The project's overload and phase-step cases started 40 minutes in and took 1,352 and 1,320 CPU s, against 884 and 867 s in the first run, on the same decks and seeds. The CPU time of a run therefore depends on what runs beside it, and the two cases that signoff starts last decide whether the run ends under 60 minutes.

## A third run, with the held bench

`.ci/run` was run again the same way at commit "Overload and phase-step rows run on the held bench at the searched tt code, with the rx deck's noise source" (7e981a4), from 11:39 UTC. It gave the same verdicts and the same figures as the first run, and the new row `rx_held_code` read 13. It took 3524 s (58.7 minutes), with 24,869 CPU s of ngspice analysis. The two held cases (overload and phase step) took 340 and 331 CPU s, against 867 to 1,352 s as rx cases, and ran from minute 44 to 50. The full-chain rx cases took 1,116 to 1,342 CPU s this time (980 to 1,180 s in the first run), on the same decks and seeds. The run's last 4 minutes held only the drift bench, a locked row that signoff started at minute 39 and that runs its trim search and then its three temperatures one after another (1,082 CPU s, 18 minutes of wall time). Without that tail the run would have ended near minute 53.

During this run the only other work on the machine was an Icarus model run and unit tests of about two CPU minutes in all, and a helper writing documents without simulations.

CPU time of each bench run in the third run, printed by `scripts/run_times.py` at its end:

| Bench | Case | CPU s | Wall s |
|---|---|---|---|
| rx | tt | 1342 | 1360 |
| rx | tt_sample_3 | 1324 | 1342 |
| rx | tt_sample_5 | 1317 | 1335 |
| rx | tt_sample_1 | 1288 | 1306 |
| rx | ss_cold | 1221 | 1238 |
| rx | tt_sample_2 | 1182 | 1200 |
| rx | tt_sample_4 | 1150 | 1168 |
| rx | ff_hot | 1116 | 1134 |
| drift | tt | 1082 | 1084 |
| rx | tt_vin_mv_1 | 1038 | 2173 |
| rx | tt_vdd_1.62 | 932 | 2172 |
| rx | ss_cold_vin_mv_1 | 923 | 2093 |
| rx | ff_hot_vin_mv_1 | 827 | 2028 |
| trim | tt | 744 | 2289 |
| trim | ss_cold | 700 | 2255 |
| trim | ff_hot | 580 | 2149 |
| lock | ss_cold | 453 | 475 |
| lock | ff_hot | 341 | 356 |
| lock | tt | 340 | 353 |
| held | tt_phase60_0_vin_mv_50 | 340 | 341 |
| sweep | tt | 334 | 335 |
| held | tt_phase60_180_vin_mv_5 | 331 | 332 |
| sweep | tt_sample_8 | 317 | 318 |
| sweep | tt_sample_9 | 291 | 292 |
| sweep | tt_sample_10 | 290 | 291 |
| sweep | ss_cold | 290 | 291 |
| sweep | tt_sample_2 | 281 | 282 |
| sweep | tt_sample_1 | 268 | 269 |
| sweep | tt_sample_7 | 265 | 266 |
| sweep | ff_hot | 247 | 249 |
| sweep | tt_sample_6 | 246 | 247 |
| sweep | tt_sample_5 | 236 | 237 |
| sweep | tt_sample_3 | 212 | 213 |
| sweep | tt_sample_4 | 203 | 205 |
| pd_filter | tt | 202 | 206 |
| pd_filter | ss_cold | 189 | 193 |
| pd_filter | ff_hot | 174 | 178 |
| reach | ss_cold_sample_3 | 74 | 75 |
| reach | ff_hot_sample_9 | 70 | 72 |
| reach | ss_cold_sample_2 | 69 | 70 |
| reach | ff_hot_sample_5 | 64 | 66 |
| reach | ss_cold_sample_6 | 64 | 66 |
| reach | ff_hot_sample_2 | 64 | 65 |
| reach | ss_cold_sample_4 | 64 | 65 |
| reach | ss_cold_sample_1 | 64 | 65 |
| reach | ss_cold_sample_5 | 63 | 65 |
| reach | ff_hot_sample_1 | 62 | 63 |
| reach | ff_hot_sample_10 | 62 | 63 |
| reach | ff_hot_sample_3 | 61 | 63 |
| reach | ss_cold_sample_7 | 60 | 62 |
| reach | ss_cold_sample_9 | 57 | 58 |
| reach | ff_hot_sample_4 | 54 | 55 |
| reach | ss_cold_sample_10 | 54 | 55 |
| reach | ff_hot_sample_8 | 53 | 54 |
| reach | ss_cold_sample_8 | 53 | 55 |
| reach | ff_hot_sample_6 | 52 | 54 |
| reach | ff_hot_sample_7 | 50 | 51 |
| comparator | tt_sample_21 | 37 | 38 |
| comparator | tt_sample_28 | 34 | 35 |
| comparator | tt_sample_10 | 33 | 34 |
| comparator | tt_sample_24 | 32 | 33 |
| comparator | tt_sample_18 | 32 | 33 |
| comparator | tt_sample_25 | 32 | 33 |
| comparator | tt_sample_11 | 32 | 33 |
| comparator | tt_sample_22 | 31 | 31 |
| comparator | tt_sample_17 | 30 | 31 |
| comparator | tt_sample_16 | 30 | 31 |
| comparator | tt_sample_23 | 30 | 31 |
| comparator | tt_sample_5 | 29 | 30 |
| comparator | tt_sample_26 | 29 | 30 |
| comparator | tt_sample_3 | 29 | 30 |
| comparator | tt_sample_15 | 29 | 30 |
| comparator | tt_sample_8 | 29 | 29 |
| comparator | tt_sample_12 | 28 | 29 |
| comparator | tt_sample_1 | 28 | 29 |
| comparator | tt_sample_6 | 28 | 28 |
| comparator | tt_sample_9 | 27 | 28 |
| comparator | tt_sample_13 | 27 | 28 |
| comparator | tt_sample_2 | 27 | 27 |
| comparator | tt_sample_4 | 27 | 27 |
| comparator | tt_sample_27 | 26 | 27 |
| comparator_range | ss_cold | 26 | 27 |
| comparator | tt_sample_29 | 26 | 26 |
| comparator | tt_sample_14 | 25 | 26 |
| comparator | tt_sample_20 | 25 | 26 |
| comparator | tt_sample_19 | 25 | 26 |
| comparator | tt_sample_30 | 25 | 25 |
| comparator | tt_sample_7 | 24 | 25 |
| comparator_range | ff_hot | 23 | 24 |
| comparator_range | tt | 22 | 23 |
| pd_sweep | ss_cold | 17 | 102 |
| startup | ff_hot | 16 | 81 |
| startup | tt | 16 | 79 |
| pd_sweep | ff_hot | 16 | 102 |
| pd_sweep | tt | 15 | 97 |
| startup | ss_cold | 12 | 69 |
| bias_loop | ss_cold | 0 | 2 |
| bias_loop | tt | 0 | 1 |
| limiter | tt | 0 | 1 |
| stability | tt | 0 | 6 |
| bias_loop | ff_hot | 0 | 1 |
| channel | tt | 0 | 1 |
| stability | ss_cold | 0 | 5 |
| limiter | ss_cold | 0 | 1 |
| stability | ff_hot | 0 | 3 |
| limiter | ff_hot | 0 | 1 |
| flow | tt | 0 | 273 |
| logic | tt | 0 | 0 |
| reset | tt | 0 | 0 |
| all | 109 runs | 24869 | |

## A fourth run, with the chip-level model

`.ci/run` was run again the same way at commit "README: the model rows" (9f52748), from 14:12 UTC, with no other simulation on the machine. It ended with exit status 1 after 5271 s (87.9 minutes).

| Step | Result |
|---|---|
| unit tests | 146 passed |
| `signoff run signoff/decision_path.toml` | SIGNOFF PASS, the same figures as before |
| `signoff run signoff/hunil.toml`, spec | 37 of 37 items passed, with `model_40` at 8.75, 9.13 and 1.55 % and `model_60` at 11.03, 7.85 and 3.86 % (tt, ss_cold, ff_hot), codes 13, 16 and 15 |
| `signoff run signoff/hunil.toml`, faults | 2 of 3 caught. The logic fault (`trim_count_bound`) failed `logic_bench` and the start-up fault failed `startup`. `vco_injection_tied_off` was not counted as caught: the model bench stopped at its lock check at every corner ("the ring runs at 51.62 MHz under a 55 MHz tone at 5 mV"), so `model_40` gave no value, and signoff needs a row that goes from pass to fail |
| verdict | SIGNOFF FAIL for the receiver, exit 1 |

The fault now stands in `signoff/pending` as `hunil:faults:vco_injection_tied_off`, which makes that item open instead of failed. That change was not run through CI again in this session, because a run takes about 90 minutes.

The ngspice analysis took 37,394 CPU s in all. The model bench took 1,377 to 1,396 CPU s at each corner and started 64 minutes into the run, after every other locked row. Every other bench took 40 to 60 % more CPU than in the third run on the same decks and seeds (rx 16,953 s against about 13,700 s, sweep 5,840 s against about 3,900 s), so this machine was slower during this run. The drift bench, now a sweep at 27 C and three held temperatures, took 707 CPU s against 1,082 s.

## What made it shorter

The previous CI run took 98.8 minutes and 39,200 CPU s of ngspice analysis in all; this one took 23,780 CPU s. The changes are in `runs/deck_cost.md`: the rx deck's noise source starts 1 us before the preamble, reset, test mode and the trim code drive through plain source resistance in the rx and trim decks, and the sweep times 8 ring periods in a 280 ns window with KLU. The solver settings are unchanged (`runs/xtrtol.md`). The rx cases also ran on lighter circuits than before (14 um filter capacitors), and in the previous run other simulations shared the machine for its last 38 minutes, so not all of the difference comes from the decks.

## CPU time of each bench run

Printed by `scripts/run_times.py` at the end of the run: the analysis time that ngspice reports in each run's logs. Wall times of runs that waited in the queue count from when signoff wrote their folder. The limiter, stability, bias_loop and channel decks run AC analyses, which ngspice does not count in its analysis time, so they read 0 s. The logic, reset and flow rows are commands that run no ngspice.

| Bench | Case | CPU s | Wall s |
|---|---|---|---|
| rx | tt_sample_1 | 1179 | 1199 |
| rx | tt_sample_3 | 1154 | 1174 |
| rx | tt_sample_5 | 1145 | 1165 |
| rx | tt | 1144 | 1164 |
| rx | ss_cold | 1100 | 1120 |
| rx | tt_sample_2 | 997 | 1017 |
| rx | ff_hot | 996 | 1016 |
| rx | tt_sample_4 | 977 | 997 |
| rx | tt_vin_mv_1 | 974 | 1972 |
| rx | ss_cold_vin_mv_1 | 909 | 1926 |
| rx | tt_vin_mv_50 | 884 | 3401 |
| rx | tt_vdd_1.62 | 882 | 2003 |
| drift | tt | 870 | 873 |
| rx | tt_phase60_180 | 867 | 3388 |
| trim | tt | 847 | 2226 |
| rx | ff_hot_vin_mv_1 | 806 | 1825 |
| trim | ss_cold | 685 | 2071 |
| trim | ff_hot | 582 | 1969 |
| lock | ss_cold | 396 | 415 |
| sweep | ss_cold | 345 | 347 |
| sweep | tt_sample_2 | 322 | 323 |
| sweep | tt_sample_8 | 316 | 317 |
| sweep | tt_sample_1 | 313 | 314 |
| sweep | tt | 290 | 291 |
| sweep | tt_sample_9 | 285 | 286 |
| sweep | tt_sample_5 | 282 | 283 |
| sweep | ff_hot | 279 | 280 |
| lock | ff_hot | 276 | 287 |
| lock | tt | 270 | 281 |
| sweep | tt_sample_4 | 261 | 262 |
| sweep | tt_sample_3 | 260 | 261 |
| sweep | tt_sample_7 | 243 | 244 |
| sweep | tt_sample_6 | 232 | 233 |
| sweep | tt_sample_10 | 212 | 213 |
| pd_filter | tt | 138 | 140 |
| pd_filter | ss_cold | 137 | 138 |
| pd_filter | ff_hot | 134 | 136 |
| reach | ff_hot_sample_9 | 55 | 56 |
| reach | ff_hot_sample_2 | 49 | 50 |
| reach | ff_hot_sample_5 | 49 | 49 |
| reach | ss_cold_sample_2 | 47 | 49 |
| reach | ff_hot_sample_4 | 46 | 48 |
| reach | ff_hot_sample_8 | 46 | 47 |
| reach | ss_cold_sample_10 | 46 | 47 |
| reach | ff_hot_sample_10 | 45 | 46 |
| reach | ss_cold_sample_7 | 44 | 46 |
| reach | ff_hot_sample_6 | 44 | 44 |
| reach | ss_cold_sample_9 | 43 | 43 |
| reach | ss_cold_sample_8 | 42 | 43 |
| reach | ff_hot_sample_7 | 41 | 42 |
| reach | ss_cold_sample_5 | 40 | 41 |
| reach | ff_hot_sample_3 | 40 | 40 |
| reach | ss_cold_sample_1 | 40 | 41 |
| reach | ff_hot_sample_1 | 39 | 40 |
| reach | ss_cold_sample_3 | 37 | 38 |
| reach | ss_cold_sample_4 | 37 | 38 |
| reach | ss_cold_sample_6 | 37 | 37 |
| comparator | tt_sample_10 | 34 | 35 |
| comparator | tt_sample_5 | 34 | 35 |
| comparator | tt_sample_12 | 33 | 34 |
| comparator | tt_sample_15 | 32 | 33 |
| comparator | tt_sample_9 | 32 | 32 |
| comparator | tt_sample_27 | 30 | 31 |
| comparator | tt_sample_28 | 30 | 31 |
| comparator | tt_sample_4 | 29 | 29 |
| comparator | tt_sample_21 | 28 | 29 |
| comparator | tt_sample_6 | 28 | 28 |
| comparator | tt_sample_2 | 27 | 28 |
| comparator | tt_sample_1 | 27 | 28 |
| comparator | tt_sample_29 | 27 | 28 |
| comparator | tt_sample_3 | 27 | 27 |
| comparator | tt_sample_14 | 27 | 27 |
| comparator | tt_sample_11 | 26 | 27 |
| comparator | tt_sample_30 | 26 | 27 |
| comparator | tt_sample_16 | 26 | 26 |
| comparator | tt_sample_24 | 26 | 26 |
| comparator | tt_sample_13 | 26 | 26 |
| comparator | tt_sample_19 | 25 | 26 |
| comparator | tt_sample_23 | 25 | 26 |
| comparator | tt_sample_20 | 25 | 26 |
| comparator | tt_sample_22 | 24 | 25 |
| comparator | tt_sample_26 | 24 | 25 |
| comparator | tt_sample_7 | 24 | 25 |
| comparator | tt_sample_8 | 24 | 24 |
| comparator | tt_sample_25 | 23 | 24 |
| comparator | tt_sample_18 | 22 | 23 |
| comparator | tt_sample_17 | 22 | 22 |
| comparator_range | tt | 16 | 16 |
| startup | ff_hot | 15 | 64 |
| comparator_range | ss_cold | 15 | 15 |
| comparator_range | ff_hot | 13 | 13 |
| pd_sweep | tt | 12 | 81 |
| pd_sweep | ss_cold | 11 | 70 |
| startup | tt | 11 | 60 |
| pd_sweep | ff_hot | 10 | 70 |
| startup | ss_cold | 9 | 63 |
| bias_loop | ss_cold | 0 | 2 |
| bias_loop | tt | 0 | 2 |
| bias_loop | ff_hot | 0 | 2 |
| channel | tt | 0 | 1 |
| stability | tt | 0 | 4 |
| limiter | tt | 0 | 1 |
| stability | ss_cold | 0 | 3 |
| limiter | ss_cold | 0 | 1 |
| stability | ff_hot | 0 | 3 |
| limiter | ff_hot | 0 | 1 |
| flow | tt | 0 | 189 |
| logic | tt | 0 | 0 |
| reset | tt | 0 | 0 |
| all | 109 runs | 23780 | |

## The rx deck's cost on one machine

From here on, every time was taken on one 8-core machine on 2026-12-21 between 21:10 and 22:00 UTC, with other simulations running on the cores that these runs did not use. Each time is ngspice's own analysis time of one run with one thread.

### Alone and side by side, by phase

The rx deck at tt, from signoff's own run folder of `signoff sim signoff/hunil.toml rx --corner tt --samples 0` at the starting commit (trim units as 31 instances, `xtrtol = 3` throughout), was run in plain ngspice with `stop when time = ...` breakpoints at 0.6, 25.2 and 26.8 us and `rusage` at each stop. It ran once alone on core 0 (core 1 idle) and then twice side by side under `taskset -c 0,1`.

| Phase | Span | Time points | CPU s, alone | CPU s, side by side (two runs) |
|---|---|---|---|---|
| supply ramp and reset | 0 to 0.6 us | 2,202 | 0.9 | 1.4 / 1.0 |
| trim search | 0.6 to 25.2 us | 165,590 | 76.9 | 77.7 / 78.5 |
| preamble, 8 bits | 25.2 to 26.8 us | 13,307 | 5.5 | 6.2 / 6.2 |
| 32 PRBS bits and the last read | 26.8 to 33.4 us | 54,353 | 23.2 | 22.4 / 22.6 |
| whole run | | 235,452 | 106.6 | 107.7 / 108.4 |

The search takes 72 % of the deck's CPU at 134 time points a ring period, against 8,200 time points a microsecond while receiving. Two copies on two cores cost 1.01 to 1.02 times one alone on this machine, so a 2-core CI is bound by its total CPU here and not by contention. The breakpoints moved the bit levels by up to 0.4 mV against the same deck without them (code 13 and 0 errors in both).

### Levers tried on the first 5 us

The same deck cut at 5 us (supply ramp, reset and the first search trials), each variant against the unchanged cut deck, three pairs in turn on core 0. Medians of the whole-process CPU:

| Variant | CPU ratio to the deck | Time points | Kept |
|---|---|---|---|
| `xtrtol = 7` (ngspice's own truncation tolerance) | 0.733 | 21,169 against 29,514 | in the search only, below |
| largest time step 1 ns instead of 0.3 ns | 0.918 | 22,011 | no, a 0.3 ns step keeps the ring's edges to 0.35 ps (`runs/sweep_settle.md`) |
| sample clock held low | 1.000 | 29,122 | no |
| `option bypass=1` | 1.065 | | no |

### Trim units as one instance a bit

Each trim bit's units are now one instance written `w=1 l=8 m=N mult=N` (`ip/hunil_vco.spice`). The rx deck at tt from signoff's run folders of both forms, three pairs in turn on core 0: 96.8 against 110.8 CPU s, a ratio of 0.892 (0.874 to 0.915). Code 13, 0 errors and the power agree. The bit levels differ by up to 1.0 mV (`high_zero_mv` -83.89 against -84.86, `split_mv` 177.31 against 177.61), as solver noise does between two netlists of the same circuit.

The sweep and reach decks of both forms ran at tt and ff_hot, nominal and with the 10 fixed-seed samples of the rows (`signoff sim signoff/hunil.toml sweep reach --corner tt,ff_hot -j 1`). Nominally every code's frequency agrees within 0.0049 MHz at tt and 0.0041 MHz at ff_hot, the searched codes are the same (13 and 15), and the largest steps read 0.7604 against 0.7561 MHz (tt) and 0.7928 against 0.7928 MHz (ff_hot). Under mismatch the samples of the two forms are not the same draws, because the merged form makes 5 draws where the separate units made 31 and every later device takes a different number from the seeded sequence. Their statistics agree (separate units first, merged second; `scripts/trim_forms.py`):

| Corner | Figure | Mean | Sigma | Worst |
|---|---|---|---|---|
| ff_hot, 10 samples | f(16), MHz | 49.918 / 50.078 | 1.081 / 1.098 | 51.131 / 51.666 |
| ff_hot, 10 samples | largest step, MHz | 0.820 / 0.826 | 0.018 / 0.021 | 0.860 / 0.870 |
| ff_hot, 10 samples | f(0), MHz | 37.915 / 38.057 | 0.898 / 0.907 | 38.885 / 39.356 |
| ff_hot, 10 samples | f(31), MHz | 61.555 / 61.735 | 1.256 / 1.298 | 58.993 / 59.599 |
| tt, 10 samples | f(16), MHz | 51.465 / 51.705 | 1.281 / 1.311 | 52.933 / 53.643 |
| tt, 10 samples | largest step, MHz | 0.796 / 0.802 | 0.025 / 0.024 | 0.851 / 0.849 |
| tt, 10 samples | f(0), MHz | 39.664 / 39.878 | 1.092 / 1.116 | 40.884 / 41.514 |
| tt, 10 samples | f(31), MHz | 62.639 / 62.907 | 1.455 / 1.508 | 59.667 / 60.493 |

This saving lasts only while the ring is a schematic: a drawn array extracts as 31 units again.

### The search at a looser truncation tolerance

ngspice reads `xtrtol` again at every `resume`, so the rx and trim decks now run the search at `xtrtol = 7` and stop at `test_off`, when test mode falls, to resume at `xtrtol = 3` for the preamble, the bits and the trim deck's frequency measurement. The reference is the same deck at 3 throughout, the tighter tolerance, which `runs/xtrtol.md` compared with 1. Both ran at the three corners (`signoff sim signoff/hunil.toml rx --corner tt,ss_cold,ff_hot --samples 0 --at vin_mv=5`, which also ran the 1.62 V case at each corner, and `trim` at the three corners), with the trim units merged in both:

| Case | Code | bit_errors | split_mv | low_one_mv | high_zero_mv | power_mw |
|---|---|---|---|---|---|---|
| tt | 13 / 13 | 0 / 0 | 177.31 / 178.17 | 93.42 / 94.11 | -83.89 / -84.06 | 0.67495 / 0.67493 |
| ss_cold | 16 / 16 | 0 / 0 | 200.32 / 201.63 | 101.13 / 101.70 | -99.19 / -99.93 | 0.38089 / 0.38089 |
| ff_hot | 15 / 15 | 0 / 0 | 232.07 / 231.13 | 122.50 / 121.57 | -109.57 / -109.57 | 1.1355 / 1.1355 |
| tt, 1.62 V | 10 / 10 | 0 / 0 | 216.25 / 217.37 | 107.73 / 108.37 | -108.52 / -109.00 | 0.48065 / 0.48065 |
| ff_hot, 1.62 V | 9 / 9 | 0 / 0 | 287.63 / 286.83 | 131.32 / 131.02 | -156.31 / -155.81 | 0.61637 / 0.61637 |

| Trim deck | Code | f_trimmed_mhz |
|---|---|---|
| tt | 13 / 13 | 49.674 / 49.675 |
| ss_cold | 16 / 16 | 50.073 / 50.073 |
| ff_hot | 15 / 15 | 49.520 / 49.522 |

The codes, errors and power agree, the bit levels move by at most 0.93 mV and the split by at most 1.31 mV, less than `runs/xtrtol.md` found between 1 and 3 (2.2 mV), and the trimmed frequencies by at most 0.002 MHz. The rx deck at tt took 73.3 against 95.3 CPU s (two pairs in turn on core 0, ratio 0.770) with 182,270 against 235,917 time points. With the units merged, the rx deck costs 0.69 times the starting commit's. ngspice prints "Too many iterations without convergence" when it stops at the breakpoint. It is the message of the pause, not a failure: the run resumes and every figure above comes from such runs.

## Two-core CI of the starting commit and of this round's end

Both ran as `CI=true taskset -c 0,1 bash .ci/run` in fresh clones on the same 8-core machine on 2026-12-21, while other simulations of this round used cores 2 to 7.

- Starting commit: 75e9401, the starting commit 8049ec4 with the locked limits copied, so the comparator's offset row runs once, in the decision path's configuration. The two configurations still ran side by side, as `.ci/run` then did. Started 21:56 UTC, ended green in 1429 s (23.8 minutes): SIGNOFF PASS for the decision path, SIGNOFF OPEN for the receiver with 36 of 36 spec items met and the injection fault open, as listed.
- End: 5b0b0ed, with the merged trim units, the search at `xtrtol = 7`, the model bench cut down, the three-term bias, the detector fault and the configurations one after the other. Started 22:28 UTC with HOME set to an empty folder, ended green in 1346 s (22.4 minutes): SIGNOFF PASS for both configurations, 36 of 36 spec items met, 3 of 3 faults caught (the detector fault failed `model_40` at the three corners). The decision path took 59 s and the receiver 1277 s.

CPU of each bench, ngspice's analysis time summed over its runs (`scripts/run_times.py`, printed by both runs):

| Bench | Runs | Starting commit, CPU s | End, CPU s | Ratio |
|---|---|---|---|---|
| rx | 12 | 1,294 | 805 | 0.62 |
| sweep | 13 | 354 | 324 | 0.92 |
| model | 3 | 329 | 216 | 0.66 |
| trim | 3 | 203 | 134 | 0.66 |
| reach | 20 | 113 | 103 | 0.91 |
| lock | 3 | 108 | 97 | 0.90 |
| held | 2 | 48 | 94 | 1.96 |
| drift | 1 | 39 | 37 | 0.95 |
| pd_filter, comparator_range, startup, pd_sweep | 12 | 37 | 38 | |
| comparator (decision path) | 30 | 257 | 98 | 0.38 |
| faults (ngspice runs of the planted faults) | | 15 | 216 | |
| all | | 2,801 | 2,157 | 0.77 |

The starting commit's injection fault stopped its model bench within seconds, so its 15 s do not count the model fault's reruns. Counted as a model bench at three corners (329 s), as they would be once that fault fails with a value, its total is 3,115 CPU s, and the end's 2,157 s is 0.69 of that. The aim was half.

The comparator's 30 samples cost 2.6 times as much at the starting commit because both configurations then ran side by side, four ngspice runs on two cores: each sample took 8.6 s there against 3.3 s at the end on the same deck. The held bench's 50 mV case took 72 s at the end against 24 s at the start with the same time points (59,889 against 59,324). Run again alone on one core with `rusage everything`, the two took 22.0 and 24.9 s with 235,910 and 232,530 iterations, so the 72 s was the machine, not the deck.

At the end, the receiver configuration's spec took 1049 s of wall time on two cores and its faults 228 s. With the same CPU on a host three times slower, the 2-core CI would take about 67 minutes.

## Further levers

What is left is mostly the search, which the 12 rx cases and 3 trim cases each simulate for 24.6 us because the specification has every corner and sample use the code its own search finds. Each lever below was measured or estimated on this machine against the end's 2-core figures (2,157 CPU s).

| Lever | Saving | Needs |
|---|---|---|
| Run the 1 mV case of each corner in the same deck as the 5 mV case, after its bits, so that one search serves both levels | about 120 CPU s (3 searches of about 40 s), 6 % | a change of the locked `rx_1mv` row, whose figure would be printed under another name |
| Take `trim_freq` from the rx deck, timing 60 ring cycles between the end of the search and the preamble, and drop the trim deck | about 100 CPU s net (134 s of trim runs, less about 3 s more in each of the 12 rx cases), 5 % | a change of the locked `trim_freq` row's figure |
| The comparator's offset ramp over 80 clock cycles instead of 160 (0.5 mV a cycle) | 38 CPU s, 2 %: 30 samples took 65 against 103 s on three cores; per-sample offsets moved by up to 0.43 mV and the sigma read 2.887 against 2.914 mV | no change of the lock; not kept, because the resolution halves for 2 % |
| The sweep's settle per code at 100 ns instead of 200 ns | about 58 CPU s, 3 % (estimated from the dwell, 14.2 against 17.4 us) | a record at the three corners; a 1 us start in place of 2 us misread codes 0 and 1 in the model bench's short sweep, so the start stays |
| The largest time step at 1 ns instead of 0.3 ns | 8 % of the rx deck's first 5 us (ratio 0.918) | not taken, because 0.5 ns steps already scattered the ring's edges by 8 ps against 0.35 ps (`runs/sweep_settle.md`) |
| `option bypass=1` | none (ratio 1.065 on the first 5 us) | |

Even with the first four, the total would be about 1,840 CPU s, 0.59 of the starting commit's 3,115. Drawing the ring brings its 31 trim units back, about 12 % more on every deck that holds the ring, so that cost belongs in the plan for the drawn ring.

## Eight-core CI of the end

`CI=true bash .ci/run` with HOME set to an empty folder, in a fresh clone of commit 3c456e2 (the circuits, benches and configurations of 5b0b0ed, with the bit error rate record added), on the same machine from 22:56 UTC on 2026-12-21, with nothing else running. It ended green in 440 s (7.3 minutes): SIGNOFF PASS for the decision path (18 s) and for the receiver (412 s, spec 266 s and faults 146 s), 36 of 36 spec items met and 3 of 3 faults caught. Every figure equals the 2-core run's. The ngspice analysis took 1,813 CPU s in the receiver's spec runs, 100 s in the decision path's and 211 s in the faults', 2,124 s in all, against 2,157 s on two cores. Eight runs side by side cost about what they cost alone on this machine (the rx deck at tt 73 CPU s in both).

## CI of the final commit

`CI=true bash .ci/run` in a fresh clone of commit dbc5b43 (the records and documents above, and the datasheet plot test reading the new level record), on the same machine from 23:24 UTC on 2026-12-21, with nothing else running: green in 449 s (7.5 minutes), SIGNOFF PASS for both configurations, 171 unit tests passed, and every figure equal to the runs above. An earlier attempt on commit 45a3d29 stopped at the unit tests, because the datasheet plot test still expected the level record's old first row (code 13).

The same commit under `CI=true taskset -c 0,1 bash .ci/run`, in another fresh clone with an empty HOME, from 23:33 UTC with nothing else running: green in 1306 s (21.8 minutes), SIGNOFF PASS for both configurations (59 s and 1237 s), the same figures, and 2,091 CPU s of ngspice analysis (1,775 in the receiver's spec runs, 95 in the decision path's and 221 in the faults').
