# Shortest wake-up

Made by `python3 scripts/error_sweep.py --bench rx --parameter wake_us --values 1 0.5 --unit us --fixed vin_mv=5 --corners tt ss_cold ff_hot --holds smallest --jobs 6 --work build/wake --title Shortest wake-up --about Each run is the rx deck at 5 mV: the trim search, 2 us or more of standby, en up wake_us before the preamble, then 32 bits of PRBS7. --output runs/wake.md`, started 2026-12-22 21:51 UTC. Each run is the rx deck at 5 mV: the trim search, 2 us or more of standby, en up wake_us before the preamble, then 32 bits of PRBS7.

| Corner | 1 us | 0.5 us | Smallest that holds |
|---|---|---|---|
| tt | 0 | 0 | 0.5 us |
| ss_cold | 0 | 0 | 0.5 us |
| ff_hot | 0 | 0 | 0.5 us |

Each cell is the bit errors of one run.
