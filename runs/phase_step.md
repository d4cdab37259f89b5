# The 180-degree step on the 60 MHz tone

The `rx_phase_step` row sends the rx pattern with the 60 MHz tone 180 degrees off at every bit boundary, so every tone change carries a 180-degree phase step. Once the latch sampled at the bit centre, 100 ns after each boundary, the row gave 5 bit errors at tt. The 40 MHz bits after a run of 60 MHz bits read +14 to +19 mV at the bit centre.

## Bench

`benches/held.spice` is the level bench with the rx deck's pattern (8 preamble bits and the first 32 bits of PRBS7, from `benches/held_stimulus.spice`, which `make stimulus` writes with a 3 us start) and the rx deck's phase step on the 60 MHz tone (`phase60`, 180 by default). The code is held by bench buffers, so a run takes 5 to 8 minutes instead of the full chain's 25 to 30. Like the rx deck it prints one line per bit with its bit-centre average, and it adds the instantaneous differential at the sampling edge. It has no noise source. Each corner runs at the code that the rx deck's search finds there (13 at tt, 16 at ss_cold, 15 at ff_hot).

Every held-bench row below was made by `signoff sim signoff/hunil.toml held --corner CORNER --samples 0 -j 1 --at code=CODE`, on the extracted decision path. The rows marked "edited netlist" reran a copy of such a run folder with ngspice, with only the filter's devices changed in its `cells.spice`.

## Cause

We timed the edges from the waveforms of the failing runs (ring output, `ref`, `up`, `dn`, `up_f`, `dn_f`) with a scratch script that is not part of the project.

At tt the ring relocks quickly. After the 60 to 40 MHz change it is 18 to 26 degrees ahead of `ref` from the second 40 MHz edge on (40 ns after the boundary), against its settled 18 to 20 degrees. The error comes from the detector's first comparison after the step. The step shortens one `ref` cycle to 9.9 ns, so that `ref` edge has no ring edge to pair with. `up` then stays high for 13.9 ns, until `ref` falls and clears its flop. That one wrong-sign pulse takes `up_f - dn_f` from +76 mV at the boundary to +408 mV at 40 ns. With the 30 ns filter (the waveform decays with about 35 ns) it still reads +14 to +23 mV at 90 ns, against -86 mV for a settled 40 MHz bit.

At ss_cold the 40 to 60 MHz change is the weak one, and there the ring is slow. After the step the ring sits near the unstable point, at 104, 172 to 176 and 180 degrees on three successive 60 MHz edges, and comes within 45 degrees of its locked +22 degrees only 56 ns after the boundary. Meanwhile the detector puts out pulses of 5 to 9 ns on both outputs, with their net sign set by which side the ring leaves from. Two of the five such bits read -10 and -14 mV at the bit centre.

Both cases leave the filter with a large error 40 to 60 ns after the boundary. So the filter's tau decides whether the bit has settled by the bit centre, and 30 ns is too long. The 140 ns sample of the earlier deck allowed about one tau more, which is why the row passed then.

## Filter tau

| Filter | Corner | How | bit_errors | low_one_mv | high_zero_mv | Worst at the edge, 1 / 0 (mV) |
|---|---|---|---|---|---|---|
| 30 kOhm, 22 um MIM (before) | tt | held bench | 5 | 91.3 | +19.3 | 81.6 / +6.6 |
| 30 kOhm, 22 um MIM (before) | ss_cold | held bench | 2 | -13.6 | -102.6 | |
| 30 kOhm, 22 um MIM (before) | ff_hot | held bench | 0 | 105.4 | -30.4 | |
| 20 kOhm, 22 um MIM | tt | edited netlist | 0 | 89.2 | -28.8 | 74.9 / -42.0 |
| 20 kOhm, 22 um MIM | ss_cold | edited netlist | 1 | 10.8 | -98.6 | |
| 15 kOhm, 22 um MIM | tt | edited netlist | 0 | 87.0 | -52.8 | 69.2 / -65.5 |
| 15 kOhm, 22 um MIM | ss_cold | edited netlist | 1 | 29.8 | -98.4 | 33.4 / -112.6 |
| 15 kOhm, 22 um MIM | ff_hot | edited netlist | 0 | 116.1 | -91.9 | 82.9 / -91.4 |
| 11.3 kOhm, 22 um MIM | ss_cold | edited netlist | 0 | 41.8 | -94.6 | 46.6 / -113.0 |
| two sections, 13.5 kOhm and 0.83 pF, then 27 kOhm and 0.41 pF | tt | edited netlist, filter as schematic | 5 | 87.4 | +4.6 | 86.9 / -16.3 |
| two sections, as above | ss_cold | edited netlist, filter as schematic | 1 | -21.4 | -99.4 | -10.8 / -109.1 |
| 30 kOhm, 14 um MIM | tt | edited netlist | 0 | 90.7 | -63.2 | 71.0 / -75.8 |
| 30 kOhm, 14 um MIM | ss_cold | edited netlist | 0 | 39.2 | -99.8 | 41.0 / -115.3 |
| 30 kOhm, 14 um MIM | ff_hot | edited netlist | 0 | 124.1 | -96.9 | 86.7 / -95.2 |

At 15 kOhm the ss_cold bit that failed read +29.8 mV on average and +33.4 mV at the edge, and the latch still decided 0. The differential there crossed zero only about 8 ns before the edge (-6 mV at 90 ns), and the preamp at ss_cold lags it. The two-section filter did worse than one section, because its slow pole (near 22 ns by hand) sets how fast a single wrong pulse decays.

We kept the 30 kOhm resistor and cut the MIM capacitors from 22 um to 14 um square (about 0.41 pF), which gives tau near 12.5 ns. Keeping the resistor keeps the ratio of the detector's output resistance to the filter resistance, on which `pd_gain` depends.

## Result, drawn filter with 14 um MIM

The filter's layout was rebuilt with `make layout` and these rows are on the extracted decision path.

| Corner | Code | bit_errors | low_one_mv | high_zero_mv | Worst at the edge, 1 / 0 (mV) | power_mw |
|---|---|---|---|---|---|---|
| tt | 13 | 0 | 90.1 | -66.0 | 69.1 / -77.8 | 0.671 |
| ss_cold | 16 | 0 | 38.8 | -103.4 | 45.7 / -120.4 | 0.376 |
| ff_hot | 15 | 0 | 121.5 | -97.5 | 80.6 / -95.2 | 1.130 |

## The row on the full chain

`signoff sim signoff/hunil.toml rx --corner tt --samples 0 --at phase60=180 -j 1` (the rx deck with the trim search and the noise source, extracted decision path) searched code 13 and read every bit. The same command also queued the case at 1 mV, which was stopped unfinished, so the figures here are read from the 5 mV case's own log: `bit_errors` 0 of 32, `low_one_mv` 87.4, `high_zero_mv` -66.8, `split_mv` 154.2, `power_mw` 0.671. ngspice reported a total analysis time of 1333.8 s. The 40 MHz bits right after a 60 MHz bit read -66.8 to -69.6 mV, and every other 40 MHz bit -81 to -88 mV.

The same command at ss_cold (`--corner ss_cold`, its 1 mV case stopped likewise) searched code 16 and read every bit: `bit_errors` 0 of 32, `low_one_mv` 70.4, `high_zero_mv` -101.5, `split_mv` 171.9, 0.377 mW, 1050.5 s of analysis. The held bench's 38.8 mV at ss_cold stays the lowest 60 MHz level we measured after a step.

## Other rows after the change

All on the extracted decision path, one corner at a time.

| Bench or row | Corner | Command | Result |
|---|---|---|---|
| `pd_gain` | tt | `signoff sim signoff/hunil.toml pd_filter --corner tt --samples 0 -j 1` | 3.51 % |
| `pd_gain` | ss_cold | same, `--corner ss_cold` | 4.58 % (4.92 % before the change, same command) |
| `pd_gain` | ff_hot | same, `--corner ff_hot` | 2.84 % |
| `pd_sign` | tt | `signoff sim signoff/hunil.toml pd_sweep --corner tt --samples 0 -j 1` | 0 sign errors, least output 289.5 mV |
| `pd_sign` | ss_cold | same, `--corner ss_cold` | 0 sign errors, least output 256.2 mV |
| `pd_sign` | ff_hot | same, `--corner ff_hot` | 0 sign errors, least output 319.5 mV |
| rx at 5 mV, `pd_split` | ss_cold | `signoff sim signoff/hunil.toml rx --corner ss_cold --samples 0 -j 1`, 5 mV case (the 1 mV case queued next was stopped) | code 16, 0 errors of 32, `split_mv` 193.1 (134.1 in the last CI run), `low_one_mv` 97.0, `high_zero_mv` -96.1, 0.376 mW, 1163.5 s |
| rx at 5 mV | tt | run folder of `signoff sim signoff/hunil.toml rx --corner tt --samples 0 --at vin_mv=5 -j 1`, rerun with ngspice | code 13, 0 errors of 32, `split_mv` 170.4, `low_one_mv` 88.8, `high_zero_mv` -81.6, 0.668 mW, 1253.9 s |
| rx at 5 mV | ff_hot | run folder of `signoff sim signoff/hunil.toml rx --corner ff_hot --samples 0 --at vin_mv=5 -j 1`, rerun with ngspice | code 15, 0 errors of 32, `split_mv` 221.8, `low_one_mv` 118.2, `high_zero_mv` -103.6, 1.122 mW, 1317.7 s |
| `rx_overload` | tt | `signoff sim signoff/hunil.toml rx --corner tt --samples 0 --at vin_mv=50 -j 1`, 50 mV case (the 1.62 V case queued next was stopped) | code 13, 0 errors of 32, `split_mv` 119.5, `low_one_mv` 64.2, `high_zero_mv` -55.2, 0.582 mW, 1247.2 s |
| `lock_range` | ss_cold | `signoff sim signoff/hunil.toml lock --corner ss_cold --samples 0 -j 1` | 18.05 MHz |
| `lock_range` | tt | same, `--corner tt` | 22.73 MHz |
| `lock_range` | ff_hot | same, `--corner ff_hot` | 20.63 MHz |
| `comparator_offset` (its bench drives the comparator through the filter) | tt | `signoff sim signoff/decision_path.toml comparator --corner tt --samples 30 -j 1` | sigma 2.77 mV of 30 samples, -5.78 to +3.73 mV |
| DRC, LVS, extraction, planted layout fault | | `signoff run signoff/decision_path.toml --only lock,lvs,pex,drc,faults` | all passed, filter 2162 um2 |

The whole `signoff run signoff/decision_path.toml` was started once and stopped after DRC, LVS and extraction had passed, because its offset row runs eight ngspice processes at a time. Its checks were then run in two parts, as listed above. The lock bench does not contain the filter, so its figures cannot move with this change. They match the last CI run's 18.05 and 22.73 MHz.
