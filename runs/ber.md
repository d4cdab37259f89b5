# Bit error rate against input amplitude, from the chip-level model

`taskset -c 5-7 make model-ber JOBS=3` (`scripts/model_ber.py --jobs 3`) on 2026-12-21 from 21:50 to 22:10 UTC, with the parameters in `model/parameters/` (model bench runs at commit 14f45f7, `runs/model.md`). Each point is 100,000 PRBS7 bits after 8 preamble bits, at the corner's searched code, with the limiter's noise (an estimate from `.noise`: 7.5, 8.5 and 7.6 nV/rtHz at the pin at tt, ss_cold and ff_hot, as the noise deck gave it in those runs) and the comparator's (an estimate too). The amplitude is the larger tone's peak at the pin. The model's step was 4 ns. The figures are in `runs/ber.csv`.

| Amplitude at the pin | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.3 mV | 3.7e-1 | 3.7e-1 | 4.0e-1 |
| 0.5 mV | 2.5e-1 | 3.4e-1 | 3.2e-1 |
| 1 mV | 9.4e-2 | 1.8e-1 | 1.2e-1 |
| 2 mV | 0 in 1e5 | 1.8e-2 | 0 in 1e5 |
| 5 mV | 0 in 1e5 | 0 in 1e5 | 0 in 1e5 |

Below about 2 mV the ring no longer holds lock on the weaker tone between bits, and the errors come from slips more than from noise. The previous record, made with parameters fitted from the lock-in range, read 4.4e-2, 1.7e-1 and 5.9e-2 at 1 mV and 1.4e-4 at 2 mV at ss_cold. The model now fits each side's K from the phases 5 and 15 MHz off f0, and its half-range comes out at 16 to 20 MHz against 18 to 30 MHz of lock-in in the transistors, so it slips more at low input. At 1 mV the model bench's 16-bit comparison read 1, 3 and 2 model errors against 0, 4 and 0 for the transistors. The model agrees with the transistors on its main figure within 14 % at 5 mV; at 1 mV and below it has only those few bits to be checked against.
