# Sweep settle time (R18)

The sweep holds each code for a settle time plus a window of 12 ring periods, and times the periods on the ring node `ring1` with steps of at most 0.3 ns. We ran the committed deck (commit b31e89d) at tt with two settle times in one call:

```
signoff sim signoff/hunil.toml sweep --corner tt --samples 0 --at settle=200n,400n -j 2 --out build/settle_tt
```

Every step agrees within 0.0098 MHz between the two settle times (the largest difference is at the step from code 0 to 1, where code 0 is timed 200 ns after the first 2 us of the run). The sweep keeps 200 ns, which makes it 21.2 us long. The 400 ns run is 27.6 us long. Both print falling_steps = 0, max_step_mhz = 0.7543 and 0.7542, and f_untrimmed_mhz = 51.908 and 51.910.

Earlier versions of the deck timed `vco_out` or used 0.5 ns steps, and there the two settle times differed by up to 0.028 MHz on single steps with no trend from one code to the next. That scatter came from the time step, not from settling. Interpolating the buffer's sharp edge scattered each edge by about 50 ps, and 0.5 ns steps scattered the ring's own edges by about 8 ps against 0.35 ps at 0.3 ns.

| Step | 200 ns (MHz) | 400 ns (MHz) | Difference (MHz) |
|---|---|---|---|
| 0 to 1 | 0.7414 | 0.7316 | -0.0098 |
| 1 to 2 | 0.7394 | 0.7366 | -0.0028 |
| 2 to 3 | 0.7381 | 0.7381 | +0.0000 |
| 3 to 4 | 0.7407 | 0.7411 | +0.0004 |
| 4 to 5 | 0.7393 | 0.7393 | +0.0000 |
| 5 to 6 | 0.7412 | 0.7417 | +0.0005 |
| 6 to 7 | 0.7412 | 0.7407 | -0.0005 |
| 7 to 8 | 0.7438 | 0.7438 | +0.0000 |
| 8 to 9 | 0.7430 | 0.7433 | +0.0003 |
| 9 to 10 | 0.7442 | 0.7443 | +0.0001 |
| 10 to 11 | 0.7436 | 0.7446 | +0.0010 |
| 11 to 12 | 0.7466 | 0.7464 | -0.0002 |
| 12 to 13 | 0.7443 | 0.7431 | -0.0012 |
| 13 to 14 | 0.7470 | 0.7470 | +0.0000 |
| 14 to 15 | 0.7458 | 0.7480 | +0.0022 |
| 15 to 16 | 0.7480 | 0.7480 | -0.0000 |
| 16 to 17 | 0.7494 | 0.7472 | -0.0022 |
| 17 to 18 | 0.7499 | 0.7499 | +0.0000 |
| 18 to 19 | 0.7472 | 0.7472 | +0.0000 |
| 19 to 20 | 0.7507 | 0.7507 | +0.0000 |
| 20 to 21 | 0.7487 | 0.7487 | +0.0000 |
| 21 to 22 | 0.7507 | 0.7507 | +0.0000 |
| 22 to 23 | 0.7495 | 0.7495 | +0.0000 |
| 23 to 24 | 0.7530 | 0.7502 | -0.0028 |
| 24 to 25 | 0.7501 | 0.7529 | +0.0028 |
| 25 to 26 | 0.7521 | 0.7491 | -0.0030 |
| 26 to 27 | 0.7505 | 0.7505 | +0.0000 |
| 27 to 28 | 0.7481 | 0.7542 | +0.0061 |
| 28 to 29 | 0.7543 | 0.7512 | -0.0031 |
| 29 to 30 | 0.7537 | 0.7537 | +0.0000 |
| 30 to 31 | 0.7490 | 0.7524 | +0.0034 |
