# Decision threshold against input level

The level bench (`benches/level.spice`) runs the whole receiver at a trim code held by bench buffers. After a 3 us settle it receives a 1010 preamble and 16 bits of BFSK with runs of one to three bits of each tone. The sample clock rises 100 ns after each transmitted bit boundary. A bit-centre level is the 50 ns average of up_f - dn_f centred on that edge. `midpoint_mv` is half the sum of the mean 60 MHz level and the mean 40 MHz level, so it reads the detector's offset at f0. `low_one_mv` is the lowest 60 MHz level, `high_zero_mv` the highest 40 MHz level, and `bit_errors` compares `rx_data` just before the next sampling edge with the sent bit. The bench also prints the mean edge delays from the limiter output's mid-level crossing (half of its maximum plus minimum over the bit) to the rising edges of `ref` and `vco_out`, at 40 and 60 MHz.

The runs below were made without a noise source. Since the commit "Overload and phase-step rows run on the held bench", the level and held decks carry the rx deck's seeded limiter noise (`benches/input_noise.spice`); the level bench was not rerun with it.

The design aim is a midpoint within +/-20 mV from 5 to 50 mV at every corner, with `low_one_mv` and `high_zero_mv` each at least 20 mV on their own side of zero.

## Trim codes

Each corner uses the code nearest below 50 MHz in `signoff sim signoff/hunil.toml sweep --corner X --samples 0` on this branch's VCO.

| Corner | Code | Free-running frequency |
|---|---|---|
| tt | 17 | 49.68 MHz |
| ss_cold | 27 | 49.86 MHz |
| ff_hot | 14 | 49.28 MHz |

## Results

Every row was made by `signoff sim signoff/hunil.toml level --corner CORNER --samples 0 -j 1 --at code=CODE --at vin_mv=LEVEL`, with the code from the table above. The rows before the fix ran at commit b0ccdd6, and those after it at commit 72f6a47, whose circuit is that of e5f8820. All figures are from the schematic.

Before the fix:

| Corner | Level (mV) | midpoint_mv | low_one_mv | high_zero_mv | bit_errors |
|---|---|---|---|---|---|
| tt | 5 | 34.0 | 133.5 | -67.5 | 0 |
| tt | 10 | 49.9 | 126.9 | -31.1 | 0 |
| tt | 20 | 59.0 | 132.9 | -17.7 | 0 |
| tt | 50 | 69.1 | 141.9 | -5.4 | 0 |
| ss_cold | 5 | 43.9 | 139.5 | -52.2 | 0 |
| ss_cold | 10 | 67.0 | 141.8 | -11.6 | 0 |
| ss_cold | 20 | 80.4 | 153.5 | 7.2 | 5 |
| ss_cold | 50 | 87.5 | 153.2 | 13.3 | 5 |
| ff_hot | 5 | 39.8 | 175.7 | -99.0 | 0 |
| ff_hot | 10 | 42.1 | 52.4 | -55.0 | 0 |
| ff_hot | 20 | 62.7 | 153.0 | -28.9 | 0 |
| ff_hot | 50 | 65.4 | -35.0 | 16.4 | 1 |

After the fix:

| Corner | Level (mV) | midpoint_mv | low_one_mv | high_zero_mv | bit_errors |
|---|---|---|---|---|---|
| tt | 5 | -1.4 | 85.6 | -93.1 | 0 |
| tt | 10 | -6.0 | 57.6 | -77.6 | 0 |
| tt | 20 | -3.1 | 57.4 | -69.4 | 0 |
| tt | 50 | 1.1 | 62.2 | -62.5 | 0 |
| ss_cold | 5 | -4.3 | 75.4 | -87.5 | 0 |
| ss_cold | 10 | -2.5 | 58.9 | -68.6 | 0 |
| ss_cold | 20 | 1.7 | 56.3 | -57.9 | 0 |
| ss_cold | 50 | 5.1 | 55.9 | -33.7 | 0 |
| ff_hot | 5 | 3.1 | 124.9 | -123.5 | 0 |
| ff_hot | 10 | -2.8 | 86.0 | -97.0 | 0 |
| ff_hot | 20 | -3.5 | 68.4 | -79.3 | 0 |
| ff_hot | 50 | 3.7 | 69.4 | -53.7 | 0 |

At 5 mV and ss_cold the least 60 MHz level less the greatest 40 MHz level is 162.9 mV after the fix (191.7 mV before).

## On the present circuits

Run on 2026-12-21 at commit 5011532 (the circuits and benches of 5b0b0ed), with the three-term bias, the merged trim units, the drawn decision path extracted and the seeded limiter noise of `benches/input_noise.spice`, at the code each corner's rx deck searched in the CI run of commit 5b0b0ed (`runs/ci.md`). Each corner ran as `signoff sim signoff/hunil.toml level --corner CORNER --samples 0 --at code=CODE --at vin_mv=5,10,20,50`.

| Corner | Code | Level (mV) | midpoint_mv | low_one_mv | high_zero_mv | bit_errors |
|---|---|---|---|---|---|---|
| tt | 14 | 5 | 0.9 | 88.5 | -87.4 | 0 |
| tt | 14 | 10 | -3.1 | 64.7 | -70.4 | 0 |
| tt | 14 | 20 | -0.8 | 59.4 | -63.8 | 0 |
| tt | 14 | 50 | 1.3 | 60.5 | -58.4 | 0 |
| ss_cold | 23 | 5 | -0.1 | 98.2 | -100.5 | 0 |
| ss_cold | 23 | 10 | -0.6 | 77.2 | -75.7 | 0 |
| ss_cold | 23 | 20 | 1.7 | 67.5 | -63.9 | 0 |
| ss_cold | 23 | 50 | 5.5 | 70.7 | -59.7 | 0 |
| ff_hot | 11 | 5 | 8.6 | 123.0 | -106.0 | 0 |
| ff_hot | 11 | 10 | -0.2 | 78.7 | -80.7 | 0 |
| ff_hot | 11 | 20 | -1.8 | 65.8 | -70.2 | 0 |
| ff_hot | 11 | 50 | 3.1 | 70.2 | -64.3 | 0 |

The midpoint stays within -3.1 and +8.6 mV from 5 to 50 mV at the three corners, and every bit level is at least 58 mV on its own side of zero.

## On the circuits before the three-term bias

Run again on 2026-12-21 at commit "CI record: 58.0 minutes, every row met but the model's; README results, review and notes follow it; CI time off the pending list", with the later ring and bias, the drawn decision path extracted, the 12.5 ns filter and the balanced detector buffers. Each corner runs at the code that the rx deck's search finds there in the CI run of `runs/ci.md`. Every row was made by `signoff sim signoff/hunil.toml level --corner CORNER --samples 0 --at code=CODE --at vin_mv=5,10,20,50`.

| Corner | Code | Level (mV) | midpoint_mv | low_one_mv | high_zero_mv | bit_errors |
|---|---|---|---|---|---|---|
| tt | 13 | 5 | 4.7 | 92.8 | -85.5 | 0 |
| tt | 13 | 10 | 0.1 | 67.5 | -68.6 | 0 |
| tt | 13 | 20 | 1.8 | 62.4 | -61.1 | 0 |
| tt | 13 | 50 | 6.1 | 67.9 | -54.8 | 0 |
| ss_cold | 16 | 5 | -2.1 | 95.7 | -98.2 | 0 |
| ss_cold | 16 | 10 | -3.4 | 70.1 | -80.3 | 0 |
| ss_cold | 16 | 20 | 0.4 | 63.1 | -63.5 | 0 |
| ss_cold | 16 | 50 | 5.0 | 67.5 | -57.5 | 0 |
| ff_hot | 15 | 5 | 7.1 | 119.0 | -101.1 | 0 |
| ff_hot | 15 | 10 | -0.7 | 78.4 | -81.3 | 0 |
| ff_hot | 15 | 20 | -0.7 | 65.2 | -70.0 | 0 |
| ff_hot | 15 | 50 | 2.7 | 67.0 | -57.4 | 0 |

The midpoint stays within -3.4 and +7.1 mV from 5 to 50 mV at the three corners, and every bit level is at least 54 mV on its own side of zero.

The level and held decks now share their receiver, supply, transmitter and sample clock (`benches/held_receiver.spice`). Only the order of the elements changed, and the tt case at 5 mV then read a midpoint of 6.2 mV, `low_one_mv` 94.2 and `high_zero_mv` -83.3 with 0 errors, within 1.5 mV of the table. The held deck at tt and code 13 read 0 errors, `low_one_mv` 94.9 and `high_zero_mv` -69.8.

## Cause

The edge delays from the same runs separate the two paths. From 5 to 50 mV at tt the regenerator's delay fell from 1.87 to 1.35 ns at 40 MHz and from 1.65 to 1.33 ns at 60 MHz, and it was 0.2 ns longer at 40 than at 60 MHz at 5 mV. The ring's edges moved toward each other as the injection grew (0.70 to 1.20 ns at 40 MHz, 3.18 to 2.82 ns at 60 MHz), so their centre, which sets the phase at f0, moved by only +0.07 ns. The regenerator therefore carried almost the whole shift. We read it as the old first stage (L=1 with a MOS load) turning the limiter's edge into a ramp whose crossing of the second stage's threshold follows the limiter's slew. In the tuning runs the limiter output's 20 to 80 % rise time at ss_cold and 40 MHz was 2.0 ns at 5 mV and 0.56 ns at 50 mV.

The ring's share is small at every corner. In the runs after the fix, the centre of its 40 and 60 MHz edges moved by +0.08 ns at tt, +0.20 ns at ss_cold and +0.06 ns at ff_hot from 5 to 50 mV. The injection devices were therefore left as they are, and the lock range was not run again.

## Fix

The regenerator now squares the limiter output first and delays it after. A squarer with the limiter stage's lvt devices and ratio at L=0.5 is AC-coupled from the limiter and biased at a replica's trip point, and a second inverter of the same kind sharpens its edge. Two lvt inverters at L=1 with MOS loads then give the matching delay, and the VCO buffer's last two stages drive `ref`. The regenerator's delay now moves by 0.06 to 0.10 ns from 5 to 50 mV over the three corners, and differs by at most 0.06 ns between 40 and 60 MHz.

The delay was tuned with the loads alone. With W=1.3 loads (and the drive stage at 0.84/0.42 um) the midpoint read +23 to +33 mV at tt and ss_cold at 5 and 50 mV and at ff_hot at 50 mV. Those tuning runs used the level deck as signoff wrote it for each corner, with the regenerator's subcircuit replaced, in ngspice without signoff's start-up file (so without `ngbehavior=hsa`). That mode read the final design 0.4 mV lower at tt and 2.7 mV lower at ss_cold, both at 5 mV, than the signoff runs in the table. W=1.7 centres it. At 5 mV the regenerator's delay is 2.29 ns at tt, 2.95 ns at ss_cold and 2.05 ns at ff_hot, against ring centres of 1.96, 2.48 and 1.76 ns. The delay was tuned to put the midpoint at zero, not to match that centre, and we have not split the 0.3 to 0.5 ns difference further.

Two designs were tried in the same kind of tuning run and dropped, both at ss_cold and 5 mV: a single loaded stage with the whole delay read 2.68 ns at 40 MHz and 2.36 ns at 60 MHz, because its slow edge had not settled within half a 60 MHz period, and two loaded stages with regular devices scaled 1.42 times from tt to ss_cold against the ring's 1.29.

## Power

The regenerator's own supply current was taken from a scratch deck at tt: the limiter, bias, VCO at code 17 and the regenerator on its own supply source, with the channel source at the 5 mV setting and a 50 MHz tone from 2 us. It draws 68.8 uW with no tone (1.5 to 1.95 us) and 47.9 uW with the tone (2.5 to 3 us). The old regenerator drew 2.4 and 11.3 uW in the same deck. Both runs used signoff's start-up file for ngspice. The receiver's supply power in the level bench at tt and 5 mV went from 0.611 to 0.649 mW.

## Duty cycle

The phase detector's range depends on its input duty cycles. With the fix at 5 mV, `ref` is high for 0.51 of the period at 40 and 60 MHz at tt and ss_cold, and `vco_out` for 0.45 to 0.49. The tt figures come from a rerun of the signoff deck with the waveforms written out, which reproduced the table's midpoint exactly, and the ss_cold ones from a run without the start-up file.

## Timestep

The level deck steps at most 0.3 ns, as the rx deck does. At tt and 50 mV with the fix, the same deck with at most 0.1 ns read a midpoint of -1.7 mV against 1.1 mV, `low_one_mv` 52.9 against 62.2 mV and `high_zero_mv` -57.4 against -62.5 mV. So the midpoint holds to about 3 mV, and single bit levels move by up to 9 mV with the step. That run was the generated deck with only the `tran` line changed, under signoff's start-up file.

## Other benches after the fix

| Bench | Corner | Figures | Before (from runs/signoff_table.md) |
|---|---|---|---|
| rx, searched code | ss_cold | bit_errors 0 of 32, split_mv 217.5, code 27, power_mw 0.350 | split_mv 238.2 |
| limiter | ss_cold | gain_db 50.2 | 51.4 |
| sweep | tt | falling_steps 0, max_step_mhz 0.807, f_untrimmed_mhz 48.99 | 0, 0.717, 49.00 |

The commands were `signoff sim signoff/hunil.toml rx --corner ss_cold --samples 0 -j 1 --at vin_mv=5`, `signoff sim signoff/hunil.toml limiter --corner ss_cold --samples 0 -j 1` and `signoff sim signoff/hunil.toml sweep --corner tt --samples 0 -j 1`. The rx deck still samples at 140 ns after the bit boundary. The rx run at tt was stopped after 38 CPU minutes without a result. The sweep's largest step sits between codes 21 and 22, whose neighbouring steps are 0.58 and 0.81 MHz, so code 22 reads about 0.11 MHz high. That looks like the settling scatter the sweep is known to carry, but it was not run again.

## Phase detector reset

One tuning run showed a fault outside the regenerator. With a regenerator that had one loaded stage, at ff_hot and 5 mV, the second bit of a 40 MHz pair read +246 mV while the ring and `ref` stayed locked (vco_out led `ref` by 1.3 to 1.5 ns on every edge). In that bit `dn` rose at 4887.82 ns and `up` at 4889.28 ns, `dn` cleared at 4889.33 ns, but `up` stayed high until `ref` fell at 4902.55 ns. So the reset cleared `dn` but not `up`, which stayed set for the rest of the `ref` high phase. The reset node itself was not saved. The single outlying bits in the ff_hot runs before the fix (a 60 MHz bit at -35 mV at 50 mV, and `low_one_mv` of 52.4 mV at 10 mV against a 60 MHz mean of 145 mV) look like the same fault, but their waveforms were not saved. None of the twelve runs after the fix shows such a bit. The phase detector is not changed here.
