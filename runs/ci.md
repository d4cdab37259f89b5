# CI run

`.ci/run` in a fresh clone of main at commit "README: the test set-up, the shorter search, the crossings target", with HOME set to an empty folder, CI=true, and a copy of the shared folder beside the clone, on this 8-core machine, on 2026-12-21 from 01:49 UTC.

| Step | Result |
|---|---|
| build | trim logic compiled by Icarus, decision path GDS by Magic (`make layout`) |
| unit tests (`make test`) | 45 passed, pytest installed into `build/venv` |
| `signoff run signoff/decision_path.toml` | SIGNOFF PASS: DRC, LVS, extraction, `comparator_offset` 2.77 mV sigma over 30 samples on the extracted comparator, and the planted layout fault caught by LVS |
| `signoff run signoff/hunil.toml` | SIGNOFF FAIL: spec 32 of 36 items passed. `rx_phase_step` (5 bit errors at tt) and `comparator_range` (1 wrong decision at ss_cold) were missed, and `model_40` and `model_60` are open. The planted start-up fault was caught. |
| exit | 1 |
| wall time | 5928 s (98.8 minutes) |

The two misses are now in `signoff/pending`, so the same commit gives SIGNOFF OPEN. That was not run again: a whole run takes longer than was left of the session.

The two configurations ran side by side. The decision path finished in about 10 minutes. In the receiver configuration, signoff starts the runs in the order of the rows, and the locked rows come before the project's own. The eight first runs were the rx cases at the three corners and the five mismatch samples, each about 2,050 CPU s with eight side by side. The project's overload and phase-step cases started only after every locked row had been dispatched, about 73 minutes in, and ran nearly alone for the last 25 minutes. From 02:50:42 UTC until the end, other simulations of the same session ran beside it at nice 19, and they may have lengthened the run by a few percent.

## CPU time of each bench run

Printed by `scripts/run_times.py` at the end of the run: the analysis time that ngspice reports in each run's logs. Wall times of runs that waited in the queue count from when signoff wrote their folder. The reach, limiter, stability, bias_loop and channel decks print no or almost no analysis time (reach had no `rusage` line in that run, added since, and the others' AC analyses are not counted), so their rows read 0 to 1 s. The logic, reset and flow rows are commands that run no ngspice.

| Bench | Case | CPU s | Wall s |
|---|---|---|---|
| rx | tt_sample_2 | 2121 | 2143 |
| rx | ff_hot | 2109 | 2132 |
| rx | tt_sample_3 | 2088 | 2110 |
| rx | tt_sample_1 | 2084 | 2107 |
| rx | tt_sample_5 | 2056 | 2078 |
| rx | tt | 2046 | 2068 |
| rx | tt_sample_4 | 2043 | 2066 |
| rx | ss_cold | 1884 | 1907 |
| rx | ff_hot_vin_mv_1 | 1548 | 3618 |
| rx | tt_vin_mv_1 | 1503 | 3412 |
| rx | tt_vin_mv_50 | 1452 | 5848 |
| rx | tt_vdd_1.62 | 1447 | 3527 |
| rx | tt_phase60_180 | 1415 | 5820 |
| rx | ss_cold_vin_mv_1 | 1372 | 3440 |
| drift | tt | 1304 | 1308 |
| trim | tt | 1116 | 3494 |
| trim | ss_cold | 992 | 3371 |
| trim | ff_hot | 859 | 3244 |
| sweep | tt_sample_8 | 637 | 638 |
| sweep | tt_sample_1 | 579 | 580 |
| sweep | tt | 566 | 568 |
| sweep | tt_sample_2 | 541 | 543 |
| sweep | tt_sample_6 | 518 | 519 |
| sweep | tt_sample_4 | 511 | 512 |
| sweep | tt_sample_5 | 506 | 507 |
| lock | ss_cold | 502 | 525 |
| sweep | tt_sample_7 | 500 | 502 |
| sweep | ss_cold | 499 | 501 |
| sweep | tt_sample_10 | 491 | 493 |
| sweep | tt_sample_9 | 484 | 485 |
| sweep | tt_sample_3 | 467 | 469 |
| sweep | ff_hot | 423 | 425 |
| lock | tt | 396 | 413 |
| lock | ff_hot | 382 | 398 |
| pd_filter | tt | 195 | 198 |
| pd_filter | ss_cold | 183 | 186 |
| pd_filter | ff_hot | 180 | 183 |
| comparator | tt_sample_17 | 40 | 41 |
| comparator | tt_sample_25 | 39 | 40 |
| comparator | tt_sample_16 | 39 | 39 |
| comparator | tt_sample_22 | 38 | 39 |
| comparator | tt_sample_18 | 38 | 40 |
| comparator | tt_sample_19 | 38 | 39 |
| comparator | tt_sample_21 | 38 | 39 |
| comparator | tt_sample_23 | 38 | 39 |
| comparator | tt_sample_10 | 38 | 38 |
| comparator | tt_sample_15 | 37 | 39 |
| comparator | tt_sample_14 | 37 | 38 |
| comparator | tt_sample_12 | 37 | 38 |
| comparator | tt_sample_24 | 36 | 37 |
| comparator | tt_sample_30 | 36 | 37 |
| comparator | tt_sample_20 | 36 | 36 |
| comparator | tt_sample_7 | 36 | 37 |
| comparator | tt_sample_11 | 35 | 37 |
| comparator | tt_sample_26 | 35 | 36 |
| comparator | tt_sample_28 | 34 | 35 |
| comparator | tt_sample_27 | 34 | 35 |
| comparator | tt_sample_29 | 34 | 35 |
| comparator | tt_sample_13 | 32 | 32 |
| comparator | tt_sample_8 | 31 | 32 |
| comparator | tt_sample_6 | 30 | 31 |
| comparator | tt_sample_9 | 29 | 30 |
| comparator | tt_sample_5 | 27 | 28 |
| comparator | tt_sample_4 | 26 | 27 |
| comparator | tt_sample_3 | 26 | 26 |
| comparator | tt_sample_1 | 23 | 24 |
| comparator | tt_sample_2 | 21 | 22 |
| startup | ff_hot | 20 | 101 |
| startup | tt | 18 | 102 |
| pd_sweep | tt | 18 | 98 |
| comparator_range | tt | 17 | 18 |
| comparator_range | ss_cold | 17 | 18 |
| pd_sweep | ff_hot | 15 | 104 |
| pd_sweep | ss_cold | 15 | 98 |
| startup | ss_cold | 14 | 73 |
| comparator_range | ff_hot | 12 | 13 |
| limiter | ss_cold | 1 | 2 |
| bias_loop | ss_cold | 0 | 1 |
| stability | tt | 0 | 6 |
| bias_loop | tt | 0 | 1 |
| bias_loop | ff_hot | 0 | 1 |
| limiter | ff_hot | 0 | 2 |
| channel | tt | 0 | 1 |
| limiter | tt | 0 | 2 |
| stability | ss_cold | 0 | 6 |
| stability | ff_hot | 0 | 6 |
| flow | tt | 0 | 266 |
| logic | tt | 0 | 0 |
| reach | ff_hot_sample_1 | 0 | 79 |
| reach | ff_hot_sample_10 | 0 | 62 |
| reach | ff_hot_sample_2 | 0 | 79 |
| reach | ff_hot_sample_3 | 0 | 74 |
| reach | ff_hot_sample_4 | 0 | 74 |
| reach | ff_hot_sample_5 | 0 | 83 |
| reach | ff_hot_sample_6 | 0 | 64 |
| reach | ff_hot_sample_7 | 0 | 79 |
| reach | ff_hot_sample_8 | 0 | 79 |
| reach | ff_hot_sample_9 | 0 | 82 |
| reach | ss_cold_sample_1 | 0 | 81 |
| reach | ss_cold_sample_10 | 0 | 73 |
| reach | ss_cold_sample_2 | 0 | 75 |
| reach | ss_cold_sample_3 | 0 | 68 |
| reach | ss_cold_sample_4 | 0 | 70 |
| reach | ss_cold_sample_5 | 0 | 73 |
| reach | ss_cold_sample_6 | 0 | 69 |
| reach | ss_cold_sample_7 | 0 | 72 |
| reach | ss_cold_sample_8 | 0 | 70 |
| reach | ss_cold_sample_9 | 0 | 77 |
| reset | tt | 0 | 0 |
| all | 109 runs | 39171 | |
