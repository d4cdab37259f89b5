# Hunil

Hunil is a capacitive human-body-communication receiver, built as a hard macro on SKY130 at 1.8 V. It turns a 40/60 MHz BFSK signal at 5 Mb/s into data bits. The received tone is amplified by a five-stage limiter, each stage behind its own high-pass section against a 13.56 MHz blocker (`doc/limiter_budget.rst`), and injected into a current-starved three-stage ring oscillator that free-runs at 50 MHz. Under injection the ring locks to the tone, and its phase against the tone changes sign with the tone's frequency. A tri-state phase detector and an RC filter turn that phase into a differential voltage, and a clocked comparator decides the bit at the bit centre (60 MHz reads as 1). SystemVerilog logic trims the ring's free-running frequency to 50 MHz at production by counting its cycles against a 10 MHz reference.

```
            +-----------+ lim  +---------------------+ vco   +----------------+ up  +--------+ up_f +------------+
 rx_in ---->| limiter   |--+-->| vco (inj, trim[4:0])|--+--->| phase_detector |---->| filter |----->| comparator |--> rx_data
 (channel)  | 5 inv + HP|  |   +---------------------+  |  +->|  (TSPC, AND)   |---->|  2 x RC|----->|  (latch)   |
            +-----------+  |          ^ nbias           |  |  +----------------+ dn  +--------+ dn_f +------------+
                           |   +------+-----+           |  |                                             ^ sample_clk
                           |   |    bias    |--pbias----|--|---------------------------------------------+ (tail)
                           |   +------------+           |  |
                           |   +-------------+  ref     |  |   +-----------------+
                           +-->| regenerator |----------|--+   | trim logic (SV) |<-- ref_clk, test_mode, rst_n,
                               +-------------+          +----->| count, SAR      |    code_in[4:0], code_load
                                                               +-----------------+--> trim[4:0], trim_done, count[8:0]
```

## Results

Every figure comes from the CI runs recorded in `runs/ci.md` (`.ci/run` in fresh clones on 2026-12-21, on 2 cores at commit 5b0b0ed and on 8 cores at commit 3c456e2, which holds the same circuits and benches and gave the same figure on every row), whose full tables are in `runs/signoff_table.md`, unless the row says otherwise. The phase detector, filter and comparator are drawn (`doc/layout.rst`), and every bench that holds one of them simulates its extracted layout with capacitance. The other cells are simulated from their SPICE netlists. The last column says which applies. Only the model rows and the records named below come from the chip-level model.

| Row | Limit | tt | ss_cold | ff_hot | Status | Netlists |
|---|---|---|---|---|---|---|
| `rx_tt`, `rx`: bit errors in 32 PRBS bits at 5 mV | 0 | 0 | 0 | 0 | met | decision path extracted |
| `rx_input`: larger tone at `rx_in` | at most 5 mV | 4.93 mV | 4.94 mV | 4.93 mV | met | decision path extracted |
| `rx_mismatch`: bit errors, 5 samples | 0 | 0 in every sample | | | met | decision path extracted |
| `rx_low_one`: lowest 60 MHz bit-centre level | at least 20 mV | 88.4 mV | 101.0 mV | 127.3 mV | met (own row) | decision path extracted |
| `rx_high_zero`: highest 40 MHz bit-centre level | at most -20 mV | -86.1 mV | -98.4 mV | -106.4 mV | met (own row) | decision path extracted |
| `rx_overload`: bit errors at 50 mV, held bench at the stored tt code | 0 | 0 | | | met (own row) | decision path extracted |
| `rx_phase_step`: bit errors, 60 MHz tone 180 degrees late, held bench | 0 | 0 | | | met (own row) | decision path extracted |
| `rx_held_code`: searched code at tt that the held bench stores | 14 | 14 | | | met (own row) | decision path extracted |
| searched trim code in the rx deck | | 14 | 23 | 11 | | |
| `power`: supply power while receiving | at most 2.0 mW | 0.679 mW | 0.373 mW | 1.154 mW | met at tt | decision path extracted |
| `pd_split`: 60 MHz less 40 MHz bit-centre average | at least 60 mV | 174.6 mV | 199.4 mV | 233.7 mV | met at ss_cold | decision path extracted |
| `comparator_offset`: sigma of 30 samples | at most 4 mV | 2.91 mV | | | met, in the decision path's configuration | comparator extracted |
| `comparator_range`: wrong decisions, 0 to 0.8 V | 0 | 0 | 0 | 0 | met (own row) | decision path extracted |
| `pd_gain`: detector and filter against VDD x 2.9/25 | at most 5 % | 1.34 % | 3.32 % | 0.97 % | met (own row) | decision path extracted |
| `pd_sign`: wrong signs, -150 to +150 degrees | 0 | 0 | 0 | 0 | met (own row) | decision path extracted |
| `trim_freq`: after the search | 48.5 to 51.5 MHz | 50.02 MHz (code 14) | 50.06 MHz (code 23) | 49.33 MHz (code 11) | met | decision path extracted, as load |
| `trim_monotonic`: falling steps | 0 | 0 | 0 | 0 | met, and in 10 mismatch samples | decision path extracted, as load |
| `trim_step`: largest step | at most 1.0 MHz | 0.75 MHz | 0.77 MHz | 0.84 MHz | met; 0.84 MHz worst of 10 samples | decision path extracted, as load |
| `reach_high`: code 31, 10 samples | at least 51.5 MHz | | 53.0 MHz worst | 63.9 MHz worst | met (own row) | decision path extracted, as load |
| `reach_low`: code 0, 10 samples | at most 48.5 MHz | | 37.3 MHz worst | 41.9 MHz worst | met (own row) | decision path extracted, as load |
| `untrimmed_freq`: code 16 | reported | 51.50 MHz | 45.83 MHz | 53.35 MHz | stretch | decision path extracted, as load |
| `limiter_gain`: lowest, 40 to 60 MHz | at least 40 dB | 54.9 dB | 50.2 dB | 54.5 dB | met | schematic |
| `lock_range`: half-range around the searched f0 | at least 11.5 MHz | 22.7 MHz | 18.0 MHz | 20.4 MHz | met | schematic |
| `stability`: worst limiter stage | at least 45 deg | 62.5 deg | 57.0 deg | 69.9 deg | met | schematic |
| `bias_stability`: bias loop | at least 45 deg | 64.9 deg | 64.6 deg | 65.0 deg | met (own row) | comparator extracted, as load |
| `startup`: bias after supply ramps, against its operating point | at most 5 % | 0.006 % | 0.001 % | 0.018 % | met | comparator extracted, as load |
| `channel_loss_min`, `channel_loss_max` | 40 to 50 dB | 41.9 to 48.7 dB | | | met | schematic |
| `logic_bench`, `logic_reset` | 0 | 0, 0 | | | met (Icarus, no corner) | |
| `flow_violations`, setup and hold slack | 0, at least 0 | 0, 7.83 ns, 0.157 ns | | | met (OpenROAD, slow and fast libraries) | |
| `model_40`, `model_60`: model against transistors | at most 15 % | 11.19 %, 2.98 % | 5.94 %, 6.10 % | 4.61 %, 1.57 % | met | model against the decision path extracted |
| `rx_1mv`: bit errors at 1 mV | 0 | 1 | 2 | 7 | stretch, missed | decision path extracted |
| `energy_1v62`: energy per bit at 1.62 V | at most 200 pJ | 94.8 pJ | | | stretch, met | decision path extracted |
| `trim_drift`: code trimmed at 27 C, -20 to 85 C | reported | -5.72 % | -2.79 % | -7.09 % | stretch; ss_cold and ff_hot from `make drift-record` (`runs/drift.md`) | decision path extracted, as load |

The drawn cells' areas are 685 um2 (phase detector), 2162 um2 (filter) and 1776 um2 (comparator). All four planted faults were caught: the start-up kick device on ground by `startup`, the phase detector's inputs swapped at the receiver's top by `model_40` at every corner, the count compared with the wrong bound by `logic_bench`, and a missing via in the filter by LVS. The noise in the rx rows is an estimate. The limiter's input-referred noise comes from `.noise` in bench `noise`: 7.5, 8.5 and 7.6 nV/rtHz at tt, ss_cold and ff_hot. It is applied at the worst value as a seeded source from 1 us before the preamble. The bench also estimates the comparator preamp's input-referred noise at 186, 164 and 209 uV rms. These noise figures come from `signoff sim signoff/hunil.toml noise --corner CORNER` runs during design, before the layout and the ring changes, not from the CI run, which runs no bench that no row uses. The threshold midpoint against input level comes from `level` bench runs at each corner's searched code, recorded in `runs/level.md`.

The ring's reference sums three terms (Vgs/R, 1.5 times (VDD - Vgs)/R and a long PFET on the supply), weighted against what the ring needs at every corner and crossing (`doc/bias.rst`). At the three corners and the six crossings of `benches/crossings.toml`, code 0 runs at most at 46.72 MHz, code 31 at least at 53.53 MHz, the largest step is 0.902 MHz and every trim lands in 49.28 to 50.16 MHz (`runs/crossings.md`). There the nominal part keeps 1.5 to 2.5 sigma of the ring's mismatch in reserve at the passive and trim crossings, against three sigma at the CI corners, and no sampled run was made at the crossings.

CI took 7.3 minutes on 8 cores (commit 3c456e2) and 22.4 minutes on 2 cores (`taskset -c 0,1`, commit 5b0b0ed), both green, with 2,124 and 2,157 CPU seconds of ngspice analysis, the planted faults' runs included. The 2-core CI of the starting commit of that round took 23.8 minutes and 2,801 CPU seconds on the same machine, or 3,115 once its model fault would rerun the model bench at three corners. The round's changes (merged trim units in the schematic, the search at a looser tolerance, a smaller model bench and the configurations one after the other) bring that to 0.69, short of the half aimed at. `runs/ci.md` lists the further levers and their savings. Host speed moves these figures about three times, and a host three times slower would take about 67 minutes on 2 cores.

## Running it

The tools are those of the SKY130 analog flow: ngspice with XSPICE `d_cosim`, Icarus Verilog, Magic, KLayout, Python 3 with pytest, and `signoff`, the project's sign-off command, which the project needs but does not contain. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`.

```
make layout  # the decision path's GDS from layout/decision_path.tcl, into build/layout
make rx      # the receiver at the typical corner: trim search, then 32 bits of PRBS7
make test    # unit tests of the project's scripts
```

`make test` uses the system's pytest, or installs pytest into `build/venv` when the system Python has none. `make rx` builds the logic and the layout and runs the rx deck at tt in its three cases (5 mV, 1 mV and 1.62 V). Each case simulates the 24.3 us trim search before the bits, about 70 CPU seconds on the machine of the last CI run. `make held` runs the held bench, booted with the stored tt code, in its two cases (50 mV and the phase step). `make signoff` runs `signoff run` on every configuration in `signoff/`, as CI does in `.ci/run`. `make crossings` runs each block's shortest bench once at the crossings of the supply, temperature and passive ranges (`benches/crossings.toml`) and writes `runs/crossings.md`; it is not part of CI.

The chip-level model (`model/`, described in `doc/model.rst`) runs in Icarus. Its bench `model` makes the model's parameters from block runs at the corner it is given, runs the model and the transistors on the same bits, and prints `error_40_pct` and `error_60_pct` (`runs/model.md`). `model/parameters/` holds the parameters of the three corners, copied from model bench runs by `scripts/model_parameters.py`. The records too long for CI use them:

```
make model-ber      # bit error rate against amplitude, 1e5 bits a point, into runs/ber.csv
make trim-yield     # trim searches over parts drawn from the corners and the ring's mismatch
make drift-record   # drift of a code trimmed at 27 C at ss_cold and ff_hot
make datasheet-plots
```

The datasheet for users of the macro, with the tester's trim and boot procedures, is `doc/datasheet.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | leaf cells, one hand-written SPICE subcircuit each, and the top `hunil_rx` |
| `rtl/` | trim logic `hunil_trim` |
| `model/` | chip-level model in real-number SystemVerilog, its run bench and its parameters at the three corners |
| `layout/` | Magic script of the decision path and the script that draws its pictures |
| `benches/` | ngspice decks and command benches, the body-channel model and the bench drivers |
| `scripts/` | generators of committed bench files, the crossings run and the CPU-time table |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measuring scripts, logic testbenches and planted faults |
| `doc/` | datasheet, model notes, design review table, design notes, layout notes and pictures |
| `runs/` | recorded CI runs, tolerance comparison, crossings and block records |
