# Hunil

Hunil is a capacitive human-body-communication receiver, built as a hard macro on SKY130 at 1.8 V. It turns a 40/60 MHz BFSK signal at 5 Mb/s into data bits. The received tone is amplified by a three-stage limiter and injected into a current-starved three-stage ring oscillator that free-runs at 50 MHz. Under injection the ring locks to the tone, and its phase against the tone changes sign with the tone's frequency. A tri-state phase detector and an RC filter turn that phase into a differential voltage, and a clocked comparator decides the bit at the bit centre (60 MHz reads as 1). SystemVerilog logic trims the ring's free-running frequency to 50 MHz at production by counting its cycles against a 10 MHz reference.

```
            +-----------+ lim  +---------------------+ vco   +----------------+ up  +--------+ up_f +------------+
 rx_in ---->| limiter   |--+-->| vco (inj, trim[4:0])|--+--->| phase_detector |---->| filter |----->| comparator |--> rx_data
 (channel)  | 3 inv + Rf|  |   +---------------------+  |  +->|  (TSPC, AND)   |---->|  2 x RC|----->|  (latch)   |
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

All figures below are from the schematic, from a CI run made before the decision path was drawn. The drawn phase detector, filter and comparator, with their DRC, LVS and extracted figures, are described in `doc/layout.rst`. Unless the last column says otherwise, each comes from the CI run recorded in `runs/ci.md` (`signoff run signoff/hunil.toml` in a fresh clone), whose full table is `runs/signoff_table.md`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| `rx_tt`, `rx`: bit errors in 32 PRBS bits at 5 mV | 0 | 0 | 0 | 0 | met |
| `rx_input`: larger tone at `rx_in` | at most 5 mV | 4.93 mV | 4.94 mV | 4.93 mV | met |
| `rx_mismatch`: bit errors, 5 samples | 0 | 0 in every sample | | | met |
| `rx_phase_step`: bit errors, 60 MHz tone 180 degrees late | 0 | 0 | | | met (own row) |
| searched trim code in the rx deck | | 17 | 27 | 14 | |
| `power`: supply power while receiving | at most 2.0 mW | 0.61 mW | 0.33 mW | 1.04 mW | met at tt |
| `pd_split`: 60 MHz less 40 MHz bit-centre average | at least 60 mV | 224 mV | 238 mV | 291 mV | met at ss_cold |
| `comparator_offset`: sigma of 30 samples | at most 4 mV | 2.40 mV | | | met |
| `trim_freq`: after the search | 48.5 to 51.5 MHz | 49.73 MHz (code 17) | 49.99 MHz (code 27) | 50.16 MHz (code 15) | met |
| `trim_monotonic`: falling steps | 0 | 0 | 0 | 0 | met, and in 10 mismatch samples |
| `trim_step`: largest step | at most 1.0 MHz | 0.72 MHz | 0.77 MHz | 0.84 MHz | met; 0.98 MHz worst of 10 samples |
| `untrimmed_freq`: code 16 | reported | 49.00 MHz | 43.66 MHz | 50.84 MHz | stretch |
| `limiter_gain`: lowest, 40 to 60 MHz | at least 40 dB | 55.8 dB | 51.4 dB | 55.1 dB | met |
| `lock_range`: half-range around the searched f0 | at least 11.5 MHz | 21.1 MHz | 16.9 MHz | 19.2 MHz | met |
| `stability`: worst limiter stage | at least 45 deg | 61.6 deg | 55.8 deg | 69.4 deg | met |
| `startup`: bias error after supply ramps | at most 5 % | 5e-5 % | 2e-5 % | 4e-5 % | met |
| `channel_loss_min`, `channel_loss_max` | 40 to 50 dB | 41.9 to 48.7 dB | | | met |
| `comparator_range`: wrong decisions, 0 to 0.8 V | 0 | 0 | 0 | 0 | met (own row) |
| `pd_gain`: detector and filter against VDD x 2.9/25 | at most 5 % | 2.6 % | 3.6 % | 2.2 % | met (own row) |
| `logic_bench`, `logic_reset` | 0 | 0, 0 | | | met (Icarus, no corner) |
| `flow_violations`, setup and hold slack | 0, at least 0 | 0, 7.62 ns, 0.134 ns | | | met (OpenROAD, slow and fast libraries) |
| `model_40`, `model_60` | at most 15 % | | | | pending, the model is not built |
| `rx_1mv`: bit errors at 1 mV | 0 | 1 | 13 | 0 | stretch, missed |
| `energy_1v62`: energy per bit at 1.62 V | at most 200 pJ | 85.4 pJ | | | stretch, met |
| `trim_drift`: code trimmed at 27 C, -20 to 85 C | reported | -4.8 % (51.18 MHz at -20 C, 47.34 MHz at 85 C) | | | stretch, from `runs/drift_tt.md` |

CI took 79 minutes on 8 cores (`runs/ci.md`), over the 30-minute aim. The thirteen full-chain runs with the trim logic in `d_cosim` take most of it.

## Running it

The tools are those of the SKY130 analog flow: ngspice with XSPICE `d_cosim`, Icarus Verilog, Magic, KLayout, Python 3 with pytest, and `signoff`, the project's sign-off command, which the project needs but does not contain. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`.

```
make layout  # the decision path's GDS from layout/decision_path.tcl, into build/layout
make rx      # the receiver at the typical corner: trim search, then 32 bits of PRBS7
make test    # unit tests of the project's scripts
```

`make test` uses the system's pytest, or installs pytest into `build/venv` when the system Python has none. `make rx` builds the logic and the layout and runs the rx deck at tt in its five cases (5 mV, 1 mV, 50 mV, 1.62 V and the phase step). Each case simulates the 24.3 us trim search before the bits, about 20 CPU minutes when several run side by side. `make signoff` runs `signoff run` on every configuration in `signoff/`, as CI does in `.ci/run`. `make crossings` runs each block's shortest bench once at the crossings of the supply, temperature and passive ranges (`benches/crossings.toml`) and writes `runs/crossings.md`; it is not part of CI.

The trim logic's bench (`tests/logic/hunil_trim_tb.sv`) drives the logic from a behavioural ring whose frequency follows f(k) = fb (1 + r k), not from the chip-level model, which is not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | leaf cells, one hand-written SPICE subcircuit each, and the top `hunil_rx` |
| `rtl/` | trim logic `hunil_trim` |
| `layout/` | Magic script of the decision path and the script that draws its pictures |
| `benches/` | ngspice decks and command benches, the body-channel model and the bench drivers |
| `scripts/` | generators of committed bench files, the crossings run and the CPU-time table |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measuring scripts, logic testbenches and planted faults |
| `doc/` | design review table, design notes, layout notes and layout pictures |
| `runs/` | recorded CI runs, tolerance comparison, crossings and block records |
