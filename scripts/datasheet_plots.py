#!/usr/bin/env python3
"""Datasheet plots from the records in runs/: trim sweep, bit-centre levels against input level, bit error rate."""

import argparse
import csv
import os
import sys
import textwrap

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LEVEL_SECTION = "## On the present circuits"
LEVEL_COLUMNS = ("Corner", "Code", "Level (mV)", "midpoint_mv", "low_one_mv", "high_zero_mv")
BER_COLUMNS = ("corner", "amplitude_mv", "bits", "errors")


def read_commented_csv(path):
    """Comment lines before the header, and the rows as dictionaries."""
    with open(path, newline="") as handle:
        lines = handle.read().splitlines()
    comments = [line.lstrip("# ").strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not body:
        raise ValueError(f"{path}: no header line")
    return comments, list(csv.DictReader(body))


def read_sweep(path):
    """(run, {corner: [MHz of codes 0 to 31]}); every corner needs every code once."""
    comments, rows = read_commented_csv(path)
    if not comments:
        raise ValueError(f"{path}: no header comment naming the run")
    sweep = {}
    for row in rows:
        try:
            corner = row["corner"]
            code = int(row["code"])
            frequency = float(row["frequency_mhz"])
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: unreadable row {row}") from error
        codes = sweep.setdefault(corner, {})
        if code in codes:
            raise ValueError(f"{path}: {corner} code {code} is given twice")
        codes[code] = frequency
    missing = [corner for corner in CORNERS if corner not in sweep]
    if missing:
        raise ValueError(f"{path}: no sweep at {', '.join(missing)}")
    for corner, codes in sweep.items():
        if sorted(codes) != list(range(32)):
            absent = [str(code) for code in range(32) if code not in codes]
            raise ValueError(f"{path}: {corner} lacks code {', '.join(absent) or 'numbering'}")
    return comments[0], {corner: [codes[code] for code in range(32)] for corner, codes in sweep.items()}


def read_level(path):
    """Rows of the level table on the present circuits in runs/level.md, numbers as floats."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        start = lines.index(LEVEL_SECTION)
    except ValueError as error:
        raise ValueError(f"{path}: no section '{LEVEL_SECTION}'") from error
    table = []
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        if line.startswith("|"):
            table.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif table:
            break
    if len(table) < 3:
        raise ValueError(f"{path}: no level table under '{LEVEL_SECTION}'")
    header = table[0]
    missing = [name for name in LEVEL_COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path}: level table lacks {', '.join(missing)}")
    rows = []
    for cells in table[2:]:
        if len(cells) != len(header):
            raise ValueError(f"{path}: level row of {len(cells)} cells: {cells}")
        row = dict(zip(header, cells))
        try:
            rows.append({
                "corner": row["Corner"],
                "code": int(row["Code"]),
                "level_mv": float(row["Level (mV)"]),
                "midpoint_mv": float(row["midpoint_mv"]),
                "low_one_mv": float(row["low_one_mv"]),
                "high_zero_mv": float(row["high_zero_mv"]),
            })
        except ValueError as error:
            raise ValueError(f"{path}: unreadable level row {cells}") from error
    return rows


def read_ber(path):
    """(run, rows) of runs/ber.csv, or None when the file does not exist yet."""
    if not os.path.exists(path):
        return None
    comments, rows = read_commented_csv(path)
    if not rows:
        raise ValueError(f"{path}: no rows")
    missing = [name for name in BER_COLUMNS if name not in rows[0]]
    if missing:
        raise ValueError(f"{path}: lacks column {', '.join(missing)}")
    records = []
    for row in rows:
        try:
            record = {
                "corner": row["corner"],
                "amplitude_mv": float(row["amplitude_mv"]),
                "bits": int(row["bits"]),
                "errors": int(row["errors"]),
            }
        except (TypeError, ValueError) as error:
            raise ValueError(f"{path}: unreadable row {row}") from error
        if record["bits"] <= 0 or not 0 <= record["errors"] <= record["bits"]:
            raise ValueError(f"{path}: {record['errors']} errors in {record['bits']} bits")
        records.append(record)
    return (comments[0] if comments else os.path.basename(path)), records


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_sweep(run, sweep, output):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.axhspan(48.5, 51.5, color="0.9", label="48.5 to 51.5 MHz")
    for corner in CORNERS:
        axes.plot(range(32), sweep[corner], marker=".", color=COLOURS[corner], label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("free-running frequency (MHz)")
    axes.set_xlim(-0.5, 31.5)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title("Trim sweep bench, ring from its schematic, extracted decision path as its load\n"
                   + textwrap.fill(run, 90), fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_level(rows, output):
    plt = pyplot()
    from matplotlib.lines import Line2D
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.axhspan(-20, 20, color="0.9")
    styles = (("low_one_mv", "o", "-", "lowest 60 MHz bit"), ("high_zero_mv", "s", "--", "highest 40 MHz bit"),
              ("midpoint_mv", "x", ":", "midpoint"))
    handles = []
    for corner in CORNERS:
        points = sorted((row for row in rows if row["corner"] == corner), key=lambda row: row["level_mv"])
        if not points:
            raise ValueError(f"no level rows at {corner}")
        levels = [row["level_mv"] for row in points]
        for key, marker, line, _ in styles:
            axes.plot(levels, [row[key] for row in points], marker=marker, linestyle=line, color=COLOURS[corner])
        handles.append(Line2D([], [], color=COLOURS[corner], label=f"{corner}, code {points[0]['code']}"))
    for _, marker, line, name in styles:
        handles.append(Line2D([], [], color="0.3", marker=marker, linestyle=line, label=name))
    axes.set_xscale("log")
    axes.minorticks_off()
    axes.set_xticks([5, 10, 20, 50])
    axes.set_xticklabels(["5", "10", "20", "50"])
    axes.set_xlabel("larger tone at rx_in (mV peak)")
    axes.set_ylabel("bit-centre average of up_f - dn_f (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(handles=handles, loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=7)
    axes.set_title("Bit-centre levels against input level, level bench, decision path extracted\n"
                   "runs/level.md, on the circuits of the CI run in runs/ci.md", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_ber(run, records, output):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    from matplotlib.ticker import FuncFormatter
    named = {record["corner"] for record in records}
    corners = [corner for corner in CORNERS if corner in named] + sorted(named - set(CORNERS))
    for corner in corners:
        points = sorted((record for record in records if record["corner"] == corner),
                        key=lambda record: record["amplitude_mv"])
        colour = COLOURS.get(corner)
        counted = [point for point in points if point["errors"] > 0]
        clean = [point for point in points if point["errors"] == 0]
        axes.plot([point["amplitude_mv"] for point in counted],
                  [point["errors"] / point["bits"] for point in counted],
                  marker="o", color=colour, label=corner)
        # no errors: drawn open at one error in the bits run, which bounds the rate from above
        axes.plot([point["amplitude_mv"] for point in clean], [1.0 / point["bits"] for point in clean],
                  marker="v", linestyle="none", markerfacecolor="none", color=colour,
                  label=f"{corner}, no errors (at 1 / bits)")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xticks(sorted({record["amplitude_mv"] for record in records}))
    axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.xaxis.set_minor_formatter(FuncFormatter(lambda value, _: ""))
    axes.set_xlabel("larger tone at rx_in (mV peak)")
    axes.set_ylabel("bit error rate")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Bit error rate against amplitude, chip-level model\n" + textwrap.fill(run, 90), fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="runs")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)

    run, sweep = read_sweep(os.path.join(args.runs, "sweep_codes.csv"))
    plot_sweep(run, sweep, os.path.join(args.doc, "datasheet_sweep.png"))

    level = read_level(os.path.join(args.runs, "level.md"))
    plot_level(level, os.path.join(args.doc, "datasheet_level.png"))

    ber_path = os.path.join(args.runs, "ber.csv")
    ber = read_ber(ber_path)
    if ber is None:
        print(f"datasheet_plots: {ber_path} does not exist yet, so no bit error rate plot")
    else:
        plot_ber(ber[0], ber[1], os.path.join(args.doc, "datasheet_ber.png"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
