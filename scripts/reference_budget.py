#!/usr/bin/env python3
"""Current window of the ring's reference at each corner, from ring_current runs, against bias_current runs."""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from drift import read_figures  # noqa: E402

REACH_LOW_MHZ = 48.5
REACH_HIGH_MHZ = 51.5
STEP_MHZ = 1.0
LARGEST_STEP_FACTOR = 1.14
MISMATCH_SIGMA = 0.0249
MISMATCH_FACTOR = 1 + 3 * MISMATCH_SIGMA
SECOND_CURRENT = 1.3
CODES = 31


RING_FIGURES = ("iref_ua", "f_code0_mhz", "f_code31_mhz", "f_code0_high_mhz", "f_code31_high_mhz")


def runs(folder, bench, names):
    """Figures of each corner's run of a bench; a run that lacks one of names fails."""
    found = {}
    for log in sorted(Path(folder).glob(f"spec/{bench}/*/run.log")):
        figures = read_figures(log.read_text(errors="replace"))
        missing = [name for name in names if name not in figures]
        if missing:
            raise ValueError(f"{log}: no {', '.join(missing)}")
        found[log.parent.name] = figures
    if not found:
        raise ValueError(f"no {bench} runs under {folder}")
    return found


def window(ring):
    """Least and greatest current, in uA, that keep the reach and the step with three sigma of mismatch."""
    current = ring["iref_ua"]
    power_0 = math.log(ring["f_code0_high_mhz"] / ring["f_code0_mhz"]) / math.log(SECOND_CURRENT)
    power_31 = math.log(ring["f_code31_high_mhz"] / ring["f_code31_mhz"]) / math.log(SECOND_CURRENT)

    def frequencies(scale):
        return ring["f_code0_mhz"] * scale ** power_0, ring["f_code31_mhz"] * scale ** power_31

    least = current * (REACH_HIGH_MHZ * MISMATCH_FACTOR / ring["f_code31_mhz"]) ** (1 / power_31)
    greatest = current * (REACH_LOW_MHZ / MISMATCH_FACTOR / ring["f_code0_mhz"]) ** (1 / power_0)

    # largest average step, by bisection on the current's scale
    low, high = 0.2, 5.0
    for _ in range(60):
        middle = (low + high) / 2
        code0, code31 = frequencies(middle)
        if (code31 - code0) / CODES * LARGEST_STEP_FACTOR <= STEP_MHZ:
            low = middle
        else:
            high = middle
    step_bound = current * low
    return least, min(greatest, step_bound), step_bound < greatest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ring", help="run folder of ring_current")
    parser.add_argument("bias", nargs="*", help="run folders of bias_current to place in the windows")
    arguments = parser.parse_args()

    rings = runs(arguments.ring, "ring_current", RING_FIGURES)
    biases = [runs(folder, "bias_current", ("nbias_ua",)) for folder in arguments.bias]
    header = "| Corner | f(0) | f(31) | f(31)/f(0) | least uA | greatest uA | width |"
    header += "".join(f" {Path(folder).name} uA |" for folder in arguments.bias)
    print(header)
    print("|" + "---|" * (7 + len(biases)))
    for corner, ring in rings.items():
        least, greatest, by_step = window(ring)
        row = (f"| {corner} | {ring['f_code0_mhz']:.2f} | {ring['f_code31_mhz']:.2f} | "
               f"{ring['f_code31_mhz'] / ring['f_code0_mhz']:.3f} | {least:.1f} | "
               f"{greatest:.1f}{' (step)' if by_step else ''} | {greatest / least:.2f} |")
        for bias in biases:
            # a corner the bias folder did not run
            row += f" {bias[corner]['nbias_ua']:.1f} |" if corner in bias else " not run |"
        print(row)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"reference_budget: {error}", file=sys.stderr)
        sys.exit(1)
