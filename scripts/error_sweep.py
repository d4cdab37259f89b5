#!/usr/bin/env python3
"""Runs a receive bench over the values of one parameter at each corner and records its bit errors."""

import argparse
import concurrent.futures
import datetime
import glob
import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from drift import read_figures  # noqa: E402


def run_errors(log_text):
    """Bit errors and bits checked of one run's log; a run that printed no count is an error."""
    figures = read_figures(log_text)
    if "bit_errors" not in figures:
        raise ValueError("no bit_errors line")
    errors = figures["bit_errors"]
    if errors != int(errors) or errors < 0:
        raise ValueError(f"bit_errors {errors} is not a count")
    return int(errors)


def holding_end(results, holds):
    """The value at the holding end of the run of error-free values that starts at the safe end.

    results maps each value to its bit errors, or None for a run that failed. With holds = "smallest" the safe
    end is the largest value (a long wake-up), with "largest" the smallest (a weak blocker). None when the safe
    end itself fails."""
    order = sorted(results, reverse=(holds == "smallest"))
    best = None
    for value in order:
        if results[value] != 0:
            break
        best = value
    return best


def one_run(config, bench, corner, parameter, value, fixed, folder):
    at = [f"{parameter}={value:g}"] + [f"{name}={setting}" for name, setting in fixed]
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "2", "--out", folder]
    for item in at:
        command += ["--at", item]
    result = subprocess.run(command, capture_output=True, text=True)
    logs = glob.glob(os.path.join(folder, "spec", bench, "*", "run.log"))
    try:
        if not logs:
            raise ValueError(f"no run log in {folder}")
        # Rows with settings of their own (another supply, say) run as extra cases, whose folder names are longer.
        logs.sort(key=lambda path: (len(os.path.basename(os.path.dirname(path))), path))
        with open(logs[0]) as handle:
            return command, run_errors(handle.read()), ""
    except (OSError, ValueError) as problem:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-5:])
        return command, None, f"{problem}; exit status {result.returncode}; {tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/hunil.toml")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--parameter", required=True)
    parser.add_argument("--values", nargs="+", type=float, required=True)
    parser.add_argument("--unit", default="")
    parser.add_argument("--fixed", nargs="*", default=[], help="NAME=VALUE settings held in every run")
    parser.add_argument("--corners", nargs="+", default=["tt"])
    parser.add_argument("--holds", choices=["smallest", "largest"], required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--about", default="")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    fixed = []
    for item in args.fixed:
        name, _, setting = item.partition("=")
        if not name or not setting:
            parser.error(f"--fixed {item} is not NAME=VALUE")
        fixed.append((name, setting))

    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for corner in args.corners:
            for value in args.values:
                folder = os.path.join(args.work, corner, f"{args.parameter}_{value:g}")
                jobs[(corner, value)] = pool.submit(one_run, args.config, args.bench, corner, args.parameter,
                                                    value, fixed, folder)
    outcomes = {key: future.result() for key, future in jobs.items()}

    unit = f" {args.unit}" if args.unit else ""
    lines = [f"# {args.title}", "", f"Made by `{' '.join(['python3', 'scripts/error_sweep.py'] + (argv or sys.argv[1:]))}`, "
             f"started {started}. {args.about}".rstrip(), "",
             "| Corner | " + " | ".join(f"{value:g}{unit}" for value in args.values) + f" | {args.holds.capitalize()} that holds |",
             "|---|" + "---|" * (len(args.values) + 1)]
    failures = []
    passed = True
    for corner in args.corners:
        results = {value: outcomes[(corner, value)][1] for value in args.values}
        cells = ["failed" if results[value] is None else str(results[value]) for value in args.values]
        end = holding_end(results, args.holds)
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {'none' if end is None else f'{end:g}{unit}'} |")
        for value in args.values:
            command, errors, problem = outcomes[(corner, value)]
            if errors is None:
                passed = False
                failures.append(f"- {corner}, {args.parameter} = {value:g}: `{' '.join(command)}` gave no count: {problem}")
    lines += ["", "Each cell is the bit errors of one run."]
    if failures:
        lines += ["", "Runs that failed:", ""] + failures
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
