# Bit error rate against input amplitude, from the chip-level model

`make model-ber` (`scripts/model_ber.py --jobs 6`) on 2026-12-21 from 13:38 UTC, with the parameters in `model/parameters/` (model bench runs at commit 806ba65, `runs/model.md`). Each point is 100,000 PRBS7 bits after 8 preamble bits, at the corner's searched code, with the limiter's noise (an estimate from `.noise`: 7.5, 8.5 and 7.6 nV/rtHz at the pin at tt, ss_cold and ff_hot, as the noise deck gave it in those runs) and the comparator's (an estimate too). The amplitude is the larger tone's peak at the pin. The model's step was 4 ns. On 2000 bits at tt, 4 ns and 1 ns steps gave 692 and 675 errors at 0.3 mV and 329 and 361 at 0.5 mV. The figures are in `runs/ber.csv`.

| Amplitude at the pin | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.3 mV | 3.6e-1 | 3.7e-1 | 3.8e-1 |
| 0.5 mV | 1.8e-1 | 3.4e-1 | 2.0e-1 |
| 1 mV | 4.4e-2 | 1.7e-1 | 5.9e-2 |
| 2 mV | 0 in 1e5 | 1.4e-4 | 0 in 1e5 |
| 5 mV | 0 in 1e5 | 0 in 1e5 | 0 in 1e5 |

Below about 1 mV the ring no longer holds lock on the weaker tone between bits, and the errors come from slips more than from noise. At 1 mV the model bench's 16-bit comparison read 1, 3 and 1 model errors against 0, 2 and 1 for the transistors, and the rx deck's stretch row `rx_1mv` read 0, 2 and 2 errors in 32 bits on transistors. The model agrees with the transistors on its main figure within 11 % at 5 mV; at 1 mV and below it has only those few bits to be checked against.
