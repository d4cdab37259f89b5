# Trim yield over process and mismatch

Each part is one corner's ring table (the `ring_freq` lines of the files named below), scaled by (1 + offset). The real trim logic (`rtl/hunil_trim.sv`) searches it in Icarus, with `model/hunil_ring_model.sv` as its ring and a 10 MHz reference, and the part's trimmed frequency is its table's frequency at the code found, times the same scale.

The offsets are drawn from a normal distribution with a sigma of 1.672 %, which is the sample standard deviation of the code-16 frequency over the 10 fixed-seed mismatch samples of the sweep at tt, divided by their mean. Code-16 frequency and largest trim step of the sweep bench at tt, schematic, on the three-term bias (signoff sim signoff/hunil.toml sweep --corner tt --samples 10, run folder sweep_samples of the bias record in runs/crossings.md, fixed seeds). The samples' mean was 51.761 MHz against 51.500 MHz in the nominal run, and the draw is centred on each corner's own table. Python's `random.Random(1)` draws 500 parts for each corner, tt first, then ss_cold and ff_hot.

Note that the offset scales every code of a part alike, so mismatch between the trim units is not modelled. The largest step over the samples was 0.845 MHz against 0.753 MHz in the nominal run.

Run: `python3 scripts/trim_yield.py --tables model/parameters --mismatch runs/ring_mismatch_tt.txt --parts 500 --seed 1 --work build/trim_yield --output runs/trim_yield.md` on 2026-12-21 22:14 UTC, with the ring tables `model/parameters/tt.txt`, `model/parameters/ss_cold.txt`, `model/parameters/ff_hot.txt`.

## Results

| Corner | Parts | In 50 MHz +/- 3 % | Yield | Trimmed, least | Trimmed, greatest | Worst trimmed |
|---|---|---|---|---|---|---|
| all | 1500 | 1500 | 100.00 % | 49.219 MHz | 50.239 MHz | 49.219 MHz (part 1447) |
| tt | 500 | 500 | 100.00 % | 49.278 MHz | 50.239 MHz | 49.278 MHz (part 400) |
| ss_cold | 500 | 500 | 100.00 % | 49.402 MHz | 50.228 MHz | 49.402 MHz (part 713) |
| ff_hot | 500 | 500 | 100.00 % | 49.219 MHz | 50.228 MHz | 49.219 MHz (part 1447) |

The untrimmed spread is the frequency at the power-on code 16 over the same parts.

| Corner | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|
| all | 43.563 MHz | 55.890 MHz | 50.238 MHz | 3.365 MHz |
| tt | 49.007 MHz | 53.849 MHz | 51.561 MHz | 0.840 MHz |
| ss_cold | 43.563 MHz | 47.929 MHz | 45.758 MHz | 0.785 MHz |
| ff_hot | 50.544 MHz | 55.890 MHz | 53.394 MHz | 0.927 MHz |

The expected code is the highest whose 4 us count is at most 200. A search may end one code off it where the count at the boundary lies within one count of 200, because the gate's phase against the ring moves the count by one.

| Corner | Searches not finished | Ended on code 0 | Ended on code 31 | One code off, within one count | Other codes off |
|---|---|---|---|---|---|
| all | 0 | 0 | 0 | 257 | 0 |
| tt | 0 | 0 | 0 | 93 | 0 |
| ss_cold | 0 | 0 | 0 | 90 | 0 |
| ff_hot | 0 | 0 | 0 | 74 | 0 |

Parts outside the window: 0.
