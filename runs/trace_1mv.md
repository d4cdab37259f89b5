# Lock trace at 1 mV

## Five-stage limiter, 2026-12-22

The run below is on commit e99fb72, whose circuits are those of the CI run of 8d23676. At tt and ss_cold every bit is right. At ff_hot the three errors fall among the 40 MHz bits, whose bit-centre levels come up to -3.4, +53.0 and -43.7 mV in bits 11, 15 and 18. On the 40 MHz tone the limiter reaches only 47 % of the supply (about 0.5 to 1.5 V on 0.90 mV at the pin), against 60 % on the 60 MHz tone. The ring, free-running at 49.25 MHz (code 12), then fails to hold the 40 MHz tone in any data bit and slips at 43 to 50 MHz, with a phase spread of up to 93 degrees in a bit. Where a slip falls at the bit centre the filter's level reaches zero or above. The cause is the limiter's gain at 40 MHz at ff_hot, the lowest of its band (54.7 dB), where its high-pass sections sit highest with the resistor and MIM low. More gain at the low edge of the band at ff_hot, or sections set lower at that corner, is what the next attempt must give.

Made by `bash scripts/trace_1mv.sh`, the script of `make trace-1mv`, on 2026-12-22: the rx deck at `--at vin_mv=1` at each CI corner, its own search included, traced bit by bit by `scripts/lock_trace.py` over the settled middle 100 ns of each bit. A ring counted off the tone runs more than 1 MHz from it over that window.

### tt

    bit_errors = 0
    input_mv = 0.977535
    code = 14
    low_one_mv = 124.141
    high_zero_mv = -134.095

40 MHz: least limiter swing 82 % of the supply, ring off the tone by over 1 MHz in 0 of 19 data bits
60 MHz: least limiter swing 87 % of the supply, ring off the tone by over 1 MHz in 0 of 13 data bits
| Bit | Tone | rx_in peak | lim low..high | ref | ring | ring phase, spread | bit-centre level |
|---|---|---|---|---|---|---|---|
| -8 | 60 MHz | 0.98 mV | 0.10..1.69 V | 60.2 MHz | 59.8 MHz | 27, 5 deg | 132.4 mV |
| -7 | 40 MHz | 0.91 mV | 0.13..1.65 V | 39.5 MHz | 40.0 MHz | -29, 6 deg | -154.4 mV |
| -6 | 60 MHz | 0.97 mV | 0.10..1.69 V | 59.9 MHz | 60.0 MHz | 26, 2 deg | 133.9 mV |
| -5 | 40 MHz | 0.91 mV | 0.14..1.64 V | 39.8 MHz | 40.0 MHz | -29, 3 deg | -139.6 mV |
| -4 | 60 MHz | 0.97 mV | 0.09..1.69 V | 59.6 MHz | 59.8 MHz | 27, 2 deg | 142.0 mV |
| -3 | 40 MHz | 0.91 mV | 0.15..1.68 V | 39.6 MHz | 40.4 MHz | -39, 9 deg | -178.1 mV |
| -2 | 60 MHz | 0.98 mV | 0.11..1.69 V | 59.9 MHz | 60.0 MHz | 26, 2 deg | 138.4 mV |
| -1 | 40 MHz | 0.91 mV | 0.12..1.64 V | 40.0 MHz | 40.0 MHz | -36, 2 deg | -179.5 mV |
| 0 | 60 MHz | 0.97 mV | 0.11..1.69 V | 60.6 MHz | 60.2 MHz | 26, 5 deg | 140.3 mV |
| 1 | 60 MHz | 0.98 mV | 0.10..1.69 V | 59.7 MHz | 60.0 MHz | 28, 4 deg | 156.5 mV |
| 2 | 60 MHz | 0.98 mV | 0.10..1.70 V | 59.9 MHz | 60.0 MHz | 26, 5 deg | 154.0 mV |
| 3 | 60 MHz | 0.97 mV | 0.10..1.70 V | 60.0 MHz | 60.1 MHz | 26, 4 deg | 131.6 mV |
| 4 | 60 MHz | 0.97 mV | 0.09..1.69 V | 60.1 MHz | 60.3 MHz | 27, 3 deg | 149.7 mV |
| 5 | 60 MHz | 0.98 mV | 0.08..1.70 V | 60.3 MHz | 60.1 MHz | 26, 5 deg | 145.5 mV |
| 6 | 60 MHz | 0.97 mV | 0.09..1.70 V | 59.8 MHz | 60.1 MHz | 25, 4 deg | 147.3 mV |
| 7 | 40 MHz | 0.91 mV | 0.13..1.65 V | 39.7 MHz | 40.1 MHz | -29, 3 deg | -132.1 mV |
| 8 | 40 MHz | 0.91 mV | 0.15..1.68 V | 39.7 MHz | 40.0 MHz | -38, 5 deg | -192.5 mV |
| 9 | 40 MHz | 0.90 mV | 0.15..1.67 V | 40.1 MHz | 40.6 MHz | -39, 5 deg | -175.8 mV |
| 10 | 40 MHz | 0.91 mV | 0.12..1.68 V | 39.9 MHz | 39.9 MHz | -38, 8 deg | -194.9 mV |
| 11 | 40 MHz | 0.91 mV | 0.15..1.65 V | 39.6 MHz | 39.9 MHz | -30, 3 deg | -158.6 mV |
| 12 | 40 MHz | 0.91 mV | 0.14..1.65 V | 39.8 MHz | 40.2 MHz | -45, 7 deg | -223.9 mV |
| 13 | 60 MHz | 0.98 mV | 0.09..1.69 V | 60.1 MHz | 60.4 MHz | 28, 5 deg | 152.0 mV |
| 14 | 40 MHz | 0.91 mV | 0.14..1.65 V | 39.7 MHz | 39.9 MHz | -29, 7 deg | -143.8 mV |
| 15 | 40 MHz | 0.91 mV | 0.15..1.65 V | 40.1 MHz | 39.8 MHz | -34, 7 deg | -175.5 mV |
| 16 | 40 MHz | 0.91 mV | 0.15..1.69 V | 40.2 MHz | 40.4 MHz | -36, 5 deg | -172.5 mV |
| 17 | 40 MHz | 0.91 mV | 0.15..1.63 V | 39.8 MHz | 39.9 MHz | -33, 2 deg | -175.6 mV |
| 18 | 40 MHz | 0.91 mV | 0.15..1.63 V | 39.9 MHz | 40.0 MHz | -32, 4 deg | -165.2 mV |
| 19 | 60 MHz | 0.98 mV | 0.08..1.68 V | 59.6 MHz | 59.9 MHz | 30, 6 deg | 145.7 mV |
| 20 | 60 MHz | 0.97 mV | 0.11..1.68 V | 60.5 MHz | 60.3 MHz | 26, 3 deg | 139.0 mV |
| 21 | 40 MHz | 0.91 mV | 0.15..1.67 V | 40.2 MHz | 40.2 MHz | -34, 9 deg | -164.9 mV |
| 22 | 40 MHz | 0.91 mV | 0.14..1.63 V | 39.3 MHz | 39.8 MHz | -25, 9 deg | -142.2 mV |
| 23 | 40 MHz | 0.91 mV | 0.13..1.66 V | 39.3 MHz | 39.7 MHz | -34, 9 deg | -189.5 mV |
| 24 | 40 MHz | 0.91 mV | 0.13..1.64 V | 39.9 MHz | 40.2 MHz | -36, 7 deg | -173.7 mV |
| 25 | 60 MHz | 0.98 mV | 0.09..1.69 V | 59.2 MHz | 60.1 MHz | 27, 8 deg | 155.0 mV |
| 26 | 40 MHz | 0.91 mV | 0.14..1.69 V | 39.5 MHz | 39.7 MHz | -29, 6 deg | -165.7 mV |
| 27 | 60 MHz | 0.97 mV | 0.10..1.69 V | 60.0 MHz | 60.1 MHz | 26, 3 deg | 128.2 mV |
| 28 | 40 MHz | 0.91 mV | 0.11..1.65 V | 39.6 MHz | 40.3 MHz | -31, 5 deg | -145.5 mV |
| 29 | 40 MHz | 0.91 mV | 0.15..1.63 V | 40.1 MHz | 40.2 MHz | -32, 5 deg | -153.1 mV |
| 30 | 40 MHz | 0.91 mV | 0.12..1.69 V | 39.9 MHz | 39.9 MHz | -32, 9 deg | -178.1 mV |
| 31 | 60 MHz | 0.97 mV | 0.09..1.69 V | 60.1 MHz | 59.9 MHz | 26, 3 deg | 134.5 mV |

### ss_cold

    bit_errors = 0
    input_mv = 0.979066
    code = 22
    low_one_mv = 122.788
    high_zero_mv = -72.528

40 MHz: least limiter swing 91 % of the supply, ring off the tone by over 1 MHz in 0 of 19 data bits
60 MHz: least limiter swing 93 % of the supply, ring off the tone by over 1 MHz in 0 of 13 data bits
| Bit | Tone | rx_in peak | lim low..high | ref | ring | ring phase, spread | bit-centre level |
|---|---|---|---|---|---|---|---|
| -8 | 60 MHz | 0.98 mV | 0.03..1.54 V | 60.4 MHz | 59.9 MHz | 28, 6 deg | 128.2 mV |
| -7 | 40 MHz | 0.91 mV | 0.04..1.53 V | 39.5 MHz | 39.8 MHz | -21, 3 deg | -90.3 mV |
| -6 | 60 MHz | 0.98 mV | 0.03..1.54 V | 59.9 MHz | 60.0 MHz | 28, 3 deg | 124.3 mV |
| -5 | 40 MHz | 0.91 mV | 0.05..1.53 V | 39.7 MHz | 40.3 MHz | -29, 8 deg | -101.0 mV |
| -4 | 60 MHz | 0.98 mV | 0.03..1.54 V | 59.8 MHz | 59.9 MHz | 28, 2 deg | 127.6 mV |
| -3 | 40 MHz | 0.91 mV | 0.05..1.53 V | 39.9 MHz | 40.0 MHz | -21, 8 deg | -88.1 mV |
| -2 | 60 MHz | 0.98 mV | 0.03..1.54 V | 59.9 MHz | 60.0 MHz | 28, 2 deg | 128.1 mV |
| -1 | 40 MHz | 0.91 mV | 0.04..1.53 V | 40.5 MHz | 40.1 MHz | -27, 3 deg | -104.8 mV |
| 0 | 60 MHz | 0.98 mV | 0.04..1.54 V | 60.6 MHz | 60.2 MHz | 30, 4 deg | 133.7 mV |
| 1 | 60 MHz | 0.98 mV | 0.03..1.54 V | 59.7 MHz | 60.0 MHz | 28, 5 deg | 138.3 mV |
| 2 | 60 MHz | 0.98 mV | 0.04..1.54 V | 60.0 MHz | 59.9 MHz | 27, 3 deg | 137.7 mV |
| 3 | 60 MHz | 0.98 mV | 0.03..1.54 V | 60.1 MHz | 60.1 MHz | 29, 3 deg | 135.2 mV |
| 4 | 60 MHz | 0.98 mV | 0.03..1.54 V | 60.2 MHz | 60.2 MHz | 28, 3 deg | 136.1 mV |
| 5 | 60 MHz | 0.98 mV | 0.03..1.54 V | 60.2 MHz | 60.1 MHz | 28, 5 deg | 136.4 mV |
| 6 | 60 MHz | 0.98 mV | 0.03..1.54 V | 59.9 MHz | 60.0 MHz | 27, 2 deg | 135.9 mV |
| 7 | 40 MHz | 0.91 mV | 0.04..1.53 V | 39.7 MHz | 39.9 MHz | -20, 11 deg | -72.9 mV |
| 8 | 40 MHz | 0.91 mV | 0.04..1.54 V | 40.2 MHz | 40.1 MHz | -27, 10 deg | -112.6 mV |
| 9 | 40 MHz | 0.91 mV | 0.04..1.54 V | 40.1 MHz | 40.4 MHz | -30, 4 deg | -116.5 mV |
| 10 | 40 MHz | 0.91 mV | 0.04..1.53 V | 40.4 MHz | 40.0 MHz | -25, 8 deg | -101.0 mV |
| 11 | 40 MHz | 0.91 mV | 0.04..1.53 V | 40.2 MHz | 40.0 MHz | -27, 1 deg | -112.7 mV |
| 12 | 40 MHz | 0.92 mV | 0.05..1.53 V | 39.8 MHz | 39.8 MHz | -26, 4 deg | -118.3 mV |
| 13 | 60 MHz | 0.98 mV | 0.03..1.54 V | 60.1 MHz | 60.4 MHz | 30, 3 deg | 140.6 mV |
| 14 | 40 MHz | 0.91 mV | 0.05..1.53 V | 40.2 MHz | 40.0 MHz | -24, 6 deg | -100.0 mV |
| 15 | 40 MHz | 0.92 mV | 0.04..1.53 V | 39.8 MHz | 39.8 MHz | -23, 6 deg | -105.7 mV |
| 16 | 40 MHz | 0.91 mV | 0.04..1.54 V | 39.3 MHz | 40.1 MHz | -23, 5 deg | -101.4 mV |
| 17 | 40 MHz | 0.91 mV | 0.04..1.53 V | 39.6 MHz | 39.8 MHz | -23, 2 deg | -110.2 mV |
| 18 | 40 MHz | 0.92 mV | 0.04..1.53 V | 39.6 MHz | 40.0 MHz | -25, 9 deg | -114.7 mV |
| 19 | 60 MHz | 0.98 mV | 0.03..1.54 V | 59.6 MHz | 60.0 MHz | 30, 5 deg | 125.1 mV |
| 20 | 60 MHz | 0.98 mV | 0.04..1.54 V | 60.4 MHz | 60.3 MHz | 28, 3 deg | 138.7 mV |
| 21 | 40 MHz | 0.91 mV | 0.04..1.53 V | 40.2 MHz | 40.1 MHz | -25, 13 deg | -106.0 mV |
| 22 | 40 MHz | 0.91 mV | 0.04..1.53 V | 40.4 MHz | 39.9 MHz | -26, 2 deg | -115.1 mV |
| 23 | 40 MHz | 0.91 mV | 0.04..1.53 V | 40.3 MHz | 40.0 MHz | -28, 5 deg | -121.3 mV |
| 24 | 40 MHz | 0.91 mV | 0.04..1.53 V | 39.9 MHz | 39.9 MHz | -24, 7 deg | -116.8 mV |
| 25 | 60 MHz | 0.98 mV | 0.03..1.54 V | 59.4 MHz | 60.1 MHz | 29, 6 deg | 139.8 mV |
| 26 | 40 MHz | 0.91 mV | 0.04..1.53 V | 39.9 MHz | 39.9 MHz | -24, 6 deg | -108.2 mV |
| 27 | 60 MHz | 0.98 mV | 0.03..1.54 V | 59.9 MHz | 60.0 MHz | 28, 3 deg | 126.2 mV |
| 28 | 40 MHz | 0.91 mV | 0.04..1.53 V | 40.2 MHz | 40.3 MHz | -27, 2 deg | -95.0 mV |
| 29 | 40 MHz | 0.91 mV | 0.05..1.53 V | 40.4 MHz | 40.4 MHz | -29, 2 deg | -109.7 mV |
| 30 | 40 MHz | 0.91 mV | 0.04..1.54 V | 39.7 MHz | 40.1 MHz | -26, 7 deg | -113.1 mV |
| 31 | 60 MHz | 0.97 mV | 0.03..1.54 V | 60.0 MHz | 59.9 MHz | 28, 1 deg | 128.7 mV |

### ff_hot

    bit_errors = 3
    input_mv = 0.97491
    code = 12
    low_one_mv = 220.855
    high_zero_mv = 82.4278

40 MHz: least limiter swing 47 % of the supply, ring off the tone by over 1 MHz in 19 of 19 data bits
60 MHz: least limiter swing 60 % of the supply, ring off the tone by over 1 MHz in 2 of 13 data bits
| Bit | Tone | rx_in peak | lim low..high | ref | ring | ring phase, spread | bit-centre level |
|---|---|---|---|---|---|---|---|
| -8 | 60 MHz | 0.98 mV | 0.37..1.59 V | 60.0 MHz | 59.5 MHz | 51, 5 deg | 278.4 mV |
| -7 | 40 MHz | 0.90 mV | 0.49..1.51 V | 39.5 MHz | 46.1 MHz | -132, 56 deg | -593.2 mV |
| -6 | 60 MHz | 0.97 mV | 0.37..1.57 V | 60.0 MHz | 59.6 MHz | 50, 5 deg | 274.2 mV |
| -5 | 40 MHz | 0.91 mV | 0.43..1.42 V | 39.5 MHz | 45.9 MHz | -125, 58 deg | -546.3 mV |
| -4 | 60 MHz | 0.97 mV | 0.37..1.56 V | 59.8 MHz | 59.5 MHz | 51, 7 deg | 295.9 mV |
| -3 | 40 MHz | 0.90 mV | 0.46..1.55 V | 52.6 MHz | 47.2 MHz | -36, 81 deg | -485.2 mV |
| -2 | 60 MHz | 0.97 mV | 0.37..1.60 V | 59.9 MHz | 59.7 MHz | 49, 4 deg | 283.5 mV |
| -1 | 40 MHz | 0.90 mV | 0.41..1.47 V | 40.0 MHz | 44.5 MHz | -122, 41 deg | -557.3 mV |
| 0 | 60 MHz | 0.97 mV | 0.36..1.62 V | 60.5 MHz | 59.7 MHz | 48, 8 deg | 283.4 mV |
| 1 | 60 MHz | 0.97 mV | 0.34..1.58 V | 59.9 MHz | 60.1 MHz | 58, 5 deg | 349.7 mV |
| 2 | 60 MHz | 0.97 mV | 0.35..1.61 V | 60.2 MHz | 60.0 MHz | 55, 6 deg | 333.6 mV |
| 3 | 60 MHz | 0.97 mV | 0.37..1.63 V | 60.1 MHz | 60.1 MHz | 50, 5 deg | 271.3 mV |
| 4 | 60 MHz | 0.97 mV | 0.32..1.61 V | 60.2 MHz | 60.3 MHz | 54, 5 deg | 321.2 mV |
| 5 | 60 MHz | 0.97 mV | 0.30..1.58 V | 60.3 MHz | 60.0 MHz | 53, 5 deg | 305.8 mV |
| 6 | 60 MHz | 0.97 mV | 0.36..1.63 V | 60.2 MHz | 60.1 MHz | 55, 4 deg | 322.8 mV |
| 7 | 40 MHz | 0.90 mV | 0.48..1.60 V | 39.6 MHz | 45.5 MHz | -123, 53 deg | -541.2 mV |
| 8 | 40 MHz | 0.90 mV | 0.54..1.50 V | 39.8 MHz | 49.7 MHz | -56, 89 deg | -575.9 mV |
| 9 | 40 MHz | 0.90 mV | 0.46..1.48 V | 40.6 MHz | 44.0 MHz | -57, 38 deg | -223.6 mV |
| 10 | 40 MHz | 0.91 mV | 0.44..1.56 V | 39.7 MHz | 48.0 MHz | -135, 70 deg | -661.5 mV |
| 11 | 40 MHz | 0.91 mV | 0.50..1.50 V | 39.5 MHz | 49.1 MHz | -58, 87 deg | -3.4 mV |
| 12 | 40 MHz | 0.91 mV | 0.50..1.47 V | 39.7 MHz | 43.8 MHz | -98, 43 deg | -354.0 mV |
| 13 | 60 MHz | 0.97 mV | 0.34..1.59 V | 60.4 MHz | 60.0 MHz | 55, 8 deg | 316.7 mV |
| 14 | 40 MHz | 0.90 mV | 0.49..1.53 V | 39.1 MHz | 45.6 MHz | -121, 61 deg | -543.6 mV |
| 15 | 40 MHz | 0.91 mV | 0.47..1.46 V | 40.2 MHz | 49.5 MHz | -20, 93 deg | 53.0 mV |
| 16 | 40 MHz | 0.91 mV | 0.45..1.53 V | 40.5 MHz | 43.3 MHz | -82, 15 deg | -359.8 mV |
| 17 | 40 MHz | 0.91 mV | 0.55..1.48 V | 39.9 MHz | 47.3 MHz | -132, 66 deg | -603.8 mV |
| 18 | 40 MHz | 0.91 mV | 0.51..1.46 V | 39.8 MHz | 49.1 MHz | -46, 86 deg | -43.7 mV |
| 19 | 60 MHz | 0.97 mV | 0.33..1.56 V | 59.8 MHz | 59.0 MHz | 49, 9 deg | 259.0 mV |
| 20 | 60 MHz | 0.97 mV | 0.38..1.58 V | 60.5 MHz | 60.2 MHz | 54, 3 deg | 313.0 mV |
| 21 | 40 MHz | 0.91 mV | 0.47..1.48 V | 40.7 MHz | 45.9 MHz | -128, 51 deg | -524.5 mV |
| 22 | 40 MHz | 0.91 mV | 0.52..1.46 V | 39.7 MHz | 49.8 MHz | -58, 84 deg | -599.1 mV |
| 23 | 40 MHz | 0.90 mV | 0.50..1.53 V | 38.8 MHz | 43.5 MHz | -62, 51 deg | -293.3 mV |
| 24 | 40 MHz | 0.91 mV | 0.44..1.47 V | 40.5 MHz | 46.9 MHz | -130, 60 deg | -547.3 mV |
| 25 | 60 MHz | 0.97 mV | 0.34..1.57 V | 60.3 MHz | 59.8 MHz | 56, 5 deg | 324.2 mV |
| 26 | 40 MHz | 0.90 mV | 0.52..1.61 V | 39.1 MHz | 45.2 MHz | -123, 56 deg | -537.1 mV |
| 27 | 60 MHz | 0.97 mV | 0.36..1.62 V | 60.0 MHz | 59.8 MHz | 48, 5 deg | 257.9 mV |
| 28 | 40 MHz | 0.90 mV | 0.40..1.49 V | 39.9 MHz | 43.2 MHz | -94, 34 deg | -414.4 mV |
| 29 | 40 MHz | 0.91 mV | 0.50..1.45 V | 39.8 MHz | 49.9 MHz | -102, 88 deg | -426.0 mV |
| 30 | 40 MHz | 0.90 mV | 0.44..1.51 V | 39.7 MHz | 47.3 MHz | -30, 82 deg | -152.0 mV |
| 31 | 60 MHz | 0.97 mV | 0.36..1.61 V | 60.0 MHz | 58.9 MHz | 42, 12 deg | 230.0 mV |

## Three-stage limiter

## Landed design (before the limiter for 1 mV), 2026-12-22

The rx deck at `--at vin_mv=1` at each CI corner on the circuits of commit 07000a3 (those of 7b3d4c5, with the `en` ports not yet used), its own search included, run through a copy of the deck that wrote ten signals. Its trace was cut to `scripts/lock_trace.py`'s seven signals and traced bit by bit over the settled middle 100 ns of each bit. A ring counted off the tone runs more than 1 MHz from it over that window.

### tt

    bit_errors = 1
    input_mv = 0.991711
    code = 14
    low_one_mv = 119.269
    high_zero_mv = 179.115

40 MHz: least limiter swing 59 % of the supply, ring off the tone by over 1 MHz in 17 of 19 data bits
60 MHz: least limiter swing 61 % of the supply, ring off the tone by over 1 MHz in 10 of 13 data bits
| Bit | Tone | rx_in peak | lim low..high | ref | ring | ring phase, spread | bit-centre level |
|---|---|---|---|---|---|---|---|
| -8 | 60 MHz | 0.99 mV | 0.30..1.46 V | 59.9 MHz | 55.2 MHz | 142, 55 deg | 641.8 mV |
| -7 | 40 MHz | 0.94 mV | 0.29..1.44 V | 40.0 MHz | 41.2 MHz | -83, 9 deg | -382.5 mV |
| -6 | 60 MHz | 0.99 mV | 0.30..1.43 V | 59.9 MHz | 58.8 MHz | 79, 10 deg | 377.5 mV |
| -5 | 40 MHz | 0.94 mV | 0.33..1.46 V | 40.1 MHz | 41.5 MHz | -82, 4 deg | -351.4 mV |
| -4 | 60 MHz | 0.99 mV | 0.31..1.42 V | 59.7 MHz | 58.0 MHz | 81, 18 deg | 360.1 mV |
| -3 | 40 MHz | 0.94 mV | 0.29..1.48 V | 39.6 MHz | 48.7 MHz | -11, 60 deg | -27.6 mV |
| -2 | 60 MHz | 0.99 mV | 0.33..1.42 V | 60.2 MHz | 58.9 MHz | 78, 13 deg | 366.3 mV |
| -1 | 40 MHz | 0.93 mV | 0.32..1.47 V | 40.3 MHz | 41.4 MHz | -78, 8 deg | -324.1 mV |
| 0 | 60 MHz | 0.99 mV | 0.32..1.47 V | 60.1 MHz | 58.4 MHz | 89, 14 deg | 420.8 mV |
| 1 | 60 MHz | 0.99 mV | 0.32..1.43 V | 60.1 MHz | 57.5 MHz | 66, 22 deg | 308.3 mV |
| 2 | 60 MHz | 0.99 mV | 0.30..1.41 V | 59.9 MHz | 51.4 MHz | 29, 43 deg | 289.1 mV |
| 3 | 60 MHz | 0.99 mV | 0.31..1.43 V | 60.0 MHz | 52.1 MHz | 34, 68 deg | 111.8 mV |
| 4 | 60 MHz | 0.99 mV | 0.31..1.44 V | 60.1 MHz | 51.8 MHz | 115, 87 deg | 517.1 mV |
| 5 | 60 MHz | 0.99 mV | 0.31..1.42 V | 60.3 MHz | 58.1 MHz | 120, 13 deg | 575.6 mV |
| 6 | 60 MHz | 0.99 mV | 0.33..1.45 V | 59.6 MHz | 59.4 MHz | 99, 9 deg | 509.1 mV |
| 7 | 40 MHz | 0.94 mV | 0.33..1.43 V | 39.9 MHz | 41.4 MHz | -73, 7 deg | -303.3 mV |
| 8 | 40 MHz | 0.93 mV | 0.31..1.45 V | 39.5 MHz | 41.6 MHz | -70, 17 deg | -273.1 mV |
| 9 | 40 MHz | 0.94 mV | 0.29..1.44 V | 39.6 MHz | 41.7 MHz | -78, 13 deg | -327.4 mV |
| 10 | 40 MHz | 0.93 mV | 0.29..1.44 V | 39.8 MHz | 42.3 MHz | -62, 15 deg | -229.2 mV |
| 11 | 40 MHz | 0.93 mV | 0.26..1.47 V | 40.1 MHz | 46.6 MHz | -34, 34 deg | -85.3 mV |
| 12 | 40 MHz | 0.94 mV | 0.30..1.42 V | 40.0 MHz | 49.6 MHz | -1, 87 deg | -310.1 mV |
| 13 | 60 MHz | 0.99 mV | 0.33..1.45 V | 60.4 MHz | 57.9 MHz | 94, 22 deg | 429.4 mV |
| 14 | 40 MHz | 0.94 mV | 0.28..1.49 V | 40.0 MHz | 40.8 MHz | -74, 5 deg | -343.1 mV |
| 15 | 40 MHz | 0.94 mV | 0.35..1.41 V | 39.7 MHz | 46.8 MHz | -38, 42 deg | -116.1 mV |
| 16 | 40 MHz | 0.94 mV | 0.33..1.45 V | 39.8 MHz | 42.4 MHz | -57, 11 deg | -196.9 mV |
| 17 | 40 MHz | 0.93 mV | 0.33..1.44 V | 40.0 MHz | 49.5 MHz | 7, 75 deg | 190.0 mV |
| 18 | 40 MHz | 0.94 mV | 0.32..1.45 V | 40.1 MHz | 47.7 MHz | -160, 82 deg | -540.8 mV |
| 19 | 60 MHz | 0.99 mV | 0.33..1.43 V | 60.2 MHz | 59.1 MHz | 82, 9 deg | 399.5 mV |
| 20 | 60 MHz | 0.99 mV | 0.32..1.44 V | 60.5 MHz | 50.9 MHz | 25, 55 deg | 226.6 mV |
| 21 | 40 MHz | 0.93 mV | 0.27..1.42 V | 40.1 MHz | 41.4 MHz | -75, 11 deg | -307.4 mV |
| 22 | 40 MHz | 0.94 mV | 0.31..1.44 V | 40.4 MHz | 47.8 MHz | -22, 47 deg | -130.2 mV |
| 23 | 40 MHz | 0.94 mV | 0.30..1.47 V | 40.1 MHz | 49.6 MHz | -8, 83 deg | -344.1 mV |
| 24 | 40 MHz | 0.94 mV | 0.29..1.41 V | 40.4 MHz | 50.0 MHz | 4, 85 deg | -318.5 mV |
| 25 | 60 MHz | 0.99 mV | 0.32..1.43 V | 59.9 MHz | 58.6 MHz | 91, 13 deg | 431.7 mV |
| 26 | 40 MHz | 0.94 mV | 0.32..1.43 V | 40.3 MHz | 42.1 MHz | -78, 5 deg | -299.6 mV |
| 27 | 60 MHz | 0.99 mV | 0.30..1.41 V | 60.3 MHz | 58.3 MHz | 74, 19 deg | 335.0 mV |
| 28 | 40 MHz | 0.94 mV | 0.32..1.46 V | 40.2 MHz | 40.9 MHz | -77, 7 deg | -344.2 mV |
| 29 | 40 MHz | 0.94 mV | 0.33..1.45 V | 39.8 MHz | 47.1 MHz | -31, 40 deg | -178.5 mV |
| 30 | 40 MHz | 0.94 mV | 0.28..1.41 V | 40.2 MHz | 49.7 MHz | 21, 88 deg | -240.2 mV |
| 31 | 60 MHz | 0.99 mV | 0.33..1.43 V | 59.5 MHz | 59.1 MHz | 82, 7 deg | 391.0 mV |

### ss_cold

    bit_errors = 2
    input_mv = 0.991899
    code = 23
    low_one_mv = 99.0102
    high_zero_mv = -18.8552

40 MHz: least limiter swing 45 % of the supply, ring off the tone by over 1 MHz in 19 of 19 data bits
60 MHz: least limiter swing 45 % of the supply, ring off the tone by over 1 MHz in 13 of 13 data bits
| Bit | Tone | rx_in peak | lim low..high | ref | ring | ring phase, spread | bit-centre level |
|---|---|---|---|---|---|---|---|
| -8 | 60 MHz | 0.99 mV | 0.39..1.18 V | 60.0 MHz | 51.6 MHz | 133, 80 deg | 407.3 mV |
| -7 | 40 MHz | 0.94 mV | 0.32..1.18 V | 40.2 MHz | 50.8 MHz | 75, 91 deg | -58.5 mV |
| -6 | 60 MHz | 0.99 mV | 0.38..1.15 V | 59.9 MHz | 52.3 MHz | 99, 72 deg | 237.2 mV |
| -5 | 40 MHz | 0.94 mV | 0.38..1.20 V | 40.2 MHz | 50.8 MHz | 67, 89 deg | -124.2 mV |
| -4 | 60 MHz | 0.99 mV | 0.38..1.14 V | 59.6 MHz | 51.6 MHz | 92, 59 deg | 110.5 mV |
| -3 | 40 MHz | 0.94 mV | 0.35..1.22 V | 39.7 MHz | 50.5 MHz | 34, 93 deg | -155.6 mV |
| -2 | 60 MHz | 0.99 mV | 0.40..1.13 V | 60.3 MHz | 51.8 MHz | 75, 56 deg | 183.1 mV |
| -1 | 40 MHz | 0.94 mV | 0.39..1.23 V | 40.4 MHz | 50.6 MHz | 34, 90 deg | -199.7 mV |
| 0 | 60 MHz | 0.99 mV | 0.40..1.20 V | 60.2 MHz | 51.3 MHz | 60, 59 deg | 106.2 mV |
| 1 | 60 MHz | 0.99 mV | 0.40..1.16 V | 60.1 MHz | 50.0 MHz | -22, 91 deg | 378.3 mV |
| 2 | 60 MHz | 0.99 mV | 0.38..1.14 V | 59.8 MHz | 50.9 MHz | 157, 93 deg | 417.1 mV |
| 3 | 60 MHz | 0.99 mV | 0.39..1.15 V | 59.9 MHz | 51.5 MHz | 133, 80 deg | 403.8 mV |
| 4 | 60 MHz | 0.99 mV | 0.39..1.17 V | 60.2 MHz | 52.3 MHz | 88, 49 deg | 142.6 mV |
| 5 | 60 MHz | 0.99 mV | 0.39..1.14 V | 60.3 MHz | 50.3 MHz | 22, 71 deg | 198.6 mV |
| 6 | 60 MHz | 0.99 mV | 0.40..1.17 V | 59.6 MHz | 50.2 MHz | -77, 84 deg | 310.5 mV |
| 7 | 40 MHz | 0.94 mV | 0.39..1.17 V | 39.9 MHz | 49.6 MHz | -137, 85 deg | -269.5 mV |
| 8 | 40 MHz | 0.94 mV | 0.38..1.18 V | 39.8 MHz | 47.7 MHz | -69, 66 deg | -168.5 mV |
| 9 | 40 MHz | 0.94 mV | 0.34..1.16 V | 39.5 MHz | 49.2 MHz | -68, 71 deg | -137.3 mV |
| 10 | 40 MHz | 0.94 mV | 0.35..1.17 V | 39.8 MHz | 48.7 MHz | -62, 65 deg | -118.5 mV |
| 11 | 40 MHz | 0.94 mV | 0.29..1.21 V | 40.3 MHz | 49.1 MHz | -57, 62 deg | -63.0 mV |
| 12 | 40 MHz | 0.94 mV | 0.34..1.15 V | 40.0 MHz | 49.0 MHz | -48, 69 deg | -32.0 mV |
| 13 | 60 MHz | 0.99 mV | 0.41..1.19 V | 60.4 MHz | 50.6 MHz | -170, 89 deg | 518.8 mV |
| 14 | 40 MHz | 0.94 mV | 0.33..1.24 V | 40.0 MHz | 50.1 MHz | -166, 92 deg | -328.8 mV |
| 15 | 40 MHz | 0.94 mV | 0.41..1.14 V | 39.7 MHz | 50.2 MHz | 177, 90 deg | -304.6 mV |
| 16 | 40 MHz | 0.94 mV | 0.38..1.17 V | 39.9 MHz | 50.0 MHz | -155, 88 deg | -292.8 mV |
| 17 | 40 MHz | 0.94 mV | 0.39..1.17 V | 40.0 MHz | 49.6 MHz | -130, 86 deg | -259.4 mV |
| 18 | 40 MHz | 0.94 mV | 0.38..1.20 V | 40.0 MHz | 47.8 MHz | -79, 66 deg | -203.7 mV |
| 19 | 60 MHz | 0.99 mV | 0.39..1.17 V | 60.3 MHz | 50.9 MHz | 111, 90 deg | 463.3 mV |
| 20 | 60 MHz | 0.99 mV | 0.40..1.16 V | 60.5 MHz | 51.1 MHz | 111, 90 deg | 376.3 mV |
| 21 | 40 MHz | 0.94 mV | 0.33..1.15 V | 40.4 MHz | 50.6 MHz | 116, 92 deg | -464.6 mV |
| 22 | 40 MHz | 0.94 mV | 0.37..1.15 V | 40.4 MHz | 50.5 MHz | 104, 90 deg | -428.9 mV |
| 23 | 40 MHz | 0.94 mV | 0.35..1.19 V | 40.1 MHz | 50.4 MHz | 119, 92 deg | -402.4 mV |
| 24 | 40 MHz | 0.94 mV | 0.35..1.13 V | 40.6 MHz | 50.4 MHz | 158, 87 deg | -393.4 mV |
| 25 | 60 MHz | 0.99 mV | 0.41..1.15 V | 59.8 MHz | 50.7 MHz | 130, 87 deg | 471.6 mV |
| 26 | 40 MHz | 0.94 mV | 0.38..1.17 V | 40.5 MHz | 50.6 MHz | 116, 89 deg | -443.7 mV |
| 27 | 60 MHz | 0.99 mV | 0.39..1.14 V | 60.2 MHz | 52.0 MHz | 119, 79 deg | 334.2 mV |
| 28 | 40 MHz | 0.94 mV | 0.38..1.19 V | 40.3 MHz | 50.7 MHz | 55, 92 deg | -105.9 mV |
| 29 | 40 MHz | 0.94 mV | 0.38..1.19 V | 40.0 MHz | 50.6 MHz | 89, 92 deg | -61.6 mV |
| 30 | 40 MHz | 0.94 mV | 0.32..1.15 V | 40.2 MHz | 50.5 MHz | 124, 89 deg | -446.3 mV |
| 31 | 60 MHz | 0.99 mV | 0.42..1.15 V | 59.4 MHz | 51.9 MHz | 118, 77 deg | 355.2 mV |

### ff_hot

    bit_errors = 7
    input_mv = 0.990779
    code = 11
    low_one_mv = -51.5458
    high_zero_mv = -13.1812

40 MHz: least limiter swing 47 % of the supply, ring off the tone by over 1 MHz in 15 of 19 data bits
60 MHz: least limiter swing 49 % of the supply, ring off the tone by over 1 MHz in 13 of 13 data bits
| Bit | Tone | rx_in peak | lim low..high | ref | ring | ring phase, spread | bit-centre level |
|---|---|---|---|---|---|---|---|
| -8 | 60 MHz | 0.99 mV | 0.47..1.50 V | 60.0 MHz | 57.7 MHz | 75, 26 deg | 373.3 mV |
| -7 | 40 MHz | 0.93 mV | 0.47..1.49 V | 39.9 MHz | 41.3 MHz | -73, 9 deg | -382.9 mV |
| -6 | 60 MHz | 0.99 mV | 0.47..1.48 V | 59.9 MHz | 58.5 MHz | 89, 13 deg | 476.6 mV |
| -5 | 40 MHz | 0.93 mV | 0.51..1.49 V | 40.1 MHz | 41.3 MHz | -94, 5 deg | -480.7 mV |
| -4 | 60 MHz | 0.99 mV | 0.48..1.47 V | 59.7 MHz | 55.2 MHz | 68, 28 deg | 235.5 mV |
| -3 | 40 MHz | 0.93 mV | 0.47..1.51 V | 39.8 MHz | 46.6 MHz | -159, 78 deg | -677.9 mV |
| -2 | 60 MHz | 0.99 mV | 0.50..1.47 V | 60.2 MHz | 58.3 MHz | 90, 17 deg | 483.6 mV |
| -1 | 40 MHz | 0.93 mV | 0.49..1.50 V | 40.3 MHz | 41.1 MHz | -84, 7 deg | -426.8 mV |
| 0 | 60 MHz | 0.99 mV | 0.49..1.51 V | 60.1 MHz | 57.4 MHz | 99, 22 deg | 525.3 mV |
| 1 | 60 MHz | 0.99 mV | 0.48..1.48 V | 60.1 MHz | 56.9 MHz | 122, 29 deg | 637.0 mV |
| 2 | 60 MHz | 0.99 mV | 0.47..1.46 V | 59.9 MHz | 50.3 MHz | 113, 82 deg | 460.6 mV |
| 3 | 60 MHz | 0.99 mV | 0.47..1.47 V | 60.1 MHz | 51.3 MHz | 70, 74 deg | 776.8 mV |
| 4 | 60 MHz | 0.99 mV | 0.48..1.48 V | 60.1 MHz | 51.6 MHz | 51, 71 deg | -25.7 mV |
| 5 | 60 MHz | 0.99 mV | 0.48..1.47 V | 60.2 MHz | 51.4 MHz | 50, 72 deg | -60.6 mV |
| 6 | 60 MHz | 0.99 mV | 0.50..1.49 V | 59.6 MHz | 52.2 MHz | 47, 39 deg | 305.2 mV |
| 7 | 40 MHz | 0.93 mV | 0.52..1.47 V | 39.9 MHz | 41.3 MHz | -73, 6 deg | -359.1 mV |
| 8 | 40 MHz | 0.93 mV | 0.48..1.49 V | 39.1 MHz | 42.9 MHz | -35, 37 deg | -175.7 mV |
| 9 | 40 MHz | 0.93 mV | 0.47..1.47 V | 39.6 MHz | 47.5 MHz | -21, 47 deg | -141.5 mV |
| 10 | 40 MHz | 0.93 mV | 0.46..1.47 V | 39.8 MHz | 49.2 MHz | 25, 97 deg | -142.0 mV |
| 11 | 40 MHz | 0.93 mV | 0.42..1.50 V | 40.2 MHz | 41.0 MHz | -101, 5 deg | -528.5 mV |
| 12 | 40 MHz | 0.93 mV | 0.47..1.46 V | 40.0 MHz | 41.1 MHz | -78, 10 deg | -402.7 mV |
| 13 | 60 MHz | 0.99 mV | 0.50..1.49 V | 60.3 MHz | 56.5 MHz | 106, 34 deg | 527.7 mV |
| 14 | 40 MHz | 0.93 mV | 0.45..1.52 V | 40.0 MHz | 41.0 MHz | -70, 6 deg | -355.8 mV |
| 15 | 40 MHz | 0.94 mV | 0.53..1.46 V | 39.8 MHz | 49.1 MHz | -16, 79 deg | -409.7 mV |
| 16 | 40 MHz | 0.93 mV | 0.51..1.48 V | 39.9 MHz | 49.1 MHz | 54, 88 deg | -102.4 mV |
| 17 | 40 MHz | 0.93 mV | 0.51..1.48 V | 40.1 MHz | 41.2 MHz | -108, 8 deg | -554.3 mV |
| 18 | 40 MHz | 0.93 mV | 0.51..1.49 V | 39.9 MHz | 40.9 MHz | -87, 8 deg | -459.0 mV |
| 19 | 60 MHz | 0.99 mV | 0.50..1.48 V | 60.1 MHz | 58.4 MHz | 86, 14 deg | 469.6 mV |
| 20 | 60 MHz | 0.99 mV | 0.49..1.49 V | 60.5 MHz | 57.8 MHz | 98, 23 deg | 525.2 mV |
| 21 | 40 MHz | 0.93 mV | 0.44..1.46 V | 40.0 MHz | 41.3 MHz | -74, 11 deg | -361.3 mV |
| 22 | 40 MHz | 0.93 mV | 0.49..1.47 V | 40.4 MHz | 48.2 MHz | -13, 54 deg | -50.0 mV |
| 23 | 40 MHz | 0.93 mV | 0.48..1.50 V | 40.2 MHz | 49.5 MHz | 23, 94 deg | -158.1 mV |
| 24 | 40 MHz | 0.93 mV | 0.46..1.45 V | 40.5 MHz | 48.9 MHz | 161, 88 deg | -613.0 mV |
| 25 | 60 MHz | 0.99 mV | 0.49..1.48 V | 59.9 MHz | 57.4 MHz | 106, 23 deg | 558.1 mV |
| 26 | 40 MHz | 0.93 mV | 0.51..1.46 V | 40.4 MHz | 41.7 MHz | -87, 5 deg | -429.8 mV |
| 27 | 60 MHz | 0.99 mV | 0.47..1.47 V | 60.3 MHz | 52.9 MHz | 51, 41 deg | 81.0 mV |
| 28 | 40 MHz | 0.93 mV | 0.50..1.50 V | 40.2 MHz | 41.0 MHz | -75, 8 deg | -385.0 mV |
| 29 | 40 MHz | 0.93 mV | 0.51..1.49 V | 39.7 MHz | 48.4 MHz | -11, 58 deg | -14.4 mV |
| 30 | 40 MHz | 0.93 mV | 0.45..1.46 V | 40.3 MHz | 47.8 MHz | -172, 83 deg | -578.1 mV |
| 31 | 60 MHz | 0.99 mV | 0.51..1.48 V | 59.5 MHz | 58.5 MHz | 93, 11 deg | 497.6 mV |
