# Comparator input range at ss_cold

The range bench (`benches/comparator_range.spice`) holds each level for one bit on `inp` and then one bit on `inn`, with the other input at 0 V, both through the filter. The levels are 30 mV and 0.1 to 0.8 V in steps of 0.1 V, and the latch is clocked 140 ns after each level change. `range_errors` counts the decisions, read just before the next sampling edge, that differ from the input's sign. Every run below used the Magic-extracted comparator and filter with capacitance, unless the row says schematic. The bias is always its schematic, which is why `signoff sim` prints "on the schematic" for every row.

## The miss

At commit ccae906 the first level came 200 ns after a 20 ns supply ramp, and the first sampling edge at 340 ns.

| Command | Corner | Result |
|---|---|---|
| `signoff sim signoff/hunil.toml comparator_range --corner ss_cold` | ss_cold | range_errors = 1 |
| `signoff sim signoff/hunil.toml comparator_range --corner tt` | tt | range_errors = 0 |
| `signoff sim signoff/hunil.toml comparator_range --corner ff_hot` | ff_hot | range_errors = 0 |

To find the wrong decision we ran the ss_cold `run.sp` from the sim's run folder directly in ngspice, with an `echo` per decision and the comparator's inner nodes saved. A second copy had the extracted comparator replaced by `ip/hunil_comparator.spice`, the rest unchanged. Only decision 0 was wrong on the extracted netlist: 30 mV on `inp`, expected 1, read 0. The schematic read it right. Every other decision agreed on both netlists, with the preamp outputs within 1.5 mV of each other.

The state just before the first sampling edge (339.95 ns, ss_cold) shows why:

| Netlist | inp - inn | pre_p - pre_n | tail | pbias (settled value 0.227 V) |
|---|---|---|---|---|
| schematic | 29.1 mV | 1.1 mV | 0.932 V | 1.244 V |
| extracted | 29.1 mV | -98.2 mV | 0.951 V | 1.243 V |

The bias had not started yet. With `pbias` at 1.24 V the preamp's tail carries almost no current, so a 29 mV input moved its outputs by 1.1 mV on the schematic. On the extracted netlist the preamp still held a -98 mV imbalance that the 20 ns supply ramp had coupled in through the unequal wiring capacitances. It was there at 100 ns already (-102 mV) and decayed by only a few millivolts by 340 ns. So the first decision was made on whatever charge the preamp happened to hold, and the schematic passed it by chance. We removed groups of the comparator's coupling capacitors from the extracted netlist and reran the same deck:

| Capacitors removed | pre_p - pre_n at 340 ns | range_errors |
|---|---|---|
| none | -98.2 mV | 1 |
| `clk` to `pre_p`, `pre_n` | -82.7 mV | 1 |
| `clk` to `node_a`, `node_b` | -98.2 mV | 0 |
| preamp outputs to `set_n`, `reset_n` | -54.7 mV | 0 |
| latch nodes to `set_n`, `reset_n`, `q`, `qb` | -98.2 mV | 1 |
| inputs to preamp outputs | -81.4 mV | 0 |
| preamp outputs to `tail` | -79.3 mV | 1 |
| all of the above | +4.6 mV | 0 |

No single group holds the imbalance, and the outcome flips with capacitors that hardly change it, which is what a decision made without a working preamp looks like.

The bias settles as follows in this bench (the first time after which `pbias` stays within 20 mV of its final value, from the same direct runs):

| Corner | pbias final | pbias at 340 ns | Within 20 mV from |
|---|---|---|---|
| ss_cold | 0.227 V | 1.258 V | 591 ns |
| tt | 0.427 V | 0.541 V | 421 ns |
| ff_hot | 0.636 V | 0.648 V | 334 ns |

In the receiver the comparator's first counted decision comes after the trim search (24.3 us in the rx deck), and the bias's own start-up row reads its currents 3.5 us after the supply starts. Deciding 340 ns after the supply ramp is something the receiver never asks of the comparator, so the bench was wrong, not the comparator.

## The fix

The bench now waits 2 us (`settle`) before its first level, three times the slowest settling we measured. The levels, their order, the sampling delay and the limit are unchanged.

| Command | Corner | Result |
|---|---|---|
| `signoff sim signoff/hunil.toml comparator_range --corner ss_cold` | ss_cold | range_errors = 0 |
| `signoff sim signoff/hunil.toml comparator_range --corner tt` | tt | range_errors = 0 |
| `signoff sim signoff/hunil.toml comparator_range --corner ff_hot` | ff_hot | range_errors = 0 |
| `signoff sim signoff/hunil.toml comparator_range --corner ss_cold --schematic` | ss_cold | range_errors = 0 |

Each run took 22 to 27 s. In the direct runs of the new deck at ss_cold the 30 mV levels give 713 and -708 mV between the preamp outputs, extracted, against 714 and -708 mV on the schematic, and from 0.2 V up the preamp sits at its 0.92 to 0.94 V limit on both netlists.

## Comparator offset

The comparator did not change, so neither did its offset.

| Command | Corner | Result |
|---|---|---|
| `signoff sim signoff/hunil.toml comparator --corner tt --samples 30 -j 2` | tt | sigma 2.77 mV (mean -1.87 mV, -5.78 to 3.72 mV) |
| `signoff sim signoff/hunil.toml comparator --corner tt --samples 0 -j 2` | tt | -1.53 mV |
| same, `--schematic` | tt | 0.23 mV |
| `signoff sim signoff/hunil.toml comparator --corner ss_cold --samples 0 -j 2` | ss_cold | -1.15 mV |
| same, `--schematic` | ss_cold | 0.14 mV |
| `signoff sim signoff/hunil.toml comparator --corner ff_hot --samples 0 -j 2` | ff_hot | -1.67 mV |
| same, `--schematic` | ff_hot | 0.31 mV |

The drawn comparator has about -1.7 mV of systematic offset that the schematic lacks. The same capacitor removals on the tt offset deck trace it to the clock wiring: `clk` couples 3.34 fF into `pre_p` and 0.23 fF into `pre_n`, and removing those two gives +1.20 mV, while `clk` to `node_a` (3.47 fF) against `node_b` (0.14 fF) pulls the other way (-3.03 mV without them). Removing every group gives +0.19 mV, close to the schematic. The offset row takes the sigma about the mean, so this does not count against it, but it does take 1.7 mV from the margin of the rx rows' 20 mV bit levels. The layout was not changed for it. The extracted latch also resolves more slowly. In the direct ss_cold runs of the old deck, for the levels from 0.1 V up, `set_n` or `reset_n` fell through half the supply 0.94 to 1.20 ns after the clock source's edge, against 0.52 to 0.54 ns on the schematic, well inside the 200 ns bit.

## Not run

`pd_filter` at ss_cold and `signoff run signoff/decision_path.toml` were not rerun, because neither the comparator's netlist nor the layout changed.

## Clock routed clear of the preamp and latch

The comparator's `clk` track was packed into the main channel with the other nets, between `node_a` below and `pre_p` above, over about 35 um. It now runs on a track of its own beyond all the others, and its place in the packing is left empty (`outer` in `channel`, `layout/decision_path.tcl`). The devices, the preamp's ABBA/BAAB array with its dummies and `ip/hunil_comparator.spice` are unchanged. The cell grew by one track pitch in height.

Couplings from `clk`, read from `build/extracted/hunil_comparator.spice` after `make layout` and `signoff extract signoff/decision_path.toml hunil_comparator`:

| Coupling | Before (0c9afe9) | After (748b298) |
|---|---|---|
| `clk` to `pre_p` | 3.34 fF | 0.080 fF |
| `clk` to `pre_n` | 0.23 fF | 0.086 fF |
| `clk` to `node_a` | 3.47 fF | 0.163 fF |
| `clk` to `node_b` | 0.14 fF | 0.279 fF |

Systematic offset, extracted comparator and filter, at 748b298:

| Command | Corner | Extracted | Before (from the table above) |
|---|---|---|---|
| `signoff sim signoff/hunil.toml comparator --corner tt --samples 0 -j 2` | tt | +0.45 mV | -1.53 mV |
| `signoff sim signoff/hunil.toml comparator --corner ss_cold --samples 0 -j 2` | ss_cold | +0.60 mV | -1.15 mV |
| `signoff sim signoff/hunil.toml comparator --corner ff_hot --samples 0 -j 2` | ff_hot | +0.29 mV | -1.67 mV |

The same commands with `--schematic` read +0.23, +0.14 and +0.31 mV. The bench's ramp moves 0.25 mV per clock, so the drawn and schematic figures now agree within one or two steps. On a copy of the tt run folder, run directly in ngspice, removing the four `clk` capacitors above from the extracted comparator moved the offset from +0.449 to +0.448 mV, and removing all 113 of its wiring capacitors gave +0.20 mV.

The first attempt (00350b9) repacked the channel without the clock. That moved `set_n` into the clock's old place between `node_a` and `pre_p`, which left `set_n` with 14.9 fF in all against 18.0 fF on `reset_n` and 4.1 fF from `node_a` to `set_n` against 0.65 fF from `node_b` to `reset_n`. It read -0.80 mV at tt. With the capacitors between `pre_p`, `pre_n` and `set_n`, `reset_n` removed it read -2.30 mV, so the clock's asymmetry had been traded for the latch's. Keeping the clock's place empty leaves every other track where it was.

| Command | Corner | Result |
|---|---|---|
| `signoff run -j 2 signoff/decision_path.toml` | tt | SIGNOFF PASS: DRC and LVS clean on the three cells, `comparator_offset` sigma 2.77 mV over 30 samples (mean +0.03 mV, -4.05 to +5.70 mV; it was mean -1.87 mV), planted layout fault caught by LVS |
| same run, `hunil_comparator.area_um2` | | 1775.6 um2 (73.3 um x 24.2 um), against 1716.9 um2 (73.3 um x 23.4 um) before |
| `signoff sim signoff/hunil.toml comparator_range --corner ss_cold -j 2` | ss_cold | range_errors = 0 |
| `signoff sim signoff/hunil.toml comparator_range --corner tt -j 2` | tt | range_errors = 0 |
| `signoff sim signoff/hunil.toml comparator_range --corner ff_hot -j 2` | ff_hot | range_errors = 0 |
| `signoff sim signoff/hunil.toml comparator --corner tt --samples 30 -j 2` | tt | sigma 2.77 mV (mean +0.03 mV, -4.05 to +5.70 mV) |
| `signoff sim signoff/hunil.toml pd_filter --corner tt -j 2` | tt | gain_error_pct = 3.61 |
| `signoff sim signoff/hunil.toml pd_filter --corner ss_cold -j 2` | ss_cold | gain_error_pct = 4.93 |
| `signoff sim signoff/hunil.toml pd_filter --corner ff_hot -j 2` | ff_hot | gain_error_pct = 2.87 |

The `pd_filter` bench loads the filter with the comparator, and its figures stay where the CI run had them (3.6, 4.9 and 2.9 %). The rx, startup and drift benches also hold the drawn comparator and were not rerun. Neither was the whole `signoff/hunil.toml`.
