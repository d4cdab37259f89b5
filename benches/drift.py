#!/usr/bin/env python3
"""Drift of a code trimmed at 27 C, held across -20 and 85 C."""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ring_search import read_sweep, search_code, short_sweep  # noqa: E402

TRIM_TEMP = 27
TEMPERATURES = (-20, 85)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

HOLD_DECK = """* ring at a held trim code, across temperature
.include {header}
.include {netlist}
.include {root}/benches/body_channel.spice
.include {root}/benches/drivers.spice

.include {root}/benches/ring_fixture.spice

{code_sources}
.csparam supply = {{vdd}}

.control
set num_threads=1
save v(vco_out)
let half = supply / 2
{runs}
rusage time
.endc
.end
"""

# The limiter's coupling capacitors settle its bias, and so the ring, within about 2 us.
# Each run has its own measure names: a failed measure keeps its old value, which would read as no drift.
RUN = """option temp={temp}
tran 0.1n 4.5u 0 0.3n
meas tran first_{label} when v(vco_out)=$&half rise=1 from=3u
meas tran last_{label} when v(vco_out)=$&half rise=61 from=3u
let f_{label} = 60 / (last_{label} - first_{label}) / 1e6
echo "hold_f_{label} = $&f_{label}"
"""


def read_figures(text):
    """Last value printed under each name; a name printed with no number is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise ValueError(f"unreadable figure {name} = {value}") from error
        if not math.isfinite(figures[name]):
            raise ValueError(f"unreadable figure {name} = {value}")
    return figures


def temp_label(temp):
    return f"m{-temp}" if temp < 0 else f"p{temp}"


def code_sources(code):
    if not 0 <= code <= 31 or code != int(code):
        raise ValueError(f"trim code {code} is not a 5-bit code")
    lines = []
    for bit in range(5):
        level = "{vdd}" if (int(code) >> bit) & 1 else "0"
        lines.append(f"Vcode{bit} code{bit} 0 {level}")
        lines.append(f"xbuf{bit} vdd 0 code{bit} trim{bit} bench_buffer")
    return "\n".join(lines)


def drift_pct(reference_mhz, others_mhz):
    """Largest drift from the reference frequency, in percent, with its sign."""
    if reference_mhz <= 0 or not others_mhz:
        raise ValueError("drift needs a positive reference and at least one other frequency")
    worst = max(others_mhz, key=lambda value: abs(value - reference_mhz))
    return 100.0 * (worst - reference_mhz) / reference_mhz


def hold_runs(temperatures):
    return "".join(RUN.format(temp=temp, label=temp_label(temp)) for temp in temperatures)


def held_frequencies(figures, temperatures):
    """Frequency at each temperature, in order; any one missing is a failed run."""
    names = ["hold_f_" + temp_label(temp) for temp in temperatures]
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError("no frequency for " + ", ".join(missing))
    return [figures[name] for name in names]


def run_deck(path, folder):
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(path + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {path}")
    return read_figures(log)


def sweep_deck(root, header, netlist, temp):
    text = open(os.path.join(root, "benches", "sweep.spice")).read()
    text = text.replace(".include benches/", f".include {root}/benches/")
    text = text.replace(".control\n", f".control\noption temp={temp}\n", 1)
    title, body = text.split("\n", 1)
    return short_sweep(f"{title}\n.include {header}\n.include {netlist}\n{body}")


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # The code the trim logic finds at 27 C, from its own rule on a sweep at 27 C: the highest code whose
    # 4 us count is at most 200. The trim rows run the logic itself; here it would cost twice the CPU.
    search = os.path.join(folder, "drift_sweep.sp")
    with open(search, "w") as handle:
        handle.write(sweep_deck(root, header, netlist, TRIM_TEMP))
    run_deck(search, folder)
    code = search_code(read_sweep(open(search + ".log").read()))

    # held code across temperature
    temperatures = (TRIM_TEMP,) + TEMPERATURES
    runs = hold_runs(temperatures)
    hold = os.path.join(folder, "drift_hold.sp")
    with open(hold, "w") as handle:
        handle.write(HOLD_DECK.format(header=header, netlist=netlist, root=root,
                                      code_sources=code_sources(code), runs=runs))
    reference, *others = held_frequencies(run_deck(hold, folder), temperatures)
    print(f"drift_code = {code}")
    print(f"drift_pct = {drift_pct(reference, others):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
