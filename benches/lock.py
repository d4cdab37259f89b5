#!/usr/bin/env python3
"""Injection lock range around the searched trim code's free-running frequency."""

import os
import re
import subprocess
import sys

COUNT_LIMIT = 200
COUNT_WINDOW = 4e-6
SETTLE = 2e-6
LOCK_RUN = 3e-6
LOCK_WINDOW = (2e-6, 3e-6)
LOCK_TOLERANCE = 0.002
SPAN = 30e6
BISECTION_STEPS = 7

DECK = """* lock bench run
.include {header}
.include {netlist}
.include {root}/benches/body_channel.spice
.include {root}/benches/drivers.spice

Vdd vdd 0 pwl(0 0 200n {{vdd}})
Vsource tx 0 {source}
Xchannel tx rx_in 0 body_channel
Xlimiter vdd 0 vdd rx_in lim hunil_limiter
Xbias vdd 0 vdd nbias pbias hunil_bias
Xregen vdd 0 vdd lim ref hunil_regenerator
Xvco vdd 0 vdd lim nbias trim4 trim3 trim2 trim1 trim0 vco hunil_vco
Xref_load vdd 0 ref ref_b bench_inverter
Xvco_load vdd 0 vco vco_b bench_inverter
Xlogic_load vdd 0 vco logic_b bench_inverter
{trim}
.save v(vco)
.control
set num_threads=1
tran 0.5n {stop}
wrdata {data} v(vco)
rusage time
.endc
.end
"""


def trim_lines(code):
    lines = []
    for bit in range(5):
        level = "0" if (code >> bit) & 1 else "{vdd}"
        lines.append(f"Vbit{bit} drive{bit} 0 dc {level}")
        lines.append(f"Rbit{bit} drive{bit} gate{bit} 1k")
        lines.append(f"Xbit{bit} vdd 0 gate{bit} trim{bit} bench_inverter")
    return "\n".join(lines)


def read_wrdata(path):
    """Time and value columns written by ngspice's wrdata."""
    samples = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 2:
                raise ValueError(f"garbled line in {path}: {line.strip()}")
            samples.append((float(fields[0]), float(fields[1])))
    if len(samples) < 2:
        raise ValueError(f"no waveform in {path}")
    return samples


def rising_edges(samples, threshold):
    edges = []
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        if v0 < threshold <= v1:
            edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return edges


def count_cycles(edges, start, stop):
    return sum(1 for t in edges if start <= t < stop)


def mean_frequency(edges, start, stop):
    inside = [t for t in edges if start <= t < stop]
    if len(inside) < 3:
        raise ValueError("too few edges for a frequency")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def search_code(count_at):
    """Successive approximation MSB first, as the trim logic runs it."""
    code = 0
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        if count_at(trial) <= COUNT_LIMIT:
            code = trial
    return code


def is_locked(f_ring, f_tone, tolerance=LOCK_TOLERANCE):
    return abs(f_ring - f_tone) <= tolerance * f_tone


def lock_edge(locked_at, inside, outside, steps=BISECTION_STEPS):
    """Last locked frequency between a locked and an unlocked one."""
    if locked_at(outside):
        return outside
    for _ in range(steps):
        middle = (inside + outside) / 2
        if locked_at(middle):
            inside = middle
        else:
            outside = middle
    return inside


def half_range(f0, f_low, f_high):
    return min(f0 - f_low, f_high - f0)


def channel_setting(path):
    with open(path) as handle:
        match = re.search(r"^\.param\s+chan_src_5mv\s*=\s*([0-9.eE+-]+)", handle.read(), re.M)
    if not match:
        raise ValueError(f"chan_src_5mv not found in {path}")
    return float(match.group(1))


class Bench:
    def __init__(self):
        self.root = os.getcwd()
        self.folder = os.environ["SIGNOFF_DIR"]
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.amplitude = channel_setting(os.path.join(self.root, "benches", "body_channel.spice"))
        self.runs = 0

    def simulate(self, code, source, stop):
        self.runs += 1
        name = os.path.join(self.folder, f"lock_{self.runs:02d}")
        with open(name + ".sp", "w") as deck:
            deck.write(DECK.format(header=self.header, netlist=self.netlist, root=self.root,
                                   source=source, trim=trim_lines(code), stop=stop,
                                   data=name + ".data"))
        with open(name + ".log", "w") as log:
            result = subprocess.run(["ngspice", "-b", name + ".sp"], stdout=log,
                                    stderr=subprocess.STDOUT, cwd=self.folder)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed, see {name}.log")
        return rising_edges(read_wrdata(name + ".data"), self.vdd / 2)

    def count(self, code):
        edges = self.simulate(code, "dc 0", SETTLE + COUNT_WINDOW)
        return count_cycles(edges, SETTLE, SETTLE + COUNT_WINDOW)

    def locked(self, code, tone):
        source = f"dc 0 sin(0 {self.amplitude} {tone})"
        edges = self.simulate(code, source, LOCK_RUN)
        return is_locked(mean_frequency(edges, *LOCK_WINDOW), tone)


def main():
    bench = Bench()
    counts = {}

    def count_at(code):
        counts[code] = bench.count(code)
        return counts[code]

    code = search_code(count_at)
    f0 = (counts[code] if code in counts else bench.count(code)) / COUNT_WINDOW
    f_high = lock_edge(lambda f: bench.locked(code, f), f0, f0 + SPAN)
    f_low = lock_edge(lambda f: bench.locked(code, f), f0, f0 - SPAN)
    print(f"searched code {code}, f0 {f0 / 1e6:.3f} MHz, lock from {f_low / 1e6:.3f} "
          f"to {f_high / 1e6:.3f} MHz", file=sys.stderr)
    print(f"half_range_mhz = {half_range(f0, f_low, f_high) / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
