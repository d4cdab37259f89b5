# Chip-level model against the transistors

The model bench (`benches/model.py`, `doc/model.rst`) at the three CI corners, run with `signoff sim signoff/hunil.toml model --corner CORNER --samples 0` on 2026-12-21, at commit 806ba65 for ss_cold and ff_hot. The tt run stopped at its noise deck, which printed a device current that the extracted comparator does not have. That print was removed (commit 806ba65), and the tt run was finished from its own folder with the same script: its block runs were kept and its noise deck, model and transistor run were made then. The decision path is extracted in every run, and the other cells are schematic. The parameters of these runs are in `model/parameters/`.

## Agreement

The figures are the mean bit-centre level (50 ns average of `up_f - dn_f` around the sampling edge) over the 5 mV bits of each tone, 16 PRBS7 bits after 4 preamble bits, with the code the model's own search picks from the sweep.

| Corner | Code | 40 MHz, model | 40 MHz, transistors | `error_40_pct` | 60 MHz, model | 60 MHz, transistors | `error_60_pct` |
|---|---|---|---|---|---|---|---|
| tt | 13 | -95.5 mV | -86.7 mV | 10.2 | 85.0 mV | 95.2 mV | 10.8 |
| ss_cold | 16 | -117.7 mV | -107.8 mV | 9.1 | 110.3 mV | 102.3 mV | 7.9 |
| ff_hot | 15 | -117.2 mV | -115.4 mV | 1.6 | 127.6 mV | 123.2 mV | 3.6 |

The limit is 15 %. At tt the model reads both tones about 10 mV low, as if its offset sat 10 mV below the transistors'.

The 16 bits that follow at 1 mV were read with 1, 3 and 1 errors by the model and 0, 2 and 1 by the transistors (tt, ss_cold, ff_hot). The model slips about as often as the ring does there.

## Fitted ring

| Corner | Lock-in above f0 | Lock-in below f0 | Above: K, half-range | Below: K, half-range | Phase 15 MHz off, above (measured, model) | Below (measured, model) |
|---|---|---|---|---|---|---|
| tt | 30.12 MHz | 22.62 MHz | Adler, 30.39 MHz | Adler, 34.72 MHz | 35.9, 29.6 deg | 30.2, 25.6 deg |
| ss_cold | 20.38 MHz | 18.12 MHz | Adler, 22.04 MHz | Adler, 25.28 MHz | 46.3, 42.9 deg | 44.7, 36.4 deg |
| ff_hot | 29.75 MHz | 20.38 MHz | 0.217, 29.75 MHz | Adler, 29.70 MHz | 40.4, 37.3 deg | 36.1, 30.4 deg |

The lock-in ranges come from bisection with 6 steps from 8 to 32 MHz in these runs (4 steps from 12 to 36 MHz in the bench as it now stands). "Adler" means that the half-range measured on that side was smaller than the general equation allows for the phase measured 5 MHz off f0, so the bench kept that phase and took Adler's limit. That happened on five of the six sides: the ring holds a smaller phase near f0 than the equation, fitted to its lock range, would give. The phase 15 MHz off f0 is not fitted and shows what the model misses further out: it reads 3 to 8 degrees less than the ring.

## In CI

The CI run of commit 9f52748 (`runs/ci.md`) ran the bench as it now stands (0.5 us level segments, four bisection steps from 12 to 36 MHz): `model_40` 8.75, 9.13 and 1.55 % and `model_60` 11.03, 7.85 and 3.86 % at tt, ss_cold and ff_hot, with codes 13, 16 and 15. The lock-in ranges read 30.00 and 22.50 MHz at tt, 19.50 and 18.00 MHz at ss_cold, and 28.50 and 19.50 MHz at ff_hot (above and below f0). Each corner took about 1,390 CPU s beside seven other runs.

## Shorter level segments

A run at tt with 0.35 us level segments and four bisection steps from 12 to 36 MHz (commit 3c6f86f, same command) read `error_40_pct` 17.1 and `error_60_pct` 10.5. Its phase 5 MHz below f0 came out smaller, and Adler's limit from it gave a half-range of 32.6 MHz below f0 against 34.7 MHz from the 0.5 us segments, which moved the model's 40 MHz level from -95.5 to -102.9 mV. The segments are back at 0.5 us; the four bisection steps stay.

## CPU time

Total ngspice analysis time of each run, with two to four simulations sharing the machine: 1,083 s (tt), 960 s (ss_cold) and 1,004 s (ff_hot). The six lock-in runs took 420 to 454 s of that, the sweep 180 to 208 s, the level run 214 to 251 s and the transistor run 142 to 176 s. The bench as it now stands runs four lock-in steps and shorter level segments.
