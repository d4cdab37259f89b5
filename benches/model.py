#!/usr/bin/env python3
"""Chip-level model against the transistors at one corner: block runs, parameters, model, comparison."""

import bisect
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import rx_stimulus  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drift import read_figures  # noqa: E402
from ring_search import read_sweep, search_code, short_sweep  # noqa: E402


OFFSET = 5e6
SETTLE = 2e-6
SEGMENT = 0.5e-6
LEVELS_MV = (1, 2, 5, 10, 50)
REFERENCE_MV = 5
LOCK_BRACKET = (12e6, 36e6)
LOCK_STEPS = 4
LOCK_TONE = 0.8e-6
LOCK_GAP = 0.2e-6
SIDES = (1, 0, -1)
WIDE_OFFSET = 15e6
ADLER_K = 0.001
TONE_LOW = 40e6
TONE_HIGH = 60e6
BIT_START = 2e-6
BIT_PERIOD = 200e-9
SAMPLE_DELAY = 100e-9
PREAMBLE_BITS = 4
COMPARED_BITS = 16
LOW_BITS = 16
LOW_LEVEL_MV = 1
NOISE_HOLD = 4e-9
MODEL_STEP = 0.25e-9
MODEL_SEED = 11

INJECTION_DECK = """* tone segments at the model's code: {title}
.include {header}
.include {netlist}
.include {root}/benches/body_channel.spice
.include {root}/benches/drivers.spice
.include {root}/ip/hunil_rx.spice

Vramp vsupply 0 pwl(0 0 200n {{vdd}})
Rsupply vsupply vdd 0.2
Vlevel level 0 pwl({level_points})
Btx tx 0 V = {{chan_src_5mv / 5}} * v(level) * ({tone})
xchannel tx rx_in 0 body_channel
Vsample_idle sample_idle 0 0
xsample vdd 0 sample_idle sample_clk bench_buffer
xrx vdd 0 rx_in sample_clk trim4 trim3 trim2 trim1 trim0 vco_out rx_data hunil_rx
crx_data rx_data 0 5f
xvco_gate vdd 0 vco_out vco_clk bench_inverter
cvco_gate vco_clk 0 2f
{code}
.control
set num_threads=1
option klu
save v(rx_in) v(xrx.ref) v(vco_out)
tran 0.1n {stop} 0 0.3n
wrdata {data} v(rx_in) v(xrx.ref) v(vco_out)
rusage time
.endc
.end
"""

DETECTOR_DECK = """* phase detector and filter: pulse level, reset width and time constant
.include {header}
.include {netlist}
.include {root}/benches/drivers.spice

.subckt pd_case vdd vss ref_src vco_src clk pbias up dn up_f dn_f
rref ref_src ref_in 100
xref vdd vss ref_in ref bench_buffer
rvco vco_src vco_in 100
xvco vdd vss vco_in vco bench_buffer
xpd vdd vss vco ref up dn hunil_phase_detector
xfilter vss up dn up_f dn_f hunil_filter
xcomp vdd vss up_f dn_f clk pbias decision hunil_comparator
cdecision decision vss 5f
.ends pd_case

Vdd vdd_src 0 pwl(0 0 20n {{vdd}})
Rdd vdd_src vdd 0.2
xbias vdd 0 nbias pbias hunil_bias
cnbias nbias 0 20f
Vclk clk 0 0

* 50 MHz, ref {lead}n ahead
Vref_a ref_a 0 pulse(0 {{vdd}} 100n 0.2n 0.2n 9.8n 20n)
Vvco_a vco_a 0 pulse(0 {{vdd}} {late}n 0.2n 0.2n 9.8n 20n)
xlead vdd 0 ref_a vco_a clk pbias up_a dn_a up_fa dn_fa pd_case

* one long ref pulse and no ring edge: a step on up through the detector's own buffer
Vref_b ref_b 0 pulse(0 {{vdd}} 300n 0.2n 0.2n 300n 1)
Vvco_b vco_b 0 0
xstep vdd 0 ref_b vco_b clk pbias up_b dn_b up_fb dn_fb pd_case

.csparam half = {{vdd / 2}}
.control
set num_threads=1
tran 0.02n 620n 0 0.05n
let diff_a = v(up_fa) - v(dn_fa)
meas tran average avg diff_a from=400n to=600n
meas tran reset_width trig v(dn_a) val=$&half rise=10 targ v(dn_a) val=$&half fall=10
meas tran top find v(up_fb) at=600n
meas tran base find v(up_fb) at=299n
let mark = base + 0.632 * (top - base)
meas tran t_step when v(up_b)=$&half rise=1 from=290n
meas tran t_mark when v(up_fb)=$&mark rise=1 from=290n
let tau = t_mark - t_step
echo "pd_average = $&average"
echo "pd_reset_width = $&reset_width"
echo "pd_step_top = $&top"
echo "filter_tau = $&tau"
rusage time
.endc
.end
"""

CHANNEL_DECK = """* channel and receiver input at the two tones
.include {header}
.include {netlist}
.include {root}/benches/body_channel.spice
.include {root}/benches/drivers.spice
.include {root}/ip/hunil_rx.spice

Vdd vdd 0 {{vdd}}
Vsource tx 0 dc 0 ac 1
xchannel tx rx_in 0 body_channel
Vsample_idle sample_clk 0 0
xrx vdd 0 rx_in sample_clk trim4 trim3 trim2 trim1 trim0 vco_out rx_data hunil_rx
{code}
.control
set num_threads=1
ac lin 3 40meg 60meg
let gain = abs(v(rx_in) / v(tx))
let gain_40 = gain[0]
let gain_60 = gain[2]
echo "channel_gain_40 = $&gain_40"
echo "channel_gain_60 = $&gain_60"
.endc
.end
"""

RECEIVER_DECK = """* receiver at the model's code on the model's stimulus
.include {header}
.include {netlist}
.include {root}/benches/body_channel.spice
.include {root}/benches/drivers.spice
.include {root}/ip/hunil_rx.spice

.param code = {code}
.param phase60 = 0
.param bit_start = {bit_start}
.param bit_period = {bit_period}
.param sample_delay = {sample_delay}
Vbits bits 0 pwl({bit_points})
Rbits bits 0 1meg
Vlevel level_mv 0 pwl({level_points})
.include {root}/benches/held_receiver.spice

.control
set num_threads=1
option klu
save v(xrx.up_f) v(xrx.dn_f) v(rx_data)
tran 0.1n {stop} 0 0.3n
wrdata {data} v(xrx.up_f) v(xrx.dn_f) v(rx_data)
rusage time
.endc
.end
"""


# readers



def read_columns(path, count):
    """wrdata output: time then value for each vector; returns the time and value columns."""
    columns = [[] for _ in range(count + 1)]
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise ValueError(f"garbled line in {path}: {line.strip()}")
            values = [float(field) for field in fields]
            columns[0].append(values[0])
            for index in range(count):
                columns[index + 1].append(values[2 * index + 1])
    if len(columns[0]) < 2:
        raise ValueError(f"no waveform in {path}")
    return columns


# waveforms

def crossings(times, values, level, rising=True):
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before >= level > after):
            edges.append(times[index - 1] + (level - before) * (times[index] - times[index - 1]) / (after - before))
    return edges


def inside(edges, start, stop):
    return [edge for edge in edges if start <= edge < stop]


def duty_cycle(rises, falls, start, stop):
    """Mean high time over mean period of the whole cycles between start and stop."""
    rises = inside(rises, start, stop)
    highs = []
    for rise in rises[:-1]:
        following = [fall for fall in falls if fall > rise]
        if following:
            highs.append(following[0] - rise)
    if len(rises) < 3 or not highs:
        raise ValueError("too few edges for a duty cycle")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    return sum(highs) / len(highs) / period


def edge_delay(ref_rises, vco_rises, start, stop, period):
    """Mean time from each ref edge to the nearest ring edge, wrapped into half a period either side."""
    vco = inside(vco_rises, start - period, stop + period)
    delays = []
    for ref in inside(ref_rises, start, stop):
        nearest = min(vco, key=lambda edge: abs(edge - ref))
        delays.append(nearest - ref)
    if len(delays) < 3:
        raise ValueError("too few edges for a delay")
    return sum(delays) / len(delays)


def is_locked(vco_rises, start, stop, tone, tolerance=0.002):
    edges = inside(vco_rises, start, stop)
    if len(edges) < 3:
        raise ValueError("too few ring edges")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    return abs(frequency - tone) <= tolerance * tone, frequency


def peak(times, values, start, stop):
    window = [value for time, value in zip(times, values) if start <= time < stop]
    if len(window) < 10:
        raise ValueError("too few samples for a peak")
    return (max(window) - min(window)) / 2


# fits



def side_phase(delay, centre, tone):
    """Locked phase (cycles) from a side's delay against the delay at f0, with the edge offset a pure time."""
    return (centre - delay) * tone


def adler_rate(theta, k, coupling):
    angle = 2 * math.pi * theta
    return coupling * k * math.sin(angle) / (1 + k * math.cos(angle))


def half_range(k, coupling):
    return coupling * k / math.sqrt(1 - k * k)


def fit_coupling(offset_hz, theta, lock_hz):
    """K and the coupling (w0 / 2Q, in Hz) from the locked phase at one offset and the half-range."""
    angle = 2 * math.pi * abs(theta)
    if not 0 < angle < math.pi / 2:
        raise ValueError(f"locked phase {math.degrees(angle):.1f} degrees is outside the fit")

    def excess(k):
        return offset_hz * (1 + k * math.cos(angle)) / (math.sin(angle) * math.sqrt(1 - k * k)) - lock_hz

    low, high = 0.0, 0.999
    if excess(low) > 0:
        raise ValueError("the half-range is below Adler's limit for this phase")
    if excess(high) < 0:
        raise ValueError("no K below 1 fits this phase and half-range")
    for _ in range(60):
        middle = (low + high) / 2
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    k = (low + high) / 2
    coupling = offset_hz * (1 + k * math.cos(angle)) / (k * math.sin(angle))
    return k, coupling


def locked_phase(offset_hz, k, coupling):
    """Phase (cycles) at which the equation holds still for a tone offset_hz below f0."""
    if offset_hz >= half_range(k, coupling):
        raise ValueError("the offset is beyond the lock range")
    low, high = 0.0, 0.5
    for _ in range(60):
        middle = (low + high) / 2
        if adler_rate(middle, k, coupling) < offset_hz and math.cos(2 * math.pi * middle) > -k:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit_side(offset_hz, theta, lock_hz):
    """K and coupling of one side of f0; Adler's limit when the half-range is below what the phase allows.

    Returns K, the coupling and whether the half-range was met.
    """
    try:
        k, coupling = fit_coupling(offset_hz, theta, lock_hz)
        return k, coupling, True
    except ValueError as error:
        if "Adler" not in str(error):
            raise
    angle = 2 * math.pi * abs(theta)
    return ADLER_K, offset_hz / (ADLER_K * math.sin(angle)), False


def k_from_phase(offset_hz, theta, coupling):
    angle = 2 * math.pi * abs(theta)
    denominator = coupling * math.sin(angle) - offset_hz * math.cos(angle)
    if denominator <= 0:
        raise ValueError("locked phase too large for the coupling")
    return offset_hz / denominator


def beat_rate(k, coupling, offset_hz, points=2000):
    """Mean slip rate of the phase equation when the offset is beyond lock."""
    total = 0.0
    for index in range(points):
        theta = (index + 0.5) / points
        speed = offset_hz - adler_rate(theta, k, coupling)
        if speed <= 0:
            return 0.0
        total += 1 / speed / points
    return 1 / total


def k_from_beat(offset_hz, beat_hz, coupling):
    """K that gives the measured slip rate at this offset."""
    low, high = 0.0, 0.999
    if beat_rate(high, coupling, offset_hz) > beat_hz:
        raise ValueError("beat too fast for any K")
    for _ in range(50):
        middle = (low + high) / 2
        if beat_rate(middle, coupling, offset_hz) > beat_hz:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# stimulus

def pwl(points):
    return " ".join(f"{time:.4e} {value:.6g}" for time, value in points)


def tone_expression(segments):
    """B-source factor for tone segments (start, stop, frequency), each starting at zero phase."""
    terms = [f"(time >= {start:.6e} && time < {stop:.6e} ? sin(2 * pi * {frequency:.6e} * (time - {start:.6e})) : 0)"
             for start, stop, frequency in segments]
    return " + ".join(terms)


def level_points(levels):
    """PWL of the source level in mV from (start, level) steps, 1 ns edges."""
    points = [(0, levels[0][1])]
    for index in range(1, len(levels)):
        at, level = levels[index]
        points += [(at - 1e-9, levels[index - 1][1]), (at, level)]
    return points


def bisect_bracket(bracket, locked):
    """Next bracket (last locked, first unlocked) after testing its middle."""
    inside, outside = bracket
    middle = (inside + outside) / 2
    return (middle, outside) if locked else (inside, middle)


def compare_bits():
    """Preamble, then PRBS7 bits at 5 mV, then at 1 mV; (value, level, counted)."""
    preamble, data = rx_stimulus.pattern()
    bits = [(value, 5.0, 0) for value in preamble[:PREAMBLE_BITS]]
    bits += [(value, 5.0, 1) for value in data[:COMPARED_BITS]]
    bits += [(value, float(LOW_LEVEL_MV), 1) for value in data[COMPARED_BITS:COMPARED_BITS + LOW_BITS]]
    return bits


def bit_pwl(bits):
    points = [(0, bits[0][0])]
    for index, (value, _, _) in enumerate(bits):
        at = BIT_START + index * BIT_PERIOD
        if index and value != bits[index - 1][0]:
            points += [(at - 50e-12, bits[index - 1][0]), (at + 50e-12, value)]
    return points


def level_pwl(bits):
    points = [(0, bits[0][1])]
    for index, (_, level, _) in enumerate(bits):
        at = BIT_START + index * BIT_PERIOD
        if index and level != bits[index - 1][1]:
            points += [(at - 50e-12, bits[index - 1][1]), (at + 50e-12, level)]
    return points


def centre_levels(times, up, dn, rx_data, bits, vdd):
    """Bit-centre average of up_f - dn_f over 50 ns and the decision read before the next edge, per bit."""
    results = []
    for index in range(len(bits)):
        edge = BIT_START + index * BIT_PERIOD + SAMPLE_DELAY
        start, stop = edge - 25e-9, edge + 25e-9
        first = bisect.bisect_right(times, start)
        last = bisect.bisect_left(times, stop)
        if first == 0 or last >= len(times):
            raise ValueError("the run does not cover every bit")

        def difference(time):
            step = bisect.bisect_right(times, time)
            span = times[step] - times[step - 1]
            before = up[step - 1] - dn[step - 1]
            after = up[step] - dn[step]
            return before + (after - before) * (time - times[step - 1]) / span

        points = [(start, difference(start))]
        points += [(times[step], up[step] - dn[step]) for step in range(first, last)]
        points.append((stop, difference(stop)))
        area = sum((a[1] + b[1]) / 2 * (b[0] - a[0]) for a, b in zip(points, points[1:]))
        read = bisect.bisect_left(times, edge + BIT_PERIOD - 1e-9)
        if read >= len(times):
            raise ValueError("the run ends before the last decision")
        results.append((rx_data[read] > vdd / 2, area / 50e-9 * 1e3))
    return results


def tone_error_pct(model, transistors, bits, value):
    """Mean bit-centre level of one tone's counted 5 mV bits, model against transistors, in percent."""
    chosen = [index for index, (sent, level, counted) in enumerate(bits) if counted and sent == value and level == 5.0]
    if not chosen:
        raise ValueError("no bits of that tone to compare")
    model_mean = sum(model[index] for index in chosen) / len(chosen)
    transistor_mean = sum(transistors[index] for index in chosen) / len(chosen)
    return 100 * abs(model_mean - transistor_mean) / abs(transistor_mean), model_mean, transistor_mean


# runs

class Bench:
    def __init__(self):
        self.root = os.getcwd()
        self.folder = os.environ["SIGNOFF_DIR"]
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])

    def path(self, name):
        return os.path.join(self.folder, name)

    def simulate(self, name, text):
        deck = self.path(name + ".sp")
        with open(deck, "w") as handle:
            handle.write(text)
        # from the project's root, where the decks' relative includes resolve
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.root, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(deck + ".log", "w") as handle:
            handle.write(log)
        if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
            raise RuntimeError(f"ngspice failed on {deck}")
        return log

    def own_deck(self, name):
        """A project deck with the header and netlist in front and its includes made absolute."""
        text = open(os.path.join(self.root, "benches", name)).read()
        text = text.replace(".include benches/", f".include {self.root}/benches/")
        title, body = text.split("\n", 1)
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}"

    def code_lines(self, code):
        lines = []
        for bit in range(5):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            lines += [f"Vcode{bit} code{bit}_src 0 {level}", f"Rcode{bit} code{bit}_src code{bit}_in 1k",
                      f"xcode{bit} vdd 0 code{bit}_in trim{bit} bench_buffer"]
        return "\n".join(lines)

    def tone_run(self, name, title, code, segments, levels, stop):
        data = self.path(name + ".data")
        self.simulate(name, INJECTION_DECK.format(
            title=title, header=self.header, netlist=self.netlist, root=self.root,
            level_points=pwl(level_points(levels)), tone=tone_expression(segments), code=self.code_lines(code),
            stop=stop, data=data))
        times, rx_in, ref, vco = read_columns(data, 3)
        half = self.vdd / 2
        return (times, rx_in, crossings(times, ref, half), crossings(times, ref, half, rising=False),
                crossings(times, vco, half), crossings(times, vco, half, rising=False))

    def injection(self, code, f0):
        """Ring edge against ref edge, duty cycles and pin level at f0 + 5, f0 and f0 - 5 MHz at each level,
        and at f0 +/- 15 MHz at 5 mV.

        Every segment holds a whole number of tone cycles and starts at zero phase, so that a level step
        never puts a voltage step on the channel."""
        segments, levels, windows = [], [(0, LEVELS_MV[0])], []
        at = SETTLE
        plan = [(level, sign, OFFSET) for level in LEVELS_MV for sign in SIDES]
        plan += [(REFERENCE_MV, sign, WIDE_OFFSET) for sign in (1, -1)]
        for level, sign, offset in plan:
            tone = f0 + sign * offset
            span = round(SEGMENT * tone) / tone
            segments.append((at, at + span, tone))
            levels.append((at, level))
            windows.append((level, sign * offset, at + span / 2, at + span, tone))
            at += span
        times, rx_in, ref_rises, ref_falls, vco_rises, vco_falls = self.tone_run(
            "injection", "f0 - 5 MHz, f0 and f0 + 5 MHz over level", code, segments, levels, at)

        results = {}
        for level, offset, begin, end, tone in windows:
            locked, frequency = is_locked(vco_rises, begin, end, tone)
            segment = {"pin_mv": peak(times, rx_in, begin, end) * 1e3, "locked": locked, "ring_hz": frequency,
                       "tone_hz": tone}
            if locked:
                segment["delay"] = edge_delay(ref_rises, vco_rises, begin, end, 1 / tone)
                segment["ref_duty"] = duty_cycle(ref_rises, ref_falls, begin, end)
                segment["vco_duty"] = duty_cycle(vco_rises, vco_falls, begin, end)
            results[(level, offset)] = segment
        return results

    def can_lock(self):
        """A tone 5 MHz above 50 MHz at 5 mV at the power-on code, before the long runs: a ring that cannot
        lock there gives the model nothing to fit."""
        tone = 55e6
        span = round(SEGMENT * tone) / tone
        _, _, _, _, vco_rises, _ = self.tone_run("can_lock", "lock at the power-on code", 16,
                                                [(SETTLE, SETTLE + span, tone)], [(0, REFERENCE_MV)],
                                                SETTLE + span)
        locked, frequency = is_locked(vco_rises, SETTLE + span / 2, SETTLE + span, tone)
        if not locked:
            raise ValueError(f"the ring runs at {frequency / 1e6:.2f} MHz under a 55 MHz tone at {REFERENCE_MV} mV")

    def lock_range(self, code, f0):
        """Half-range of lock-in at 5 mV, each side bisected; every run tests one offset a side."""
        brackets = {1: LOCK_BRACKET, -1: LOCK_BRACKET}
        for step in range(LOCK_STEPS):
            segments, levels, windows = [], [(0, 0)], []
            at = SETTLE
            for sign in (1, -1):
                tone = f0 + sign * sum(brackets[sign]) / 2
                span = round(LOCK_TONE * tone) / tone
                segments.append((at, at + span, tone))
                levels += [(at, REFERENCE_MV), (at + span, 0)]
                windows.append((sign, at + span / 2, at + span, tone))
                at += span + LOCK_GAP
            _, _, _, _, vco_rises, _ = self.tone_run(f"lock_{step}", "lock-in on both sides", code, segments,
                                                      levels, at)
            for sign, begin, end, tone in windows:
                locked, _ = is_locked(vco_rises, begin, end, tone)
                brackets[sign] = bisect_bracket(brackets[sign], locked)
        for sign in (1, -1):
            if brackets[sign][0] == LOCK_BRACKET[0] or brackets[sign][1] == LOCK_BRACKET[1]:
                raise ValueError(f"the edge of lock on the {'upper' if sign > 0 else 'lower'} side lies outside "
                                 f"{LOCK_BRACKET[0] / 1e6:.0f} to {LOCK_BRACKET[1] / 1e6:.0f} MHz")
        return brackets[1][0], brackets[-1][0]

    def detector(self):
        lead = 2.0
        figures = read_figures(self.simulate("detector", DETECTOR_DECK.format(
            header=self.header, netlist=self.netlist, root=self.root, lead=lead, late=100 + lead)))
        for name in ("pd_average", "pd_reset_width", "filter_tau"):
            if name not in figures:
                raise RuntimeError(f"detector run printed no {name}")
        # the average of a lead of t at period T is level * t / T
        level = figures["pd_average"] * 20e-9 / (lead * 1e-9)
        return level, figures["pd_reset_width"], figures["filter_tau"]

    def channel(self, code):
        figures = read_figures(self.simulate("channel", CHANNEL_DECK.format(
            header=self.header, netlist=self.netlist, root=self.root, code=self.code_lines(code))))
        source = rx_stimulus_source(self.root)
        return source / 5 * figures["channel_gain_40"], source / 5 * figures["channel_gain_60"]

    def comparator(self):
        figures = read_figures(self.simulate("comparator", self.own_deck("comparator.spice")))
        if "offset_mv" not in figures:
            raise RuntimeError("comparator run printed no offset")
        return figures["offset_mv"] * 1e-3

    def noise(self):
        figures = read_figures(self.simulate("noise", self.own_deck("noise.spice")))
        for name in ("comparator_noise_uv", "limiter_noise_nv"):
            if name not in figures:
                raise RuntimeError(f"noise run printed no {name}")
        return figures["comparator_noise_uv"] * 1e-6, figures["limiter_noise_nv"] * 1e-9

    def sweep(self):
        return read_sweep(self.simulate("sweep", short_sweep(self.own_deck("sweep.spice"))))

    def receiver(self, code, bits):
        stop = BIT_START + (len(bits) + 1) * BIT_PERIOD
        data = self.path("receiver.data")
        self.simulate("receiver", RECEIVER_DECK.format(
            header=self.header, netlist=self.netlist, root=self.root, code=code, bit_start=BIT_START,
            bit_period=BIT_PERIOD, sample_delay=SAMPLE_DELAY, bit_points=pwl(bit_pwl(bits)),
            level_points=pwl(level_pwl(bits)), stop=stop, data=data))
        times, up, dn, rx_data = read_columns(data, 3)
        return centre_levels(times, up, dn, rx_data, bits, self.vdd)

    def model(self, parameters, code, bits):
        build = self.path("model")
        os.makedirs(build, exist_ok=True)
        parameter_file = os.path.join(build, "parameters.txt")
        with open(parameter_file, "w") as handle:
            handle.write(parameters)
        stimulus = os.path.join(build, "stimulus.txt")
        with open(stimulus, "w") as handle:
            handle.write(model_stimulus(code, bits))
        results = os.path.join(build, "results.txt")
        binary = os.path.join(build, "model.vvp")
        sources = [os.path.join(self.root, "model", name) for name in ("hunil_rx_model.sv", "hunil_model_run.sv")]
        for command in (["iverilog", "-g2012", "-o", binary] + sources,
                        ["vvp", "-n", binary, f"+parameters={parameter_file}", f"+stimulus={stimulus}",
                         f"+results={results}"]):
            result = subprocess.run(command, capture_output=True, text=True)
            if result.returncode != 0:
                raise RuntimeError(f"{command[0]} failed: {result.stdout}{result.stderr}")
        return read_model_results(results, len(bits))


def rx_stimulus_source(root):
    with open(os.path.join(root, "benches", "body_channel.spice")) as handle:
        match = re.search(r"^\.param\s+chan_src_5mv\s*=\s*([0-9.eE+-]+)", handle.read(), re.M)
    if not match:
        raise ValueError("chan_src_5mv not found in the channel model")
    return float(match.group(1))


def model_stimulus(code, bits):
    lines = [f"code {code}", f"seed {MODEL_SEED}", f"bit_start {BIT_START}", f"bit_period {BIT_PERIOD}",
             f"sample_delay {SAMPLE_DELAY}", "phase60 0", f"tones {TONE_LOW} {TONE_HIGH}", f"step {MODEL_STEP}"]
    lines += [f"bit {value} {level} {counted}" for value, level, counted in bits]
    return "\n".join(lines) + "\n"


def read_model_results(path, count):
    results = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == "bit":
                if len(fields) != 12:
                    raise ValueError(f"garbled model line: {line.strip()}")
                results[int(fields[1])] = (int(fields[5]) == 1, float(fields[7]))
    if sorted(results) != list(range(count)):
        raise ValueError("the model did not report every bit")
    return [results[index] for index in range(count)]


def parameter_text(code, vdd, freq, sides, table, ref_duty, vco_duty, pd_level, pd_reset, tau,
                   comparator_offset, comparator_noise, limiter_noise, pin_40, pin_60):
    lines = [f"# model_code {code}", f"vdd {vdd}"]
    lines += [f"ring_freq {index} {value:.6e}" for index, value in enumerate(freq)]
    lines.append(f"lock_coupling {sides[1][1]:.6e} {sides[-1][1]:.6e}")
    lines += [f"injection {mv:.4f} {above:.5f} {below:.5f} {offset:.4e}" for mv, above, below, offset in table]
    lines += [f"ref_duty {ref_duty:.4f}", f"vco_duty {vco_duty:.4f}", f"pd_level {pd_level:.4f}",
              f"pd_reset {pd_reset:.4e}", f"filter_tau {tau:.4e}", f"comparator_offset {comparator_offset:.4e}",
              f"comparator_noise {comparator_noise:.4e}", f"input_noise {limiter_noise:.4e} {NOISE_HOLD}",
              f"tone_ratio {pin_40:.5f} {pin_60:.5f}", "phase_sign 1"]
    return "\n".join(lines) + "\n"


def injection_table(results, lock_above, lock_below):
    """K on each side of f0 and the edge offset at each level, with each side's coupling from 5 mV.

    The edge offset is the delay at f0; the locked phase on a side is its delay's change times the tone.
    """
    centre = results[(REFERENCE_MV, 0)]
    checks = []
    sides = {}
    for sign, lock_hz in ((1, lock_above), (-1, lock_below)):
        near = results[(REFERENCE_MV, sign * OFFSET)]
        wide = results[(REFERENCE_MV, sign * WIDE_OFFSET)]
        for segment in (near, centre, wide):
            if not segment["locked"]:
                raise ValueError(f"the ring did not lock at {REFERENCE_MV} mV, {segment['tone_hz'] / 1e6:.2f} MHz")
        theta = side_phase(near["delay"], centre["delay"], near["tone_hz"])
        k, coupling, met = fit_side(OFFSET, theta, lock_hz)
        sides[sign] = (k, coupling)
        measured = abs(side_phase(wide["delay"], centre["delay"], wide["tone_hz"]))
        try:
            modelled = locked_phase(WIDE_OFFSET, k, coupling)
        except ValueError:
            modelled = float("nan")
        checks.append((sign, k, coupling, met, lock_hz, measured, modelled))

    table = []
    for level in LEVELS_MV:
        row = [max(results[(level, sign * OFFSET)]["pin_mv"] for sign in SIDES)]
        centre_segment = results[(level, 0)]
        for sign in (1, -1):
            segment = results[(level, sign * OFFSET)]
            coupling = sides[sign][1]
            if segment["locked"] and centre_segment["locked"]:
                theta = side_phase(segment["delay"], centre_segment["delay"], segment["tone_hz"])
                try:
                    row.append(min(k_from_phase(OFFSET, theta, coupling), 0.999))
                except ValueError:
                    row.append(0.999)
            else:
                row.append(k_from_beat(OFFSET, abs(segment["ring_hz"] - segment["tone_hz"]), coupling))
        row.append(centre_segment["delay"] if centre_segment["locked"] else None)
        table.append(row)
    # a level that does not lock at f0 takes the edge offset of the lowest one that does
    locked = [row[3] for row in table if row[3] is not None]
    if not locked:
        raise ValueError("the ring locked at no level")
    for row in table:
        if row[3] is None:
            row[3] = locked[0]
    table.sort()
    return table, sides, checks


def main():
    bench = Bench()

    bench.can_lock()
    freq = bench.sweep()
    code = search_code(freq)
    f0 = freq[code]

    results = bench.injection(code, f0)
    lock_above, lock_below = bench.lock_range(code, f0)
    table, sides, checks = injection_table(results, lock_above, lock_below)
    reference = [results[(REFERENCE_MV, sign * OFFSET)] for sign in SIDES]
    ref_duty = sum(segment["ref_duty"] for segment in reference) / len(reference)
    vco_duty = sum(segment["vco_duty"] for segment in reference) / len(reference)

    pd_level, pd_reset, tau = bench.detector()
    pin_40, pin_60 = bench.channel(code)
    comparator_offset = bench.comparator()
    comparator_noise, limiter_noise = bench.noise()

    parameters = parameter_text(code, bench.vdd, freq, sides, table, ref_duty, vco_duty, pd_level, pd_reset, tau,
                                comparator_offset, comparator_noise, limiter_noise, pin_40 * 1e3, pin_60 * 1e3)
    bits = compare_bits()
    model = bench.model(parameters, code, bits)
    transistors = bench.receiver(code, bits)

    error_40, model_40, transistor_40 = tone_error_pct([level for _, level in model],
                                                       [level for _, level in transistors], bits, 0)
    error_60, model_60, transistor_60 = tone_error_pct([level for _, level in model],
                                                       [level for _, level in transistors], bits, 1)
    low = [index for index, (_, level, counted) in enumerate(bits) if counted and level == LOW_LEVEL_MV]
    model_errors = sum(1 for index in low if model[index][0] != bits[index][0])
    transistor_errors = sum(1 for index in low if transistors[index][0] != bits[index][0])

    print(f"code {code}, f0 {f0 / 1e6:.3f} MHz, lock-in to {lock_above / 1e6:.2f} MHz above and "
          f"{lock_below / 1e6:.2f} MHz below", file=sys.stderr)
    for sign, k, coupling, met, lock_hz, measured, modelled in checks:
        side = "above" if sign > 0 else "below"
        print(f"  {side}: K {k:.3f}, coupling {coupling / 1e6:.1f} MHz, half-range {half_range(k, coupling) / 1e6:.2f} "
              f"MHz against {lock_hz / 1e6:.2f} measured{'' if met else ' (not met: Adler from the 5 MHz phase)'}, "
              f"phase 15 MHz off {360 * measured:.1f} degrees measured, {360 * modelled:.1f} modelled", file=sys.stderr)
    for pin, above, below, offset in table:
        print(f"  {pin:.3f} mV at the pin: half-range {half_range(above, sides[1][1]) / 1e6:.2f} MHz above, "
              f"{half_range(below, sides[-1][1]) / 1e6:.2f} MHz below (K {above:.4f}, {below:.4f}), "
              f"edge offset {offset * 1e12:.0f} ps", file=sys.stderr)
    print(f"model_code = {code}")
    print(f"model_40_mv = {model_40:.2f}")
    print(f"transistor_40_mv = {transistor_40:.2f}")
    print(f"model_60_mv = {model_60:.2f}")
    print(f"transistor_60_mv = {transistor_60:.2f}")
    print(f"low_errors_model = {model_errors}")
    print(f"low_errors_transistors = {transistor_errors}")
    print(f"error_40_pct = {error_40:.2f}")
    print(f"error_60_pct = {error_60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError, StopIteration) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
