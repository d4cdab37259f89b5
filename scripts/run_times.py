#!/usr/bin/env python3
"""CPU time of every bench run in a sign-off folder, as ngspice reports it, for runs/ci.md."""

import argparse
import os
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (.*)$")


def analysis_seconds(text):
    """Sum of every analysis time a log reports; a line that names the time but holds no number fails."""
    total = 0.0
    for line in text.splitlines():
        match = ANALYSIS.match(line.strip())
        if match:
            try:
                total += float(match.group(1))
            except ValueError as error:
                raise ValueError(f"unreadable analysis time: {line.strip()}") from error
    return total


def run_times(spec_folder):
    """(bench, case, cpu seconds, wall seconds) for each run folder under spec/BENCH/CASE."""
    if not os.path.isdir(spec_folder):
        raise FileNotFoundError(f"no run folder {spec_folder}")
    rows = []
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        for case in sorted(os.listdir(bench_folder)):
            folder = os.path.join(bench_folder, case)
            logs = [name for name in os.listdir(folder) if name.endswith(".log")] if os.path.isdir(folder) else []
            if not logs:
                continue
            cpu = sum(analysis_seconds(open(os.path.join(folder, name), errors="replace").read()) for name in logs)
            times = [os.path.getmtime(os.path.join(folder, name)) for name in os.listdir(folder)]
            rows.append((bench, case, cpu, max(times) - min(times)))
    if not rows:
        raise ValueError(f"no bench logs under {spec_folder}")
    return rows


def table(rows):
    lines = ["| Bench | Case | CPU s | Wall s |", "|---|---|---|---|"]
    for bench, case, cpu, wall in sorted(rows, key=lambda row: -row[2]):
        lines.append(f"| {bench} | {case} | {cpu:.0f} | {wall:.0f} |")
    total = sum(row[2] for row in rows)
    lines.append(f"| all | {len(rows)} runs | {total:.0f} | |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff/hunil/spec")
    args = parser.parse_args(argv)
    sys.stdout.write(table(run_times(args.folder)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        sys.exit(1)
