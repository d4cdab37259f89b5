# What the full-chain decks spend their CPU on

The rx deck at tt, cut short and run in plain ngspice from signoff's own tt run folder of the CI run at commit "README: the test set-up, the shorter search, the crossings target" (`runs/ci.md`), with signoff's start-up file. Each group of variants ran side by side, one thread each, beside other simulations on the same 8 cores, so the times compare only within a group. Times are ngspice's total analysis time.

## First 8 us (supply ramp, reset and the first trials of the search)

| Variant | CPU s |
|---|---|
| deck as in CI | 367 |
| limiter noise source removed | 341 |
| largest time step 1 ns instead of 0.3 ns | 343 |
| sample clock held low | 358 |
| noise removed and 1 ns steps | 333 |

## First 3 us

Three groups, each with its own baseline:

| Group | Variant | CPU s | Time points | Rejected |
|---|---|---|---|---|
| 1 | deck as in CI | 143.7 | 18,056 | 2,429 |
| 1 | `option bypass=1` | 116.0 | 17,778 | 2,285 |
| 1 | `method=gear` | 170.0 | 24,211 | 4,521 |
| 1 | `reltol=2e-3` | 124.7 | 14,671 | 946 |
| 1 | trim-code buffers replaced by 1 kOhm | 133.2 | 18,297 | 2,511 |
| 2 | deck as in CI | 95.3 | 18,056 | 2,429 |
| 2 | `option bypass=1` | 67.1 | 17,778 | 2,285 |
| 2 | bypass, trim-code buffers replaced by 1 kOhm | 70.0 | 18,153 | 2,437 |
| 2 | the same, noise starting 1 us before the preamble | 53.3 | 14,907 | 2,022 |
| 3 | deck as in CI | 189.2 | 18,056 | 2,429 |
| 3 | noise starting 1 us before the preamble, reset, test mode and trim code through plain source resistance | 144.3 | 15,000 | 2,066 |
| 3 | the same without the logic and its bridges (trim code held), so ngspice keeps its own truncation tolerance | 91.3 | 11,683 | 629 |

## What was kept

- The noise source starts 1 us before the preamble, and reset, test mode and the trim code drive through plain source resistance (`benches/rx.spice`, `benches/trim_logic.spice`). The solver settings are unchanged, and the tolerance record below compares them on these decks.
- Device bypass was rejected. The sweep at tt with `option bypass=1` (`signoff sim signoff/hunil.toml sweep --corner tt --samples 0`, then the same folder with 12 periods in plain ngspice) scattered the ring's frequency by up to 0.5 MHz from code to code: max_step_mhz read 1.467 with one falling step (8 periods) and 1.229 (12 periods), against 0.757 without bypass.
- `reltol` and the XSPICE truncation tolerance were not loosened, because both move the time points of the ring's edges.
- The sweep times 8 ring periods in a 280 ns window instead of 12 in 400 ns, and uses KLU. Run at tt from signoff's own folder with the new deck, every code's frequency is within 0.0065 MHz of the CI run's 12-period figures; max_step_mhz 0.7560 against 0.7575, f_untrimmed_mhz 51.909 against 51.908, no falling step. The deck is 17.4 us long instead of 21.2 us.
- The reach deck uses KLU. Sample 1 at ff_hot gives 36.0557 and 58.9904 MHz at codes 0 and 31, against 36.0558 and 58.9918 MHz in the CI run.
