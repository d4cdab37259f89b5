# Largest 100 MHz blocker

Made by `python3 scripts/error_sweep.py --bench blocker --parameter blocker_db --values -12 -10 -8 -6 -4 -2 0 2 4 6 --unit dB --fixed blocker_mhz=100 --corners tt --holds largest --jobs 3 --work build/blocker_100 --title Largest 100 MHz blocker --about Each run is the blocker deck at 5 mV and the stored tt code, the blocker's peak at rx_in blocker_db over the 60 MHz tone's. --output runs/blocker_100.md`, started 2026-12-22 21:34 UTC. Each run is the blocker deck at 5 mV and the stored tt code, the blocker's peak at rx_in blocker_db over the 60 MHz tone's.

| Corner | -12 dB | -10 dB | -8 dB | -6 dB | -4 dB | -2 dB | 0 dB | 2 dB | 4 dB | 6 dB | Largest that holds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 17 | 19 | 19 | 19 | 19 | 19 | 19 | -8 dB |

Each cell is the bit errors of one run.
