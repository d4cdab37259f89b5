#!/usr/bin/env python3
"""Frequency per trim code from the sweep bench's logs, as the CSV record that the datasheet plots."""

import argparse
import os
import re
import sys

CODES = 32
CODE_LINE = re.compile(r"^code\s+(\S+):\s+(\S+)\s+MHz$")
CORNER_LINE = re.compile(r"^Circuit:\s+\*\s+run at\s+([^,\s]+),", re.IGNORECASE)


def read_codes(text, source="log"):
    """Frequency in MHz of codes 0 to 31, as printed; a missing, repeated or unreadable code fails."""
    printed = {}
    for line in text.splitlines():
        match = CODE_LINE.match(line.strip())
        if not match:
            continue
        try:
            code = int(match.group(1))
            frequency = float(match.group(2))
        except ValueError as error:
            raise ValueError(f"{source}: unreadable line: {line.strip()}") from error
        if not 0 <= code < CODES:
            raise ValueError(f"{source}: code {code} is outside 0 to {CODES - 1}")
        if code in printed:
            raise ValueError(f"{source}: code {code} is printed twice")
        # The sweep prints 0 MHz when its count ran into the next code.
        if not frequency > 0:
            raise ValueError(f"{source}: code {code} has no frequency ({match.group(2)} MHz)")
        printed[code] = (frequency, match.group(2))
    missing = [code for code in range(CODES) if code not in printed]
    if missing:
        raise ValueError(f"{source}: no frequency for code {', '.join(str(code) for code in missing)}")
    return [printed[code] for code in range(CODES)]


def log_corner(path, text):
    """The corner is the run folder's name (tt, ss_cold), and the process in the log's circuit title must be its first part."""
    corner = os.path.basename(os.path.dirname(os.path.abspath(path)))
    for line in text.splitlines():
        match = CORNER_LINE.match(line.strip())
        if match:
            if match.group(1).lower() != corner.split("_")[0].lower():
                raise ValueError(f"{path}: the log runs at {match.group(1)}, its folder is {corner}")
            break
    return corner


def record(logs, commit, date):
    """CSV text: a comment naming the generator and the run, then corner, code and frequency."""
    if not logs:
        raise ValueError("no sweep logs given")
    if not commit or not date:
        raise ValueError("the run's commit and date are needed for the header")
    lines = [
        f"# made by scripts/sweep_record.py from the sweep logs of the sign-off run at commit {commit} on {date}",
        "corner,code,frequency_mhz",
    ]
    corners = set()
    for path in logs:
        with open(path, errors="replace") as handle:
            text = handle.read()
        corner = log_corner(path, text)
        if corner in corners:
            raise ValueError(f"{path}: corner {corner} is given twice")
        corners.add(corner)
        for code, (_, printed) in enumerate(read_codes(text, path)):
            lines.append(f"{corner},{code},{printed}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="sweep run logs, each in a folder named after its corner")
    parser.add_argument("--commit", required=True, help="commit of the run that wrote the logs")
    parser.add_argument("--date", required=True, help="date of that run")
    parser.add_argument("--output", default="runs/sweep_codes.csv")
    args = parser.parse_args(argv)
    text = record(args.logs, args.commit, args.date)
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"sweep_record: {error}", file=sys.stderr)
        sys.exit(1)
