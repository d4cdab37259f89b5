#!/usr/bin/env python3
"""Sweep and reach figures of two signoff run folders side by side, for the trim array's two netlist forms."""

import argparse
import os
import statistics
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from drift import read_figures  # noqa: E402
from ring_search import read_sweep, search_code  # noqa: E402

def case_text(folder, bench, case):
    path = os.path.join(folder, "spec", bench, case, "run.log")
    with open(path, errors="replace") as log:
        return log.read()


def case_figures(folder, case):
    """Searched code, untrimmed and reach frequencies and largest step of one case."""
    sweep_text = case_text(folder, "sweep", case)
    freq = read_sweep(sweep_text)
    reach_text = case_text(folder, "reach", case)
    reach = read_figures(reach_text)
    for name in ("f_code0_mhz", "f_code31_mhz"):
        if name not in reach:
            raise ValueError(f"the reach run of {case} printed no {name}")
    steps = [(freq[code] - freq[code - 1]) / 1e6 for code in range(1, 32)]
    return {
        "code": search_code(freq),
        "f16": freq[16] / 1e6,
        "step": max(steps),
        "f0": reach["f_code0_mhz"],
        "f31": reach["f_code31_mhz"],
    }


def cases(folder):
    names = set(os.listdir(os.path.join(folder, "spec", "sweep")))
    names &= set(os.listdir(os.path.join(folder, "spec", "reach")))
    if not names:
        raise ValueError(f"no case with both sweep and reach under {folder}")
    return sorted(names, key=lambda name: (name.split("_sample_")[0], int(name.split("_sample_")[1]) if "_sample_" in name else 0))


def table(first, second):
    names = cases(first)
    missing = [name for name in names if name not in cases(second)]
    if missing:
        raise ValueError(f"cases missing from {second}: {missing}")
    lines = [
        "| Case | Code | f(16) MHz | Largest step MHz | f(0) MHz | f(31) MHz |",
        "|---|---|---|---|---|---|",
    ]
    pairs = {}
    for name in names:
        a, b = case_figures(first, name), case_figures(second, name)
        pairs[name] = (a, b)
        lines.append(
            f"| {name} | {a['code']} / {b['code']} | {a['f16']:.3f} / {b['f16']:.3f} | {a['step']:.3f} / {b['step']:.3f} "
            f"| {a['f0']:.3f} / {b['f0']:.3f} | {a['f31']:.3f} / {b['f31']:.3f} |"
        )
    lines.append("")
    lines.append("| Corner | Figure | Mean | Sigma | Worst |")
    lines.append("|---|---|---|---|---|")
    for corner in sorted({name.split("_sample_")[0] for name in names if "_sample_" in name}):
        samples = [name for name in names if name.startswith(corner + "_sample_")]
        for key, worst in (("f16", max), ("step", max), ("f0", max), ("f31", min)):
            columns = []
            for side in (0, 1):
                values = [pairs[name][side][key] for name in samples]
                columns.append((statistics.mean(values), statistics.stdev(values), worst(values)))
            lines.append(
                f"| {corner}, {len(samples)} samples | {key} | {columns[0][0]:.3f} / {columns[1][0]:.3f} "
                f"| {columns[0][1]:.3f} / {columns[1][1]:.3f} | {columns[0][2]:.3f} / {columns[1][2]:.3f} |"
            )
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("first", help="run folder of the first form (signoff sim --out)")
    parser.add_argument("second", help="run folder of the second form")
    args = parser.parse_args(argv)
    sys.stdout.write(table(args.first, args.second))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"trim_forms: {error}", file=sys.stderr)
        sys.exit(1)
