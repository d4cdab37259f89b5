#!/usr/bin/env python3
"""Drift bench at the corners CI leaves out, one run at a time, into a record."""

import argparse
import datetime
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from drift import read_figures  # noqa: E402

TEMPERATURES = (("p27", "27 C (trim)"), ("m20", "-20 C"), ("p85", "85 C"))


def corner_figures(bench_log, hold_log):
    """Code, drift and the held frequency at each temperature from one drift run's logs."""
    bench = read_figures(bench_log)
    hold = read_figures(hold_log)
    missing = [name for name in ("drift_code", "drift_pct") if name not in bench]
    missing += ["hold_f_" + label for label, _ in TEMPERATURES if "hold_f_" + label not in hold]
    if missing:
        raise ValueError("missing " + ", ".join(missing))
    code = bench["drift_code"]
    if code != int(code) or not 0 <= code <= 31:
        raise ValueError(f"drift_code {code} is not a 5-bit code")
    frequencies = [hold["hold_f_" + label] for label, _ in TEMPERATURES]
    if min(frequencies) <= 0:
        raise ValueError("a held frequency is not positive")
    reference = frequencies[0]
    worst = max(frequencies[1:], key=lambda value: abs(value - reference))
    drift = 100.0 * (worst - reference) / reference
    if abs(drift - bench["drift_pct"]) > 0.01:
        raise ValueError(f"drift_pct {bench['drift_pct']} does not follow the held frequencies ({drift:.3f})")
    return {"code": int(code), "drift_pct": bench["drift_pct"], "frequencies": frequencies}


def corner_section(corner, command, started, seconds, status, figures, error):
    lines = [f"## {corner}", "", f"Run: `{' '.join(command)}`, started {started}, {seconds / 60:.1f} minutes of wall time, "
             f"exit status {status}, schematic."]
    if figures is None:
        lines += ["", f"The run gave no figures: {error}"]
        return lines
    lines += ["", "| Temperature | Code | Frequency |", "|---|---|---|"]
    for (_, label), value in zip(TEMPERATURES, figures["frequencies"]):
        lines.append(f"| {label} | {figures['code']} | {value:.2f} MHz |")
    lines += ["", f"drift_pct = {figures['drift_pct']:.3f}"]
    return lines


def run_corner(corner, config):
    command = ["signoff", "sim", config, "drift", "--corner", corner, "--samples", "0"]
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    clock = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - clock
    name = os.path.splitext(os.path.basename(config))[0]
    folder = os.path.join("build", "signoff", f"{name}.sim.drift", "spec", "drift", corner)
    figures, error = None, ""
    try:
        with open(os.path.join(folder, "command.log")) as handle:
            bench_log = handle.read()
        with open(os.path.join(folder, "drift_hold.sp.log")) as handle:
            hold_log = handle.read()
        figures = corner_figures(bench_log, hold_log)
    except (OSError, ValueError) as problem:
        error = f"{problem}; the last lines of signoff's output were:\n\n```\n" \
                + "\n".join((result.stdout + result.stderr).splitlines()[-15:]) + "\n```"
    return corner_section(corner, command, started, seconds, result.returncode, figures, error), figures is not None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/hunil.toml")
    parser.add_argument("--corners", nargs="+", default=["ss_cold", "ff_hot"])
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    lines = ["# Drift of a trimmed code at the slow and fast corners", "",
             "Made by `make drift-record`. Each run sweeps the codes at 27 C, takes the code the trim logic would find on that sweep, and then holds it at -20 and 85 C. "
             "The corner sets the process, the supply and the passives, and the bench sets the temperature. "
             "drift_pct is the larger drift, with its sign. The tt corner runs in CI as the `trim_drift` row."]
    passed = True
    for corner in args.corners:
        section, ok = run_corner(corner, args.config)
        passed = passed and ok
        lines += [""] + section
        with open(args.output, "w") as handle:
            handle.write("\n".join(lines) + "\n")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
