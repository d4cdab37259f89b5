# Trim yield over process and mismatch

Each part is one corner's ring table (the `ring_freq` lines of the files named below), scaled by (1 + offset). The real trim logic (`rtl/hunil_trim.sv`) searches it in Icarus, with `model/hunil_ring_model.sv` as its ring and a 10 MHz reference, and the part's trimmed frequency is its table's frequency at the code found, times the same scale.

The offsets are drawn from a normal distribution with a sigma of 2.489 %, which is the sample standard deviation of the code-16 frequency over the 10 fixed-seed mismatch samples of the sweep at tt, divided by their mean. Code-16 frequency and largest trim step of the sweep bench at tt, schematic, in a CI run at commit 7e981a4 (signoff run signoff/hunil.toml, folders spec/sweep/tt and spec/sweep/tt_sample_1 to 10, fixed seeds). The samples' mean was 51.465 MHz against 51.910 MHz in the nominal run, and the draw is centred on each corner's own table. Python's `random.Random(1)` draws 500 parts for each corner, tt first, then ss_cold and ff_hot.

Note that the offset scales every code of a part alike, so mismatch between the trim units is not modelled. The largest step over the samples was 0.851 MHz against 0.760 MHz in the nominal run.

Run: `python3 scripts/trim_yield.py --tables model/parameters --mismatch runs/ring_mismatch_tt.txt --parts 500 --seed 1 --work build/trim_yield --output runs/trim_yield.md` on 2026-12-21 13:49 UTC, with the ring tables `model/parameters/tt.txt`, `model/parameters/ss_cold.txt`, `model/parameters/ff_hot.txt`.

## Results

| Corner | Parts | In 50 MHz +/- 3 % | Yield | Trimmed, least | Trimmed, greatest | Worst trimmed |
|---|---|---|---|---|---|---|
| all | 1500 | 1500 | 100.00 % | 49.250 MHz | 50.241 MHz | 49.250 MHz (part 1264) |
| tt | 500 | 500 | 100.00 % | 49.265 MHz | 50.241 MHz | 49.265 MHz (part 22) |
| ss_cold | 500 | 500 | 100.00 % | 49.329 MHz | 50.232 MHz | 49.329 MHz (part 719) |
| ff_hot | 500 | 500 | 100.00 % | 49.250 MHz | 50.237 MHz | 49.250 MHz (part 1264) |

The untrimmed spread is the frequency at the power-on code 16 over the same parts.

| Corner | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|
| all | 46.351 MHz | 55.436 MHz | 50.766 MHz | 1.558 MHz |
| tt | 48.170 MHz | 55.436 MHz | 52.002 MHz | 1.261 MHz |
| ss_cold | 46.377 MHz | 53.479 MHz | 49.947 MHz | 1.277 MHz |
| ff_hot | 46.351 MHz | 53.853 MHz | 50.350 MHz | 1.301 MHz |

The expected code is the highest whose 4 us count is at most 200. A search may end one code off it where the count at the boundary lies within one count of 200, because the gate's phase against the ring moves the count by one.

| Corner | Searches not finished | Ended on code 0 | Ended on code 31 | One code off, within one count | Other codes off |
|---|---|---|---|---|---|
| all | 0 | 0 | 0 | 272 | 0 |
| tt | 0 | 0 | 0 | 85 | 0 |
| ss_cold | 0 | 0 | 0 | 100 | 0 |
| ff_hot | 0 | 0 | 0 | 87 | 0 |

Parts outside the window: 0.
