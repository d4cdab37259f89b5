#!/usr/bin/env python3
"""Current window of the ring's reference at each corner, from ring_current runs, against bias_current runs."""

import argparse
import math
import re
from pathlib import Path

REACH_LOW_MHZ = 48.5
REACH_HIGH_MHZ = 51.5
STEP_MHZ = 1.0
LARGEST_STEP_FACTOR = 1.14
MISMATCH_SIGMA = 0.0249
MISMATCH_FACTOR = 1 + 3 * MISMATCH_SIGMA
SECOND_CURRENT = 1.3
CODES = 31


def figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def runs(folder, bench):
    return {log.parent.name: figures(log) for log in sorted(Path(folder).glob(f"spec/{bench}/*/run.log"))}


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

    rings = runs(arguments.ring, "ring_current")
    biases = [runs(folder, "bias_current") for folder in arguments.bias]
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
            if corner in bias and "nbias_ua" in bias[corner]:
                row += f" {bias[corner]['nbias_ua']:.1f} |"
            else:
                row += " - |"
        print(row)


if __name__ == "__main__":
    main()
