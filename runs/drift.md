# Drift of a trimmed code at the slow and fast corners

Made by `make drift-record`. Each run trims at 27 C with the logic in d_cosim and then holds the code at -20 and 85 C. The corner sets the process, the supply and the passives, and the bench sets the temperature. drift_pct is the larger drift, with its sign. The tt corner runs in CI as the `trim_drift` row, which read -7.556 % in the CI run at commit 7e981a4.

## ss_cold

Run: `signoff sim signoff/hunil.toml drift --corner ss_cold --samples 0`, started 2026-12-21 12:45 UTC, 12.2 minutes of wall time, exit status 0, schematic.

| Temperature | Code | Frequency |
|---|---|---|
| 27 C (trim) | 17 | 49.74 MHz |
| -20 C | 17 | 50.72 MHz |
| 85 C | 17 | 47.10 MHz |

drift_pct = -5.293

## ff_hot

Run: `signoff sim signoff/hunil.toml drift --corner ff_hot --samples 0`, started 2026-12-21 12:57 UTC, 14.2 minutes of wall time, exit status 0, schematic.

| Temperature | Code | Frequency |
|---|---|---|
| 27 C (trim) | 10 | 49.76 MHz |
| -20 C | 10 | 52.92 MHz |
| 85 C | 10 | 45.70 MHz |

drift_pct = -8.149
