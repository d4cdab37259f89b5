# Truncation tolerance of the decks that hold the trim logic

ngspice lowers its truncation tolerance to 1 whenever an XSPICE device is in a deck. The rx and trim decks set `xtrtol = 3`, chosen against runs at `xtrtol = 1` (ngspice's own setting for such decks), which is the tighter reference. A tighter value than 1 was not run.

## The record on the present decks

Each run is signoff's own deck for its corner from the CI run at commit "README: the test set-up, the shorter search, the crossings target" (`runs/ci.md`), with the two bench changes of `runs/deck_cost.md` written into it (the noise source starting 1 us before the preamble, and reset, test mode and the trim code driven through plain source resistance), run in plain ngspice with signoff's start-up file on 2026-12-21. Only `xtrtol` differs between the two columns. The circuits are those of that CI run, so the comparator is the one before its clock was rerouted and the filter is the one before its time constant was shortened. The third column is the CI run itself, whose decks still had the noise on from the start and the bench buffers. Its noise sequence is not the same as the other two, so it agrees with them to about a millivolt on the bit levels.

### rx deck

| Corner | Figure | xtrtol = 1 | xtrtol = 3 | CI run (xtrtol = 3) |
|---|---|---|---|---|
| tt | code | 13 | 13 | 13 |
| tt | bit_errors | 0 | 0 | 0 |
| tt | input_mv | 4.932 | 4.932 | 4.932 |
| tt | power_mw | 0.6675 | 0.6678 | 0.6678 |
| tt | split_mv | 139.8 | 138.3 | 137.1 |
| tt | low_one_mv | 73.9 | 72.4 | 71.6 |
| tt | high_zero_mv | -65.8 | -65.9 | -65.5 |
| tt | time points | 369,811 | 226,301 | 247,757 |
| ss_cold | code | 16 | 16 | 16 |
| ss_cold | bit_errors | 0 | 0 | 0 |
| ss_cold | input_mv | 4.938 | 4.939 | 4.939 |
| ss_cold | power_mw | 0.3756 | 0.3757 | 0.3757 |
| ss_cold | split_mv | 134.7 | 133.6 | 134.1 |
| ss_cold | low_one_mv | 69.0 | 67.1 | 67.5 |
| ss_cold | high_zero_mv | -65.7 | -66.5 | -66.6 |
| ss_cold | time points | 326,315 | 206,277 | 226,520 |
| ff_hot | code | 15 | 15 | 15 |
| ff_hot | bit_errors | 0 | 0 | 0 |
| ff_hot | input_mv | 4.932 | 4.932 | 4.934 |
| ff_hot | power_mw | 1.1205 | 1.1217 | 1.1216 |
| ff_hot | split_mv | 199.3 | 198.1 | 198.0 |
| ff_hot | low_one_mv | 106.2 | 104.1 | 104.3 |
| ff_hot | high_zero_mv | -93.1 | -94.0 | -93.6 |
| ff_hot | time points | 280,274 | 192,049 | 248,499 |

The codes and bit errors agree. The split differs by at most 1.5 mV, the bit levels by at most 2.2 mV (under 3 % of each level), and the power by 0.1 %. The energy per bit follows the power. With xtrtol = 3 the deck takes 31 to 39 % fewer time points.

### trim deck

| Corner | code, 1 / 3 / CI | f_trimmed_mhz, xtrtol = 1 | xtrtol = 3 | CI run | time points, 1 / 3 / CI |
|---|---|---|---|---|---|
| tt | 13 / 13 / 13 | 49.6734 | 49.6709 | 49.6722 | 290,740 / 172,972 / 172,918 |
| ss_cold | 16 / 16 / 16 | 50.0797 | 50.0714 | 50.0714 | 249,041 / 156,947 / 157,183 |
| ff_hot | 15 / 15 / 15 | 49.5217 | 49.5237 | 49.5233 | 186,486 / 134,799 / 134,571 |

The codes agree, and the frequencies differ by at most 0.0083 MHz, a third of a count of the search (0.25 MHz). The plain source resistance in place of the buffers leaves the trim deck's frequencies within 0.0013 MHz of the CI run's.

## Earlier records

The rx deck at tt on the circuits before the ring, regenerator and layout work of the previous round (a 1 ns noise hold and the Sparse solver) gave code 17 in both, split 193.0 mV at xtrtol = 1 against 192.1 mV at 3, bit levels within 0.7 mV, and 22 % fewer time points at 3. The trim deck on the circuits of the CI run, before the bench changes, gave the same codes and at most 0.0075 MHz apart.
