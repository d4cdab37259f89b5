# Drift of a trimmed code, tt

This record was made on an earlier ring. The CI row `trim_drift` reads -7.556 % at tt (runs/ci.md), and `runs/drift.md` holds ss_cold and ff_hot.

Run: `signoff sim signoff/hunil.toml drift --corner tt --samples 0`, schematic, after the drift bench was changed to measure from 3 us.

| Temperature | Code | Frequency |
|---|---|---|
| 27 C (trim) | 17 | 49.73 MHz |
| -20 C | 17 | 51.18 MHz |
| 85 C | 17 | 47.34 MHz |

drift_pct = -4.811 (the larger drift, at 85 C).
