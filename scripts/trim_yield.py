#!/usr/bin/env python3
"""Trim yield over parts drawn from the corners' ring tables and the ring's mismatch."""

import argparse
import datetime
import math
import os
import random
import re
import statistics
import subprocess
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")
TARGET_MHZ = 50.0
WINDOW_PCT = 3.0
POWER_ON_CODE = 16
GATE_S = 4e-6
TARGET_COUNT = 200
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SAMPLE_LINE = re.compile(rf"^(nominal|sample \d+) f_untrimmed_mhz ({NUMBER}) max_step_mhz ({NUMBER})$")
RESULT_LINE = re.compile(r"^part (\d+) code (\d+) count (\d+) done ([01]) cycles (\d+)$")
SOURCES = ("model/hunil_trim_parts.sv", "model/hunil_ring_model.sv", "rtl/hunil_trim.sv")


def read_table(path):
    """Ring frequency in Hz for each of the 32 codes, from the ring_freq lines of a parameter file."""
    freqs = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0] != "ring_freq":
                continue
            if len(fields) != 3:
                raise ValueError(f"{path}: bad ring_freq line: {line.strip()}")
            code, value = int(fields[1]), float(fields[2])
            if not 0 <= code <= 31 or not value > 0 or math.isinf(value):
                raise ValueError(f"{path}: bad ring_freq line: {line.strip()}")
            freqs[code] = value
    missing = [code for code in range(32) if code not in freqs]
    if missing:
        raise ValueError(f"{path}: no ring_freq for codes {missing}")
    return [freqs[code] for code in range(32)]


def read_mismatch(path):
    """The nominal run's and each sample's code-16 frequency and largest step, in MHz."""
    nominal, samples = None, []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            match = SAMPLE_LINE.match(line)
            if not match:
                raise ValueError(f"{path}: unreadable line: {line}")
            figures = (float(match.group(2)), float(match.group(3)))
            if match.group(1) == "nominal":
                nominal = figures
            else:
                samples.append(figures)
    if nominal is None or len(samples) < 2:
        raise ValueError(f"{path}: needs the nominal line and at least two samples")
    return nominal, samples


def offset_sigma(untrimmed_mhz):
    """Relative spread of the code-16 frequency over mismatch samples: sample sigma over the mean."""
    if len(untrimmed_mhz) < 2 or min(untrimmed_mhz) <= 0:
        raise ValueError("the spread needs at least two positive frequencies")
    return statistics.stdev(untrimmed_mhz) / statistics.mean(untrimmed_mhz)


def draw_parts(per_corner, sigma, seed):
    """(index, corner, offset) for each part; every corner gets the same number of parts."""
    rng = random.Random(seed)
    parts = []
    for corner in CORNERS:
        for _ in range(per_corner):
            parts.append((len(parts), corner, rng.gauss(0.0, sigma)))
    return parts


def parts_text(parts, table_paths):
    lines, corner = [], None
    for index, part_corner, offset in parts:
        if part_corner != corner:
            corner = part_corner
            lines.append(f"table {table_paths[corner]}")
        lines.append(f"part {index} {1.0 + offset:.12f}")
    return "\n".join(lines) + "\n"


def read_results(text, count):
    """Code, count and done flag of every part from the logic run; a missing or repeated part fails."""
    results = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match:
            raise ValueError(f"unreadable result line: {line}")
        index = int(match.group(1))
        if index in results:
            raise ValueError(f"part {index} appears twice")
        code = int(match.group(2))
        if code > 31:
            raise ValueError(f"part {index} has code {code}")
        results[index] = (code, int(match.group(3)), match.group(4) == "1")
    missing = [index for index in range(count) if index not in results]
    if missing or len(results) != count:
        raise ValueError(f"{len(missing)} parts have no result")
    return results


def expected_code(freqs_hz, scale):
    best = 0
    for code, value in enumerate(freqs_hz):
        if value * scale * GATE_S <= TARGET_COUNT:
            best = code
    return best


def within_slack(freqs_hz, scale, code, expected):
    """A code one step off the expected one whose boundary count lies within one count of 200."""
    cycles = [value * scale * GATE_S for value in freqs_hz]
    if code == expected + 1:
        return cycles[code] < TARGET_COUNT + 1
    if code + 1 == expected:
        return cycles[expected] > TARGET_COUNT - 1
    return False


def summarise(parts, tables, results):
    """Yield of the window, the worst trimmed frequency and the untrimmed spread, overall and by corner."""
    low = TARGET_MHZ * (1 - WINDOW_PCT / 100)
    high = TARGET_MHZ * (1 + WINDOW_PCT / 100)
    rows = []
    for index, corner, offset in parts:
        code, count, done = results[index]
        scale = 1.0 + offset
        trimmed = tables[corner][code] * scale / 1e6
        expected = expected_code(tables[corner], scale)
        rows.append({
            "index": index, "corner": corner, "offset": offset, "code": code, "count": count, "done": done,
            "trimmed_mhz": trimmed, "untrimmed_mhz": tables[corner][POWER_ON_CODE] * scale / 1e6,
            "inside": done and low <= trimmed <= high,
            "slack": code != expected and within_slack(tables[corner], scale, code, expected),
            "wrong": code != expected and not within_slack(tables[corner], scale, code, expected),
        })

    def group(members):
        worst = max(members, key=lambda row: abs(row["trimmed_mhz"] - TARGET_MHZ))
        untrimmed = [row["untrimmed_mhz"] for row in members]
        return {
            "parts": len(members),
            "inside": sum(row["inside"] for row in members),
            "yield_pct": 100.0 * sum(row["inside"] for row in members) / len(members),
            "worst": worst,
            "trimmed_min": min(row["trimmed_mhz"] for row in members),
            "trimmed_max": max(row["trimmed_mhz"] for row in members),
            "untrimmed_min": min(untrimmed),
            "untrimmed_max": max(untrimmed),
            "untrimmed_mean": statistics.mean(untrimmed),
            "untrimmed_sigma": statistics.stdev(untrimmed) if len(untrimmed) > 1 else 0.0,
            "unfinished": sum(not row["done"] for row in members),
            "at_code_0": sum(row["code"] == 0 for row in members),
            "at_code_31": sum(row["code"] == 31 for row in members),
            "slack": sum(row["slack"] for row in members),
            "wrong": sum(row["wrong"] for row in members),
        }

    if not rows:
        raise ValueError("no parts")
    summary = {"all": group(rows)}
    for corner in CORNERS:
        members = [row for row in rows if row["corner"] == corner]
        if members:
            summary[corner] = group(members)
    return summary, rows


def report(summary, rows, context):
    lines = [
        "# Trim yield over process and mismatch",
        "",
        "Each part is one corner's ring table (the `ring_freq` lines of the files named below), scaled by (1 + offset). "
        "The real trim logic (`rtl/hunil_trim.sv`) searches it in Icarus, with `model/hunil_ring_model.sv` "
        "as its ring and a 10 MHz reference, and the part's trimmed frequency is its table's frequency at "
        "the code found, times the same scale.",
        "",
        f"The offsets are drawn from a normal distribution with a sigma of {100 * context['sigma']:.3f} %, "
        f"which is the sample standard deviation of the code-16 frequency over the {context['samples']} "
        f"fixed-seed mismatch samples of the sweep at tt, divided by their mean. {context['source']} "
        f"The samples' mean was {context['sample_mean']:.3f} MHz against {context['nominal_untrimmed']:.3f} MHz "
        "in the nominal run, and the draw is centred on each corner's own table. "
        f"Python's `random.Random({context['seed']})` draws {context['per_corner']} parts for each corner, "
        "tt first, then ss_cold and ff_hot.",
        "",
        "Note that the offset scales every code of a part alike, so mismatch between the trim units is "
        f"not modelled. The largest step over the samples was {context['sample_step']:.3f} MHz against "
        f"{context['nominal_step']:.3f} MHz in the nominal run.",
        "",
        f"Run: `{context['command']}` on {context['date']}, with the ring tables "
        + ", ".join(f"`{path}`" for path in context["tables"]) + ".",
        "",
        "## Results",
        "",
        "| Corner | Parts | In 50 MHz +/- 3 % | Yield | Trimmed, least | Trimmed, greatest | Worst trimmed |",
        "|---|---|---|---|---|---|---|",
    ]
    for name in ("all",) + CORNERS:
        if name not in summary:
            continue
        group = summary[name]
        worst = group["worst"]
        lines.append(f"| {name} | {group['parts']} | {group['inside']} | {group['yield_pct']:.2f} % | "
                     f"{group['trimmed_min']:.3f} MHz | {group['trimmed_max']:.3f} MHz | "
                     f"{worst['trimmed_mhz']:.3f} MHz (part {worst['index']}) |")
    lines += [
        "",
        "The untrimmed spread is the frequency at the power-on code 16 over the same parts.",
        "",
        "| Corner | Least | Greatest | Mean | Sigma |",
        "|---|---|---|---|---|",
    ]
    for name in ("all",) + CORNERS:
        if name not in summary:
            continue
        group = summary[name]
        lines.append(f"| {name} | {group['untrimmed_min']:.3f} MHz | {group['untrimmed_max']:.3f} MHz | "
                     f"{group['untrimmed_mean']:.3f} MHz | {group['untrimmed_sigma']:.3f} MHz |")
    lines += [
        "",
        "The expected code is the highest whose 4 us count is at most 200. A search may end one code off it "
        "where the count at the boundary lies within one count of 200, because the gate's phase against the "
        "ring moves the count by one.",
        "",
        "| Corner | Searches not finished | Ended on code 0 | Ended on code 31 | One code off, within one count | Other codes off |",
        "|---|---|---|---|---|---|",
    ]
    for name in ("all",) + CORNERS:
        if name not in summary:
            continue
        group = summary[name]
        lines.append(f"| {name} | {group['unfinished']} | {group['at_code_0']} | {group['at_code_31']} | "
                     f"{group['slack']} | {group['wrong']} |")
    outside = [row for row in rows if not row["inside"]]
    lines += ["", f"Parts outside the window: {len(outside)}."]
    if outside:
        lines += ["", "| Part | Corner | Offset | Code | Count | Trimmed |", "|---|---|---|---|---|---|"]
        for row in sorted(outside, key=lambda row: -abs(row["trimmed_mhz"] - TARGET_MHZ))[:20]:
            lines.append(f"| {row['index']} | {row['corner']} | {100 * row['offset']:+.2f} % | {row['code']} | "
                         f"{row['count']} | {row['trimmed_mhz']:.3f} MHz |")
        if len(outside) > 20:
            lines.append("")
            lines.append(f"The table lists the 20 farthest from 50 MHz of the {len(outside)}.")
    return "\n".join(lines) + "\n"


def run_logic(parts_path, results_path, work):
    binary = os.path.join(work, "hunil_trim_parts.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "hunil_trim_parts", "-o", binary, *SOURCES], check=True)
    result = subprocess.run(["vvp", "-n", binary, f"+parts={parts_path}", f"+results={results_path}"],
                            capture_output=True, text=True)
    with open(os.path.join(work, "hunil_trim_parts.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError("the logic run failed: " + (result.stdout + result.stderr)[-500:])
    with open(results_path) as handle:
        return handle.read()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", required=True, help="folder with tt.txt, ss_cold.txt and ff_hot.txt")
    parser.add_argument("--mismatch", required=True, help="code-16 frequencies of the sweep's mismatch samples")
    parser.add_argument("--parts", type=int, default=400, help="parts for each corner")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--work", default="build/trim_yield")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    table_paths = {corner: os.path.join(args.tables, f"{corner}.txt") for corner in CORNERS}
    tables = {corner: read_table(path) for corner, path in table_paths.items()}
    nominal, samples = read_mismatch(args.mismatch)
    sigma = offset_sigma([untrimmed for untrimmed, _ in samples])
    with open(args.mismatch) as handle:
        source = " ".join(line[1:].strip() for line in handle if line.startswith("#"))

    os.makedirs(args.work, exist_ok=True)
    parts = draw_parts(args.parts, sigma, args.seed)
    parts_path = os.path.join(args.work, "parts.txt")
    results_path = os.path.join(args.work, "results.txt")
    with open(parts_path, "w") as handle:
        handle.write(parts_text(parts, {corner: os.path.abspath(path) for corner, path in table_paths.items()}))
    results = read_results(run_logic(parts_path, results_path, args.work), len(parts))
    summary, rows = summarise(parts, tables, results)

    context = {
        "sigma": sigma, "samples": len(samples), "source": source, "seed": args.seed, "per_corner": args.parts,
        "sample_step": max(step for _, step in samples), "nominal_step": nominal[1],
        "sample_mean": statistics.mean(untrimmed for untrimmed, _ in samples), "nominal_untrimmed": nominal[0],
        "command": "python3 scripts/trim_yield.py " + " ".join(argv if argv is not None else sys.argv[1:]),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "tables": list(table_paths.values()),
    }
    with open(args.output, "w") as handle:
        handle.write(report(summary, rows, context))
    overall = summary["all"]
    print(f"trim yield: {overall['inside']} of {overall['parts']} parts in the window, "
          f"worst {overall['worst']['trimmed_mhz']:.3f} MHz")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, subprocess.CalledProcessError) as error:
        print(f"trim_yield: {error}", file=sys.stderr)
        sys.exit(1)
