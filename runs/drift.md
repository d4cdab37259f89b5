# Drift of a trimmed code at the slow and fast corners

Made by `make drift-record`. Each run sweeps the codes at 27 C, takes the code the trim logic would find on that sweep, and then holds it at -20 and 85 C. The corner sets the process, the supply and the passives, and the bench sets the temperature. drift_pct is the larger drift, with its sign. The tt corner runs in CI as the `trim_drift` row.

## ss_cold

Run: `signoff sim signoff/hunil.toml drift --corner ss_cold --samples 0`, started 2026-12-21 22:14 UTC, 0.5 minutes of wall time, exit status 0, schematic.

| Temperature | Code | Frequency |
|---|---|---|
| 27 C (trim) | 23 | 49.96 MHz |
| -20 C | 23 | 50.06 MHz |
| 85 C | 23 | 48.56 MHz |

drift_pct = -2.794

## ff_hot

Run: `signoff sim signoff/hunil.toml drift --corner ff_hot --samples 0`, started 2026-12-21 22:14 UTC, 0.6 minutes of wall time, exit status 0, schematic.

| Temperature | Code | Frequency |
|---|---|---|
| 27 C (trim) | 7 | 49.67 MHz |
| -20 C | 7 | 52.74 MHz |
| 85 C | 7 | 46.15 MHz |

drift_pct = -7.094
