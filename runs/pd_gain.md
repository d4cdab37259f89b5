# Detector gain with balanced output buffers

`pd_gain` read 5.96 % at ss, -20 C, 1.62 V with passives low (`runs/crossings.md`). The buffers after the two flops were a 2 um PFET and a 1 um NFET, whose on-resistances differ by more than 1 kOhm at that corner. They are now an 8 um PFET and a 2 um NFET (`ip/hunil_phase_detector.spice`, `layout/decision_path.tcl`). Every run below was on 2026-12-21 in this worktree, one ngspice thread each and at most two at a time. The phase detector, filter and comparator are the extracted layouts in every `signoff sim` run. signoff says "on the schematic" there only because the bias is not drawn.

## Before the change

| Command | Corner | Figure |
|---|---|---|
| `signoff sim benches/crossings.toml pd_filter --corner ss_passives_low --samples 0 -j 1` | ss_passives_low | gain_error_pct = 5.932, missed |

The same run folder's deck, rerun in plain ngspice (`ngspice -b run.sp` in a copy, with the settled value of each case printed), gave these values against 0.1879 V. The plain rerun reads 6.07 % where signoff read 5.93 %. Only the differences between the rows are used.

| Netlist in the copy | Lead cases | Lag cases | gain_error_pct |
|---|---|---|---|
| extracted, buffers 2 um PFET and 1 um NFET (as drawn) | +0.1837 V | -0.1765 V | 6.07 |
| extracted, buffers 8 um and 4 um | +0.1897 V | -0.1821 V | 3.10 |
| extracted, buffers 8 um and 2 um | +0.1912 V | -0.1847 V | 1.76 |
| schematic detector, buffers 8 um and 2 um | +0.1881 V | -0.1873 V | 0.35 |

Each of the four lead cases and each of the four lag cases agreed to within 5 uV.

## Buffer on-resistance

This was measured at an operating point with 10 uA through one device and its gate fully on (`build/exp/ron/*.sp`, plain ngspice, not committed).

| Transistors, temperature, supply | PFET 2 um | NFET 1 um | PFET 8 um | NFET 2 um |
|---|---|---|---|---|
| ss, -20 C, 1.62 V | 2.25 kOhm | 0.91 kOhm | 0.51 kOhm | 0.42 kOhm |
| tt, 27 C, 1.8 V | 1.74 kOhm | 0.82 kOhm | 0.41 kOhm | 0.39 kOhm |
| ff, 85 C, 1.98 V | 1.47 kOhm | 0.78 kOhm | 0.35 kOhm | 0.38 kOhm |
| ss, 85 C, 1.62 V | 2.22 kOhm | 1.26 kOhm | 0.51 kOhm | 0.58 kOhm |

## After the change

| Command | Corner | Figure | Limit |
|---|---|---|---|
| `signoff sim signoff/hunil.toml pd_filter --corner tt --samples 0 -j 1` | tt | gain_error_pct = 1.428 | 5 |
| `signoff sim signoff/hunil.toml pd_filter --corner ss_cold --samples 0 -j 1` | ss_cold | gain_error_pct = 2.319 | 5 |
| `signoff sim signoff/hunil.toml pd_filter --corner ff_hot --samples 0 -j 1` | ff_hot | gain_error_pct = 0.959 | 5 |
| `signoff sim benches/crossings.toml pd_filter --corner ss_passives_low --samples 0 -j 1` | ss_passives_low | gain_error_pct = 2.053 | 5 |
| `signoff sim benches/crossings.toml pd_filter --corner ss_cold_1v98 --samples 0 -j 1` | ss_cold_1v98 | gain_error_pct = 1.808 | 5 |
| `signoff sim benches/crossings.toml pd_filter --corner ff_hot_1v62 --samples 0 -j 1` | ff_hot_1v62 | gain_error_pct = 1.615 | 5 |
| `signoff sim benches/crossings.toml pd_filter --corner ff_passives_high --samples 0 -j 1` | ff_passives_high | gain_error_pct = 0.982 | 5 |
| `signoff sim signoff/hunil.toml pd_sweep --corner tt --samples 0 -j 1` | tt | sign_errors = 0, least_output_mv = 294.43 | 0 |
| `signoff sim signoff/hunil.toml pd_sweep --corner ss_cold --samples 0 -j 1` | ss_cold | sign_errors = 0, least_output_mv = 263.17 | 0 |
| `signoff sim signoff/hunil.toml pd_sweep --corner ff_hot --samples 0 -j 1` | ff_hot | sign_errors = 0, least_output_mv = 325.04 | 0 |

The first `pd_sweep` run at ff_hot started while the ss_cold one was still running, and signoff refused it ("another run is using build/signoff/hunil.sim.pd_sweep"). It was run again on its own, which gave the row above.

`pd_gain` is under 4 % at every corner above, and 2.32 % at ss_cold is the worst. The drawn detector's lead and lag cases differ by about 1.7 % at ss with passives low, against 0.35 % for its schematic. Its packed channel couples 2.7 fF from `dn` to `dn_b` against 0.4 fF on the up side, which fits a dn path about 50 ps slower.

## Layout

`make layout`, then `signoff run signoff/decision_path.toml -j 2` gave `SIGNOFF PASS decision_path`. DRC, LVS, pex and the lock check passed for the three cells, `comparator_offset` held (sigma 2.77 mV over 30 samples at tt, limit 4 mV), and the planted fault `tests/faults/layout_filter_missing_via.patch` applied unchanged and was caught by LVS. The phase detector is now 36.9 um x 18.6 um (684.67 um2, was 464 um2).
