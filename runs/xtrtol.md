# Truncation tolerance of the decks that hold the trim logic

ngspice lowers its truncation tolerance to 1 whenever an XSPICE device is in a deck. The rx and trim decks set `xtrtol = 3`, chosen against runs at `xtrtol = 1` (ngspice's own setting for such decks), which is the tighter reference. A tighter value than 1 was not run.

## rx deck at tt

Both runs were signoff's own tt deck (written by `signoff sim signoff/hunil.toml rx --corner tt --samples 0 --at xtrtol=1,3`), run in plain ngspice one beside the other, on the circuits of commit "Shorter trim search, bit-centre sampling, noise estimates, phase sweep, and bench repairs" (before the ring, regenerator and layout work of this round, with a 1 ns noise hold and the Sparse solver). The one bit error in both is the bench fault of that commit, whose deck ended before the last bit was read; it was fixed in the next commits.

| Figure | xtrtol = 1 | xtrtol = 3 |
|---|---|---|
| code | 17 | 17 |
| bit_errors | 1 | 1 |
| input_mv | 4.933 | 4.933 |
| power_mw | 0.6082 | 0.6084 |
| split_mv | 193.0 | 192.1 |
| low_one_mv | 136.3 | 136.0 |
| high_zero_mv | -56.7 | -56.0 |
| time points | 368,408 | 286,584 |

The rx deck at xtrtol = 1 on the final circuits was started at tt, ss_cold and ff_hot and stopped unfinished, because it could not end within the session. So the comparison of the rx figures at ss_cold and ff_hot on the final circuits was not made. The xtrtol = 3 figures of the final circuits are those of the CI run in `runs/ci.md`.

## trim deck at the three corners

signoff's own trim deck for each corner (written by `signoff sim signoff/hunil.toml trim --samples 0` at commit "Bias loop bench copy and start-up fault patch follow the new bias sizes", whose circuits and trim deck are those of the CI run), run in plain ngspice with signoff's start-up file and `set xtrtol` changed. The xtrtol = 3 runs give exactly the CI run's figures.

| Corner | code, xtrtol = 1 | code, xtrtol = 3 | f_trimmed_mhz, xtrtol = 1 | f_trimmed_mhz, xtrtol = 3 | time points, 1 / 3 |
|---|---|---|---|---|---|
| tt | 13 | 13 | 49.6738 | 49.6722 | 291,475 / 172,918 |
| ss_cold | 16 | 16 | 50.0789 | 50.0714 | 249,022 / 157,183 |
| ff_hot | 15 | 15 | 49.5217 | 49.5233 | 186,409 / 134,571 |

The codes agree and the frequencies differ by at most 0.0075 MHz, under a third of one count (0.25 MHz), with 28 to 41 % fewer time points at xtrtol = 3.
