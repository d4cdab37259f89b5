#!/usr/bin/env python3
"""Bit-by-bit lock trace of a receive run: limiter swing, ring and ref frequency, ring phase and filter level."""

import argparse
import sys

import numpy as np

SIGNALS = ("rx_in", "lim", "ref", "vco", "up_f", "dn_f", "bits")
BIT_PERIOD = 200e-9
PREAMBLE_BITS = 8
DATA_BITS = 32


def read_trace(path):
    """Signals of an ngspice wrdata file written in the order of SIGNALS, each column pair (time, value)."""
    raw = np.loadtxt(path, ndmin=2)
    if raw.shape[1] != 2 * len(SIGNALS):
        raise ValueError(f"{path}: {raw.shape[1]} columns, {2 * len(SIGNALS)} expected")
    if not np.all(np.isfinite(raw)):
        raise ValueError(f"{path}: a value is not a number")
    time = raw[:, 0]
    return time, {name: raw[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}


def rising_edges(time, signal, level, start, stop):
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], signal[keep]
    index = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def edge_frequency(edges):
    if len(edges) < 3:
        return 0.0
    return (len(edges) - 1) / (edges[-1] - edges[0])


def ring_phase(ref_edges, vco_edges, tone_hz):
    """Mean phase of each ring edge after the ref edge before it, in degrees, and its spread."""
    phases = []
    for edge in vco_edges:
        before = ref_edges[ref_edges <= edge]
        if len(before):
            phases.append(((edge - before[-1]) * tone_hz) % 1.0)
    if not phases:
        return float("nan"), float("nan")
    vectors = np.exp(2j * np.pi * np.array(phases))
    mean = np.angle(vectors.mean())
    spread = np.std(np.angle(vectors * np.exp(-1j * mean)))
    return float(np.degrees(mean)), float(np.degrees(spread))


def bit_rows(time, signals, supply, bit_start):
    """One row a bit over the preamble and the data, from the settled middle of each bit."""
    rows = []
    first = bit_start + PREAMBLE_BITS * BIT_PERIOD
    for index in range(-PREAMBLE_BITS, DATA_BITS):
        start = first + index * BIT_PERIOD
        window = (time >= start + 50e-9) & (time <= start + 150e-9)
        if window.sum() < 10:
            raise ValueError(f"bit {index} has too few time points")
        one = signals["bits"][window].mean() > 0.5
        tone = 60e6 if one else 40e6
        ref = rising_edges(time, signals["ref"], supply / 2, start + 50e-9, start + 150e-9)
        vco = rising_edges(time, signals["vco"], supply / 2, start + 50e-9, start + 150e-9)
        phase, spread = ring_phase(ref, vco, tone)
        centre = (time >= start + 75e-9) & (time <= start + 125e-9)
        rx_in = signals["rx_in"][window]
        lim = signals["lim"][window]
        rows.append({
            "bit": index, "tone_mhz": tone / 1e6,
            "rx_in_mv": 500 * (rx_in.max() - rx_in.min()),
            "lim_low": lim.min(), "lim_high": lim.max(),
            "ref_mhz": edge_frequency(ref) / 1e6, "ring_mhz": edge_frequency(vco) / 1e6,
            "phase_deg": phase, "spread_deg": spread,
            "centre_mv": 1000 * (signals["up_f"][centre] - signals["dn_f"][centre]).mean(),
        })
    return rows


def summary(rows, supply):
    """Per tone: the least limiter swing as a share of the supply, and the data bits whose ring left the tone."""
    result = {}
    for tone in (40.0, 60.0):
        mine = [row for row in rows if row["tone_mhz"] == tone]
        data = [row for row in mine if row["bit"] >= 0]
        result[tone] = {
            "swing_pct": 100 * min(row["lim_high"] - row["lim_low"] for row in mine) / supply,
            "unlocked": sum(abs(row["ring_mhz"] - tone) > 1.0 for row in data),
            "bits": len(data),
        }
    return result


def table(rows):
    lines = ["| Bit | Tone | rx_in peak | lim low..high | ref | ring | ring phase, spread | bit-centre level |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['bit']} | {row['tone_mhz']:.0f} MHz | {row['rx_in_mv']:.2f} mV | "
                     f"{row['lim_low']:.2f}..{row['lim_high']:.2f} V | {row['ref_mhz']:.1f} MHz | {row['ring_mhz']:.1f} MHz | "
                     f"{row['phase_deg']:.0f}, {row['spread_deg']:.0f} deg | {row['centre_mv']:.1f} mV |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace")
    parser.add_argument("--supply", type=float, required=True)
    parser.add_argument("--bit-start", type=float, required=True, help="seconds")
    parser.add_argument("--rows", action="store_true", help="print the table of every bit")
    args = parser.parse_args(argv)
    time, signals = read_trace(args.trace)
    rows = bit_rows(time, signals, args.supply, args.bit_start)
    for tone, figures in summary(rows, args.supply).items():
        print(f"{tone:.0f} MHz: least limiter swing {figures['swing_pct']:.0f} % of the supply, "
              f"ring off the tone by over 1 MHz in {figures['unlocked']} of {figures['bits']} data bits")
    if args.rows:
        print("\n".join(table(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
