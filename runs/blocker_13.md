# Largest 13.56 MHz blocker

Made by `python3 scripts/error_sweep.py --bench blocker --parameter blocker_db --values 6 8 10 12 14 16 18 20 22 24 --unit dB --fixed blocker_mhz=13.56 --corners tt --holds largest --jobs 2 --work build/blocker_13 --title Largest 13.56 MHz blocker --about Each run is the blocker deck at 5 mV and the stored tt code, the blocker's peak at rx_in blocker_db over the 60 MHz tone's. --output runs/blocker_13.md`, started 2026-12-22 21:01 UTC. Each run is the blocker deck at 5 mV and the stored tt code, the blocker's peak at rx_in blocker_db over the 60 MHz tone's.

| Corner | 6 dB | 8 dB | 10 dB | 12 dB | 14 dB | 16 dB | 18 dB | 20 dB | 22 dB | 24 dB | Largest that holds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 9 | 13 | 18 dB |

Each cell is the bit errors of one run.
