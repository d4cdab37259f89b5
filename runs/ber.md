# Bit error rate against input amplitude, from the chip-level model

## Model fitted 7 and 13 MHz off f0, 2026-12-23

`make model-ber JOBS=3` (`scripts/model_ber.py --jobs 3`) on 2026-12-23 from 09:15 UTC, with the parameters in `model/parameters/` (model bench runs of commit ac427e9: each side's phases fitted 7 and 13 MHz off f0, and the detector's skew per leading input, `runs/model.md`). For the last 20 minutes `.ci/run` ran beside it. Everything else is as in the record below. The figures are in `runs/ber.csv`.

| Amplitude at the pin | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.3 mV | 2.3e-1 | 1.8e-1 | 3.3e-1 |
| 0.5 mV | 1.3e-1 | 9.6e-2 | 2.0e-1 |
| 1 mV | 0 in 1e5 | 0 in 1e5 | 5.4e-2 |
| 2 mV | 0 in 1e5 | 0 in 1e5 | 0 in 1e5 |
| 5 mV | 0 in 1e5 | 0 in 1e5 | 0 in 1e5 |

The model still receives 1 mV without error at tt and ss_cold and fails at ff_hot, where the rate went from 7.8e-2 to 5.4e-2. The transistors in the CI run of commit 11766bb made 0, 0 and 3 errors in 32 bits at 1 mV.

## Five-stage limiter, 2026-12-22

`make model-ber JOBS=2` (`scripts/model_ber.py --jobs 2`) on 2026-12-22 from 20:47 UTC, beside the CI run of `runs/ci.md`, with the parameters in `model/parameters/` (model bench runs at commit 1ef37a5, the five-stage limiter with its last load at L = 3 um). The limiter's noise there is 8.47, 8.16 and 10.33 nV/rtHz at the pin at tt, ss_cold and ff_hot, as each corner's noise run gave it. Everything else is as in the record below. The figures are in `runs/ber.csv`.

| Amplitude at the pin | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.3 mV | 2.1e-1 | 2.0e-1 | 3.3e-1 |
| 0.5 mV | 1.2e-1 | 1.1e-1 | 1.9e-1 |
| 1 mV | 0 in 1e5 | 0 in 1e5 | 7.8e-2 |
| 2 mV | 0 in 1e5 | 0 in 1e5 | 0 in 1e5 |
| 5 mV | 0 in 1e5 | 0 in 1e5 | 0 in 1e5 |

With the five-stage limiter the model receives 1 mV without error at tt and ss_cold and fails at ff_hot, as the transistors do in the CI run (0, 0 and 3 errors in 32 bits).

## Three-term bias, 2026-12-21

`taskset -c 5-7 make model-ber JOBS=3` (`scripts/model_ber.py --jobs 3`) on 2026-12-21 from 22:27 to 22:48 UTC, with the parameters in `model/parameters/` (model bench runs at commit dd6b66e on the three-term bias, `runs/model.md`). Each point is 100,000 PRBS7 bits after 8 preamble bits, at the corner's searched code, with the limiter's noise (an estimate from `.noise`: 7.5, 8.5 and 7.6 nV/rtHz at the pin at tt, ss_cold and ff_hot, as the noise deck gave it in those runs) and the comparator's (an estimate too). The amplitude is the larger tone's peak at the pin. The model's step was 4 ns. The figures are in `runs/ber.csv`.

| Amplitude at the pin | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.3 mV | 1.4e-1 | 3.7e-1 | 3.2e-1 |
| 0.5 mV | 1.9e-1 | 3.4e-1 | 1.7e-1 |
| 1 mV | 7.5e-2 | 1.3e-1 | 7.8e-2 |
| 2 mV | 0 in 1e5 | 1.8e-2 | 0 in 1e5 |
| 5 mV | 0 in 1e5 | 0 in 1e5 | 0 in 1e5 |

Below about 2 mV the ring no longer holds lock on the weaker tone between bits, and the errors come from slips more than from noise. At tt the rate at 0.3 mV (1.4e-1) is lower than at 0.5 mV (1.9e-1), which was not traced. The record before the three-term bias, on the ring with the old bias and the model before its edge timing and input levels were mended, read 9.4e-2, 1.8e-1 and 1.2e-1 at 1 mV and 1.8e-2 at 2 mV at ss_cold. At 1 mV the model bench's 16-bit comparison read 2, 2 and 2 model errors against 2, 2 and 0 for the transistors. The model agrees with the transistors on its main figure within 12 % at 5 mV, and at 1 mV and below it has only those few bits to be checked against.
