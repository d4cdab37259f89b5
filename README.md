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

Every figure comes from the CI run recorded at the top of `runs/ci.md` (`.ci/run` in a fresh clone of commit adcc0a7 on 8 cores, 2026-12-23), unless the row says otherwise. The phase detector, filter and comparator are drawn (`doc/layout.rst`), and every bench that holds one of them simulates its extracted layout with capacitance. The other cells, the five-stage limiter among them, are simulated from their SPICE netlists. Only the model rows and the records named below come from the chip-level model.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| `rx_tt`, `rx`: bit errors in 32 PRBS bits at 5 mV, after a wake-up | 0 | 0 | 0 | 0 | met |
| `rx_input`: larger tone at `rx_in` | at most 5 mV | 4.86 mV | 4.87 mV | 4.84 mV | met |
| `rx_mismatch`: bit errors, 5 samples | 0 | 0 in every sample | | | met |
| `rx_low_one`: lowest 60 MHz bit-centre level | at least 20 mV | 76.7 mV | 96.1 mV | 93.5 mV | met (own row) |
| `rx_high_zero`: highest 40 MHz bit-centre level | at most -20 mV | -87.7 mV | -73.6 mV | -146.4 mV | met (own row) |
| `rx_overload`: bit errors at 50 mV, held bench | 0 | 0 | | | met (own row) |
| `rx_phase_step`: bit errors, 60 MHz tone 180 degrees late, held bench | 0 | 0 | | | met (own row) |
| `rx_held_code`: searched code at tt that the held bench stores | 14 | 14 | | | met (own row) |
| searched trim code in the rx deck | | 14 | 22 | 12 | |
| `rx_code_ss_cold`, `rx_code_ff_hot`: that code, which the model bench stores | 22, 12 | | 22 | 12 | met (own rows) |
| `power`: supply power while receiving | at most 2.0 mW | 1.088 mW | 0.556 mW | 1.936 mW | met at tt |
| `pd_split`: 60 MHz less 40 MHz bit-centre average | at least 60 mV | 164.3 mV | 169.8 mV | 239.9 mV | met at ss_cold |
| `comparator_offset`: sigma of 30 samples | at most 4 mV | 2.74 mV | | | met, decision path's configuration |
| `comparator_range`: wrong decisions, 0 to 0.8 V | 0 | 0 | 0 | 0 | met (own row) |
| `pd_gain`: detector and filter against VDD x 2.9/25 | at most 5 % | 1.33 % | 3.35 % | 0.97 % | met (own row) |
| `pd_sign`: wrong signs, -150 to +150 degrees | 0 | 0 | 0 | 0 | met (own row) |
| `trim_freq`: after the search | 48.5 to 51.5 MHz | 50.02 MHz (code 14) | 49.53 MHz (code 22) | 50.11 MHz (code 12) | met |
| `trim_monotonic`: falling steps | 0 | 0 | 0 | 0 | met, and in 10 mismatch samples |
| `trim_step`: largest step | at most 1.0 MHz | 0.75 MHz | 0.62 MHz | 0.83 MHz | met; 0.88 MHz worst of 10 samples |
| `reach_high`: code 31, 10 samples | at least 51.5 MHz | | 52.5 MHz worst | | met (own row) |
| `reach_low`: code 0, 10 samples | at most 48.5 MHz | | | 42.9 MHz worst | met (own row) |
| `untrimmed_freq`: code 16 | reported | 51.51 MHz | 45.91 to 53.33 MHz over the corners | | stretch |
| `limiter_gain`: lowest, 40 to 60 MHz | at least 40 dB | 65.1 dB | 69.6 dB | 54.7 dB | met |
| `limiter_in_band`: the same against the design's floor | at least 46 dB | 65.1 dB | 69.6 dB | 54.7 dB | met (own row) |
| `limiter_rejection`: in-band lowest less the gain at 13.56 MHz | at least 10 dB | 21.2 dB | 14.7 dB | 27.1 dB | met (own row) |
| `lock_range`: half-range around the searched f0 | at least 11.5 MHz | 21.3 MHz | 17.3 MHz | 15.7 MHz | met |
| `stability`: worst limiter stage | at least 45 deg | 81.3 deg | 77.1 deg | 86.2 deg | met |
| `limiter_rail_loop`: shared supply against stage 1's rail | at most -10 dB | -18.3 dB | -12.2 dB | -16.1 dB | met (own row); +5.7 dB at the crossing ss_cold_1v98 (`runs/crossings.md`), open |
| `bias_stability`: bias loop | at least 45 deg | 64.9 deg | 64.6 deg | 65.0 deg | met (own row) |
| `startup`: bias after supply ramps | at most 5 % | 0.007 % | 0.001 % | 0.020 % | met |
| `channel_loss_min`, `channel_loss_max` | 40 to 50 dB | 41.9 to 48.8 dB | | | met |
| `standby_current`: en low, larger of 2 and 50 us | at most 1 uA at tt | 5.9 nA | 2.2 nA | 1.09 uA | met at tt; ss_cold and ff_hot reported |
| `standby_held_nodes`: nodes off the rails in standby | 0 | 0 | 0 | 0 | met (own row) |
| `wake_errors`: preamble 2 us after en rises | 0 | 0 | 0 | 0 | met (own row) |
| `rx_blocker`: 13.56 MHz blocker 6 dB over the 60 MHz tone, held bench | 0 | 0 | | | met (own row) |
| `logic_bench`, `logic_reset` | 0 | 0, 0 | | | met (Icarus, no corner) |
| `flow_violations`, setup and hold slack | 0, at least 0 | 0, 8.75 ns, 0.116 ns | | | met (OpenROAD) |
| `model_40`, `model_60`: model against transistors at the model's own code | at most 15 % | 5.41 %, 2.83 % | 6.71 %, 4.20 % (code 23) | 0.66 %, 0.17 % | met |
| `model_40_rx_code`, `model_60_rx_code`: the same at the rx deck's code | at most 15 % | 5.41 %, 2.83 % | 11.15 %, 0.73 % (code 22) | 0.66 %, 0.17 % | met (own rows) |
| `rx_1mv`: bit errors at 1 mV | 0 | 0 | 0 | 3 | stretch, missed at ff_hot |
| `energy_1v62`: energy per bit at 1.62 V | at most 200 pJ | 146.3 pJ | | | stretch, met |
| `trim_drift`: code trimmed at 27 C, -20 to 85 C | reported | -5.79 % | | | stretch |

`make wake-record` received without error with `en` raised 1 and 0.5 us before the preamble at every corner (`runs/wake.md`). The largest 13.56 MHz blocker with no error at tt is 18 dB over the 60 MHz tone at `rx_in` (`runs/blocker_13.md`), and the largest 100 MHz blocker is 8 dB under it (`runs/blocker_100.md`), because the limiter's high-pass sections pass 100 MHz and the regenerator squares whatever dominates its zero crossings. The limiter's input-referred noise is 8.5, 8.2 and 10.3 nV/rtHz at tt, ss_cold and ff_hot (bench `noise` on commit 5832e3a, `doc/limiter_budget.rst`), applied at the worst value as a seeded source from 1 us before the preamble. The drawn cells' areas are 685 um2 (phase detector), 2162 um2 (filter) and 1776 um2 (comparator). Every planted fault was caught, among them the ring's missing control hold by `standby_held_nodes`.

The ring's reference sums three terms (Vgs/R, 1.5 times (VDD - Vgs)/R and a long PFET on the supply), weighted against what the ring needs at every corner and crossing (`doc/bias.rst`). At the three corners and the six crossings of `benches/crossings.toml`, code 0 runs at most at 46.72 MHz, code 31 at least at 53.53 MHz, the largest step is 0.902 MHz and every trim lands in 49.28 to 50.16 MHz (`runs/crossings.md`). There the nominal part keeps 1.5 to 2.5 sigma of the ring's mismatch in reserve at the passive and trim crossings, against three sigma at the CI corners, and no sampled run was made at the crossings.

CI took 71.1 minutes on 8 cores at commit adcc0a7, with nothing else running, on a machine where the same decks cost about twice the CPU of the run of 8d23676 (44.7 minutes) (`runs/ci.md`). The 2-core run and a measure of the added cost against the starting commit were not made, and stand in `signoff/pending`.

## Running it

The tools are those of the SKY130 analog flow: ngspice with XSPICE `d_cosim`, Icarus Verilog, Magic, KLayout, Python 3 with pytest, and `signoff`, the project's sign-off command, which the project needs but does not contain. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`.

```
make layout  # the decision path's GDS from layout/decision_path.tcl, into build/layout
make rx      # the receiver at the typical corner: trim search, then 32 bits of PRBS7
make test    # unit tests of the project's scripts
```

`make test` uses the system's pytest, or installs pytest into `build/venv` when the system Python has none. `make rx` builds the logic and the layout and runs the rx deck at tt in its three cases (5 mV, 1 mV and 1.62 V). Each case simulates the 24.3 us trim search before the bits, about 70 CPU seconds on the machine of the last CI run. `make held` runs the held bench, booted with the stored tt code, in its two cases (50 mV and the phase step). `make signoff` runs `signoff run` on every configuration in `signoff/`, as CI does in `.ci/run`. `make crossings` runs each block's shortest bench once at the crossings of the supply, temperature and passive ranges (`benches/crossings.toml`) and writes `runs/crossings.md`; it is not part of CI.

The chip-level model (`model/`, described in `doc/model.rst`) runs in Icarus. Its bench `model` makes the model's parameters from block runs at the corner it is given, runs the model and the transistors on the same bits at the model's own code and at the code the rx deck's search finds, and prints `error_40_pct` and `error_60_pct` with their `rx_code_` twins (`runs/model.md`). `model/parameters/` holds the parameters of the three corners, copied from model bench runs by `scripts/model_parameters.py`. The records too long for CI use them:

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
