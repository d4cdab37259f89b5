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


# fitted on either side of 8.5 to 11.5 MHz from f0, where a trimmed part's tones sit
OFFSET = 7e6
WIDE_OFFSET = 13e6
SETTLE = 2e-6
SEGMENT = 0.5e-6
LEVELS_MV = (1, 2, 5, 10, 50)
REFERENCE_MV = 5
SIDES = (1, 0, -1)
SMALL_K = 1e-3
LARGE_K = 0.999
TRIP_RANGE = (0.3, 0.7)
TRIP_COARSE = 0.02
TRIP_FINE = 0.002
COUPLING_STEPS = 40
TONE_LOW = 40e6
TONE_HIGH = 60e6
BIT_START = 2e-6
BIT_PERIOD = 200e-9
SAMPLE_DELAY = 100e-9
WINDOW = 50e-9
PREAMBLE_BITS = 4
COMPARED_BITS = 16
LOW_BITS = 16
LOW_LEVEL_MV = 1
RUN_LENGTHS = (3, 6, 1, 5, 2, 4, 1, 2)
NOISE_HOLD = 4e-9
MODEL_STEP = 0.25e-9
MODEL_SEED = 11
# codes the rx deck's search finds, compared beside the model's own; rows rx_held_code, rx_code_ss_cold and
# rx_code_ff_hot fail when one moves
RX_CODES = {"tt": 14, "ss_cold": 22, "ff_hot": 12}
STIMULUS_INCLUDE = re.compile(r"^\.include\s+(model_\w+_stimulus\.spice)[ \t]*$", re.M)
RELATIVE_INCLUDE = re.compile(r"^\.include\s+((?:benches|ip)/\S+)[ \t]*$", re.M)
DATA_FILE = re.compile(r"^(wrdata\s+)(model_\w+\.data)\b", re.M)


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


def causal_edges(effects, causes, limit):
    """For each effect edge, the latest cause edge before it within limit; None where there is none."""
    found = []
    for effect in effects:
        index = bisect.bisect_left(causes, effect) - 1
        found.append(causes[index] if index >= 0 and effect - causes[index] <= limit else None)
    return found


def polarity(effects, rises, falls, limit):
    """The cause edges (rising or falling) that lead the effect edges by the shorter mean delay."""
    best = None
    for edges in (rises, falls):
        pairs = [(effect, cause) for effect, cause in zip(effects, causal_edges(effects, edges, limit)) if cause]
        if len(pairs) >= len(effects) // 2 and pairs:
            mean = sum(effect - cause for effect, cause in pairs) / len(pairs)
            if best is None or mean < best[0]:
                best = (mean, edges)
    if best is None:
        raise ValueError("no edge leads the buffered edges")
    return best[1]


def smooth_delay(ref_rises, vco_rises, lim_edges, ring_edges, start, stop, period):
    """Mean delay from the limiter's edge behind each ref edge to the ring edge behind the nearest vco edge.

    The buffered edges only pair the slow ones up, so their coarse timing does not enter the delay."""
    vco = inside(vco_rises, start - period, stop + period)
    delays = []
    for ref in inside(ref_rises, start, stop):
        ring_out = min(vco, key=lambda edge: abs(edge - ref))
        lim = causal_edges([ref], lim_edges, period / 2)[0]
        ring = causal_edges([ring_out], ring_edges, period / 2)[0]
        if lim is not None and ring is not None:
            delays.append(ring - lim)
    if len(delays) < 3:
        raise ValueError("too few edges for a delay")
    return sum(delays) / len(delays)


def buffer_delay(vco_rises, ring_edges, start, stop, period):
    """Mean delay from the ring node's edge behind each vco_out edge to that edge."""
    delays = []
    for edge in inside(vco_rises, start, stop):
        cause = causal_edges([edge], ring_edges, period / 2)[0]
        if cause is not None:
            delays.append(edge - cause)
    if len(delays) < 3:
        raise ValueError("too few edges for a buffer delay")
    return sum(delays) / len(delays)


def trip_level(times, wave, vco_rises, rising, windows, vdd):
    """Level of the ring node at which its crossings predict vco_out's edges best, as a fraction of vdd.

    The ring's output buffer switches below the node's mean at some corners, and the pull of the tone changes
    the node's slope, so a crossing at the mean moves against vco_out from segment to segment. windows holds
    (start, stop, period); the level is the one with the least spread of the buffer delay over them.
    """
    def spread(fraction):
        edges = crossings(times, wave, fraction * vdd, rising)
        try:
            delays = [buffer_delay(vco_rises, edges, start, stop, period) for start, stop, period in windows]
        except ValueError:
            return None
        mean = sum(delays) / len(delays)
        return math.sqrt(sum((delay - mean) ** 2 for delay in delays) / len(delays))

    def best(fractions):
        scored = [(spread(fraction), fraction) for fraction in fractions]
        scored = [item for item in scored if item[0] is not None]
        if not scored:
            raise ValueError("no level of the ring node pairs with every vco_out edge")
        return min(scored)[1]

    low, high = TRIP_RANGE
    coarse = best([low + index * TRIP_COARSE for index in range(round((high - low) / TRIP_COARSE) + 1)])
    if not low < coarse < high:
        raise ValueError(f"the ring node's trip level sits at the edge of the search ({coarse:.2f} of vdd)")
    count = round(TRIP_COARSE / TRIP_FINE)
    return best([coarse + index * TRIP_FINE for index in range(-count, count + 1)])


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


def fit_two_offsets(near_hz, theta_near, far_hz, theta_far):
    """K and coupling (w0 / 2Q, in Hz) of one side from its locked phases at two offsets.

    K may come out negative: that is a phase that grows faster than Adler's sine with the offset.
    """
    near = 2 * math.pi * abs(theta_near)
    far = 2 * math.pi * abs(theta_far)
    if not 0 < near < far < math.pi:
        raise ValueError(f"locked phases {math.degrees(near):.1f} and {math.degrees(far):.1f} degrees "
                         "do not rise within 0 to 180 degrees")
    ratio = near_hz / far_hz
    denominator = ratio * math.sin(far) * math.cos(near) - math.sin(near) * math.cos(far)
    k = (math.sin(near) - ratio * math.sin(far)) / denominator
    if abs(k) < SMALL_K:
        k = math.copysign(SMALL_K, k)
    if abs(k) >= LARGE_K:
        raise ValueError(f"no K within -1 to 1 fits the phases (K {k:.3f})")
    if math.cos(far) <= -k:
        raise ValueError("the far phase lies beyond the fitted edge of lock")
    coupling = near_hz * (1 + k * math.cos(near)) / (k * math.sin(near))
    return k, coupling


def k_from_phase(offset_hz, theta, coupling):
    """K of the side's coupling that holds the locked phase at this offset, clipped inside -1 to 1."""
    angle = 2 * math.pi * abs(theta)
    denominator = coupling * math.sin(angle) - offset_hz * math.cos(angle)
    if denominator == 0 or offset_hz / denominator * coupling <= 0:
        return math.copysign(LARGE_K, coupling)
    k = offset_hz / denominator
    return math.copysign(min(abs(k), LARGE_K), k)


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
    """K, of the coupling's sign, that gives the measured slip rate at this offset."""
    low, high = 0.0, LARGE_K
    sign = math.copysign(1, coupling)
    if beat_rate(sign * high, coupling, offset_hz) > beat_hz:
        raise ValueError("beat too fast for any K")
    for _ in range(50):
        middle = (low + high) / 2
        if beat_rate(sign * middle, coupling, offset_hz) > beat_hz:
            low = middle
        else:
            high = middle
    return sign * (low + high) / 2


# stimulus

def pwl(points):
    return " ".join(f"{time:.7e} {value:.6g}" for time, value in points)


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


def compare_bits():
    """Preamble and 16 PRBS7 bits at 5 mV, the next 16 at 1 mV, then a pattern with runs of up to six equal
    bits at 5 mV. Each bit is (value, level in mV, group); the preamble is not compared.
    """
    preamble, data = rx_stimulus.pattern()
    bits = [(value, float(REFERENCE_MV), "preamble") for value in preamble[:PREAMBLE_BITS]]
    bits += [(value, float(REFERENCE_MV), "prbs") for value in data[:COMPARED_BITS]]
    bits += [(value, float(LOW_LEVEL_MV), "low") for value in data[COMPARED_BITS:COMPARED_BITS + LOW_BITS]]
    value = 1 - bits[-1][0]
    for length in RUN_LENGTHS:
        bits += [(value, float(REFERENCE_MV), "runs")] * length
        value = 1 - value
    return bits


def high_time(rises, falls, start, stop, high_at_start):
    """Time a logic signal spends high between start and stop, from its crossings."""
    events = sorted([(edge, 1) for edge in inside(rises, start, stop)] +
                    [(edge, 0) for edge in inside(falls, start, stop)])
    total, high, since = 0.0, high_at_start, start
    for edge, rising in events:
        if high and not rising:
            total += edge - since
        if rising and not high:
            since = edge
        high = bool(rising)
    if high:
        total += stop - since
    return total


def value_at(times, values, time):
    return values[min(bisect.bisect_left(times, time), len(values) - 1)]


def centre_pulses(times, columns, bits, vdd):
    """Per bit, in the 50 ns window on the sampling edge: the mean delay from each ref edge to the nearest ring
    edge, and the time up and dn spend high, in ns."""
    ref, vco, up, dn = columns
    half = vdd / 2
    edges = {name: (crossings(times, wave, half), crossings(times, wave, half, rising=False))
             for name, wave in (("ref", ref), ("vco", vco), ("up", up), ("dn", dn))}
    results = []
    for index, (value, _, _) in enumerate(bits):
        edge = BIT_START + index * BIT_PERIOD + SAMPLE_DELAY
        start, stop = edge - WINDOW / 2, edge + WINDOW / 2
        references = inside(edges["ref"][0], start, stop)
        rings = inside(edges["vco"][0], start - WINDOW, stop + WINDOW)
        if not references or not rings:
            raise ValueError(f"no ref or ring edge at bit {index}")
        delay = sum(min((ring - ref for ring in rings), key=abs) for ref in references) / len(references)
        widths = [high_time(*edges[name], start, stop, value_at(times, wave, start) > half)
                  for name, wave in (("up", up), ("dn", dn))]
        results.append((delay * 1e9, widths[0] * 1e9, widths[1] * 1e9))
    return results


def group_mean(values, bits, value, group):
    chosen = [index for index, (sent, _, name) in enumerate(bits) if name == group and sent == value]
    if not chosen:
        raise ValueError(f"no {group} bits of that tone to compare")
    return sum(values[index] for index in chosen) / len(chosen)


def tone_error_pct(model, transistors, bits, value, group="prbs"):
    """Mean bit-centre level of one tone's bits in a group, model against transistors, in percent."""
    model_mean = group_mean(model, bits, value, group)
    transistor_mean = group_mean(transistors, bits, value, group)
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
        # from the project's root, where nested includes (benches/...) resolve
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.root, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(deck + ".log", "w") as handle:
            handle.write(log)
        if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
            raise RuntimeError(f"ngspice failed on {deck}")
        return log

    def own_deck(self, name, stimulus=None):
        """A project deck with the header and netlist after its title, its includes made absolute, its
        generated stimulus written beside it in the run folder and its data file placed there too."""
        with open(os.path.join(self.root, "benches", name)) as handle:
            text = handle.read()
        text = RELATIVE_INCLUDE.sub(lambda match: f".include {self.root}/{match.group(1)}", text)
        wanted = STIMULUS_INCLUDE.findall(text)
        if wanted:
            if stimulus is None:
                raise ValueError(f"{name} needs a generated stimulus")
            path = self.path(wanted[0])
            with open(path, "w") as handle:
                handle.write(stimulus)
            text = STIMULUS_INCLUDE.sub(f".include {path}", text)
        text = DATA_FILE.sub(lambda match: match.group(1) + self.path(match.group(2)), text)
        title, body = text.split("\n", 1)
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}"

    def tone_run(self, code, segments, levels, stop):
        stimulus = "\n".join([f".param code = {code}", f".param stop = {stop:.6e}",
                              f"Vlevel level 0 pwl({pwl(level_points(levels))})",
                              f"Btone tone 0 V = {tone_expression(segments)}"]) + "\n"
        self.simulate("tones", self.own_deck("model_tones.spice", stimulus))
        return read_columns(self.path("model_tones.data"), 5)

    def injection(self, code, f0):
        """Ring edge against ref edge, duty cycles and pin level near f0 at each level, and farther off f0 at
        5 mV, in one run."""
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
        return tone_results(self.tone_run(code, segments, levels, at), windows, self.vdd)

    def detector(self):
        figures = read_figures(self.simulate("detector", self.own_deck("model_detector.spice")))
        for name in ("pd_level", "pd_skew_ref", "pd_skew_ring", "pd_reset_up", "pd_reset_dn", "filter_tau"):
            if name not in figures:
                raise RuntimeError(f"detector run printed no {name}")
        return figures

    def channel(self, code):
        figures = read_figures(self.simulate("channel", self.own_deck("model_channel.spice",
                                                                      f".param code = {code}\n")))
        for name in ("channel_gain_40", "channel_gain_60"):
            if name not in figures:
                raise RuntimeError(f"channel run printed no {name}")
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
        stimulus = "\n".join([f".param code = {code}", f".param bit_start = {BIT_START}",
                              f".param bit_period = {BIT_PERIOD}", f".param sample_delay = {SAMPLE_DELAY}",
                              f".param stop = {stop:.6e}", f"Vbits bits 0 pwl({pwl(bit_pwl(bits))})",
                              f"Vlevel level_mv 0 pwl({pwl(level_pwl(bits))})"]) + "\n"
        self.simulate(f"receiver_{code}", self.own_deck("model_receiver.spice", stimulus))
        times, up_f, dn_f, rx_data, ref, vco, up, dn = read_columns(self.path("model_receiver.data"), 7)
        return (centre_levels(times, up_f, dn_f, rx_data, bits, self.vdd),
                centre_pulses(times, (ref, vco, up, dn), bits, self.vdd))

    def model(self, parameters, code, bits):
        build = self.path("model")
        run = os.path.join(build, f"code_{code}")
        os.makedirs(run, exist_ok=True)
        parameter_file = os.path.join(build, "parameters.txt")
        with open(parameter_file, "w") as handle:
            handle.write(parameters)
        return run_model(self.root, run, parameter_file, code, bits)


def tone_results(columns, windows, vdd):
    """Per tone segment: the pin level, lock, duty cycles, the delay between the slow edges behind ref and
    vco_out (for the phase) and the delay between ref and vco_out themselves less it (for the edge offset);
    and the ring node's trip level as a fraction of vdd."""
    times, rx_in, ref, vco, lim, ring = columns
    half = vdd / 2
    ref_rises, ref_falls = crossings(times, ref, half), crossings(times, ref, half, rising=False)
    vco_rises, vco_falls = crossings(times, vco, half), crossings(times, vco, half, rising=False)
    slow = {}
    for name, wave in (("lim", lim), ("ring", ring)):
        middle = sum(wave) / len(wave)
        slow[name] = (crossings(times, wave, middle), crossings(times, wave, middle, rising=False))
    limit = 0.5 / max(tone for *_, tone in windows)
    lim_edges = polarity(ref_rises, *slow["lim"], limit)
    ring_edges = polarity(vco_rises, *slow["ring"], limit)

    # the ring node timed where the output buffer switches, found on the reference level's segments
    rising = ring_edges is slow["ring"][0]
    reference = [(begin, end, 1 / tone) for level, _, begin, end, tone in windows if level == REFERENCE_MV]
    trip = trip_level(times, ring, vco_rises, rising, reference, vdd)
    ring_edges = crossings(times, ring, trip * vdd, rising)

    results = {}
    for level, offset, begin, end, tone in windows:
        locked, frequency = is_locked(vco_rises, begin, end, tone)
        segment = {"pin_mv": peak(times, rx_in, begin, end) * 1e3, "locked": locked, "ring_hz": frequency,
                   "tone_hz": tone}
        if locked:
            segment["delay"] = smooth_delay(ref_rises, vco_rises, lim_edges, ring_edges, begin, end, 1 / tone)
            segment["edge"] = edge_delay(ref_rises, vco_rises, begin, end, 1 / tone) - segment["delay"]
            segment["ref_duty"] = duty_cycle(ref_rises, ref_falls, begin, end)
            segment["vco_duty"] = duty_cycle(vco_rises, vco_falls, begin, end)
        results[(level, offset)] = segment
    return results, trip


def run_model(root, build, parameter_file, code, bits):
    stimulus = os.path.join(build, "stimulus.txt")
    with open(stimulus, "w") as handle:
        handle.write(model_stimulus(code, bits))
    results = os.path.join(build, "results.txt")
    binary = os.path.join(build, "model.vvp")
    sources = [os.path.join(root, "model", name) for name in ("hunil_rx_model.sv", "hunil_model_run.sv")]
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
    lines += [f"bit {value} {level} {int(group != 'preamble')}" for value, level, group in bits]
    return "\n".join(lines) + "\n"


def read_model_results(path, count):
    """Per bit: the decision, the bit-centre level in mV, and the ref-to-ring delay, up and dn high times in
    ns over the same window."""
    results = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == "bit":
                if len(fields) != 18:
                    raise ValueError(f"garbled model line: {line.strip()}")
                try:
                    results[int(fields[1])] = (int(fields[5]) == 1, float(fields[7]),
                                               (float(fields[13]), float(fields[15]), float(fields[17])))
                except ValueError as error:
                    raise ValueError(f"garbled model line: {line.strip()}") from error
    if sorted(results) != list(range(count)):
        raise ValueError("the model did not report every bit")
    return [results[index] for index in range(count)]


def rx_code(corner):
    if corner not in RX_CODES:
        raise ValueError(f"no searched rx code is stored for corner {corner}")
    return RX_CODES[corner]


def bit_levels(model, transistor_levels):
    """Bit-centre levels in mV of a model run and a transistor run."""
    return [level for _, level, _ in model], [level for _, level in transistor_levels]


def agreement(model, transistor_levels, bits, prefix):
    """Model against transistors per tone over the 5 mV PRBS7 bits and the bits with long runs."""
    model_mv, transistor_mv = bit_levels(model, transistor_levels)
    figures = {}
    for group, group_prefix in (("prbs", ""), ("runs", "runs_")):
        for value, tone in ((0, "40"), (1, "60")):
            error, model_mean, transistor_mean = tone_error_pct(model_mv, transistor_mv, bits, value, group)
            figures[f"{prefix}{group_prefix}model_{tone}_mv"] = model_mean
            figures[f"{prefix}{group_prefix}transistor_{tone}_mv"] = transistor_mean
            figures[f"{prefix}{group_prefix}error_{tone}_pct"] = error
    return figures


def print_pulses(label, model, transistor_levels, transistor_pulses, bits):
    model_mv, transistor_mv = bit_levels(model, transistor_levels)
    print(f"  {label}, runs pattern, per tone, model against transistors: level mV, ref-to-ring delay ns, up and "
          "dn high ns in the 50 ns window", file=sys.stderr)
    for value, tone in ((0, "40"), (1, "60")):
        row = [group_mean(model_mv, bits, value, "runs"), group_mean(transistor_mv, bits, value, "runs")]
        for item in range(3):
            row += [group_mean([pulses[item] for _, _, pulses in model], bits, value, "runs"),
                    group_mean([pulses[item] for pulses in transistor_pulses], bits, value, "runs")]
        print(f"  {tone} MHz: " + ", ".join(f"{a:.3f} against {b:.3f}" for a, b in zip(row[::2], row[1::2])),
              file=sys.stderr)


def parameter_text(code, vdd, freq, sides, table, ref_duty, vco_duty, detector, comparator_offset,
                   comparator_noise, limiter_noise, pin_40, pin_60):
    lines = [f"# model_code {code}", f"vdd {vdd}"]
    lines += [f"ring_freq {index} {value:.6e}" for index, value in enumerate(freq)]
    lines.append(f"lock_coupling {sides[1][1]:.6e} {sides[-1][1]:.6e}")
    lines += [f"injection {above_mv:.4f} {above:.5f} {below_mv:.4f} {below:.5f} {offset:.4e}"
              for above_mv, above, below_mv, below, offset in table]
    lines += [f"ref_duty {ref_duty:.4f}", f"vco_duty {vco_duty:.4f}", f"pd_level {detector['pd_level']:.4f}",
              f"pd_reset {detector['pd_reset_dn']:.4e}",
              f"pd_skew {detector['pd_skew_ref']:.4e} {detector['pd_skew_ring']:.4e}",
              f"filter_tau {detector['filter_tau']:.4e}", f"comparator_offset {comparator_offset:.4e}",
              f"comparator_noise {comparator_noise:.4e}", f"input_noise {limiter_noise:.4e} {NOISE_HOLD}",
              f"tone_ratio {pin_40:.5f} {pin_60:.5f}", "phase_sign 1"]
    return "\n".join(lines) + "\n"


def interpolate_k(points, pin_mv):
    """K at a pin level from one side's (pin, K) points, as the model reads them: in the logarithm of the level
    between points, in proportion to the level below the lowest and held above the highest."""
    points = sorted(points)
    if pin_mv <= points[0][0]:
        return points[0][1] * pin_mv / points[0][0]
    for (low_mv, low_k), (high_mv, high_k) in zip(points, points[1:]):
        if pin_mv < high_mv:
            return low_k + math.log(pin_mv / low_mv) / math.log(high_mv / low_mv) * (high_k - low_k)
    return points[-1][1]


def side_strengths(near, centres, coupling):
    """(pin, K) of one side at every level from its segment 5 MHz off f0, for one coupling."""
    points = []
    for segment, centre in zip(near, centres):
        if segment["locked"] and centre["locked"]:
            theta = side_phase(segment["delay"], centre["delay"], segment["tone_hz"])
            k = k_from_phase(OFFSET, theta, coupling)
        else:
            k = k_from_beat(OFFSET, abs(segment["ring_hz"] - segment["tone_hz"]), coupling)
        points.append((segment["pin_mv"], k))
    return points


def fit_side(near, centres, wide, wide_centre):
    """Coupling of one side and its (pin, K) at every level.

    The channel's gain rises with frequency, so the wide segment sees another pin level than the near one
    (lower below f0, higher above). Each phase is held at its own level: the coupling is the one at
    which the side's K, read at the wide segment's pin, gives that segment's phase. The two-offset fit at one K
    starts the search.
    """
    reference = near[LEVELS_MV.index(REFERENCE_MV)]
    theta_near = side_phase(reference["delay"], centres[LEVELS_MV.index(REFERENCE_MV)]["delay"],
                            reference["tone_hz"])
    theta_far = side_phase(wide["delay"], wide_centre["delay"], wide["tone_hz"])
    _, start = fit_two_offsets(OFFSET, theta_near, WIDE_OFFSET, theta_far)

    def mismatch(coupling):
        k = interpolate_k(side_strengths(near, centres, coupling), wide["pin_mv"])
        return k - k_from_phase(WIDE_OFFSET, theta_far, coupling)

    # secant steps from the two-offset fit, a fixed number at most
    before, after = start, 1.02 * start
    error_before, error_after = mismatch(before), mismatch(after)
    for _ in range(COUPLING_STEPS):
        if error_after == error_before:
            break
        before, after = after, after - error_after * (after - before) / (error_after - error_before)
        error_before, error_after = error_after, mismatch(after)
        if abs(after - before) < 1e-6 * abs(after):
            break
    if abs(error_after) > 1e-4 or after * start <= 0:
        raise ValueError(f"no coupling holds both phases at their own levels ({after / 1e6:.1f} MHz)")
    points = side_strengths(near, centres, after)
    return after, points, theta_near, theta_far


def injection_table(results):
    """Each side's coupling and its K at every level, and the edge offset at every level.

    A side's K and coupling come from its near and wide phases at 5 mV, each at its own pin level, and its K
    at the other levels from the near phase with that coupling. The edge offset is the delay from
    ref to vco_out at f0, taken as the slow edges' delay at f0 plus the buffered edges' own delay averaged over
    the level's locked segments. The locked phase on a side is the change of the slow edges' delay times the
    tone.
    """
    centres = [results[(level, 0)] for level in LEVELS_MV]
    wide_centre = results[(REFERENCE_MV, 0)]
    sides, points = {}, {}
    for sign in (1, -1):
        near = [results[(level, sign * OFFSET)] for level in LEVELS_MV]
        wide = results[(REFERENCE_MV, sign * WIDE_OFFSET)]
        for segment in (near[LEVELS_MV.index(REFERENCE_MV)], wide_centre, wide):
            if not segment["locked"]:
                raise ValueError(f"the ring did not lock at {REFERENCE_MV} mV, {segment['tone_hz'] / 1e6:.2f} MHz")
        coupling, points[sign], theta_near, theta_far = fit_side(near, centres, wide, wide_centre)
        sides[sign] = (points[sign][LEVELS_MV.index(REFERENCE_MV)][1], coupling, theta_near, theta_far)

    table = []
    for index, level in enumerate(LEVELS_MV):
        centre = centres[index]
        edges = [results[(level, sign * OFFSET)]["edge"] for sign in SIDES if results[(level, sign * OFFSET)]["locked"]]
        offset = centre["delay"] + sum(edges) / len(edges) if centre["locked"] else None
        table.append([*points[1][index], *points[-1][index], offset])
    # a level that does not lock at f0 takes the edge offset of the lowest one that does
    locked = [row[4] for row in table if row[4] is not None]
    if not locked:
        raise ValueError("the ring locked at no level")
    for row in table:
        if row[4] is None:
            row[4] = locked[0]
    for column in (0, 2):
        pins = [row[column] for row in table]
        if pins != sorted(pins) or len(set(pins)) != len(pins):
            raise ValueError("the pin levels of a side do not rise with the source level")
    return table, sides


def main():
    bench = Bench()
    searched = rx_code(os.environ["SIGNOFF_CORNER"])

    detector = bench.detector()
    comparator_offset = bench.comparator()
    comparator_noise, limiter_noise = bench.noise()

    freq = bench.sweep()
    code = search_code(freq)
    f0 = freq[code]

    results, trip = bench.injection(code, f0)
    table, sides = injection_table(results)
    reference = [results[(REFERENCE_MV, sign * OFFSET)] for sign in SIDES]
    ref_duty = sum(segment["ref_duty"] for segment in reference) / len(reference)
    vco_duty = sum(segment["vco_duty"] for segment in reference) / len(reference)

    pin_40, pin_60 = bench.channel(code)

    parameters = parameter_text(code, bench.vdd, freq, sides, table, ref_duty, vco_duty, detector,
                                comparator_offset, comparator_noise, limiter_noise, pin_40 * 1e3, pin_60 * 1e3)
    bits = compare_bits()

    # the model's own code, then the rx deck's, with the same parameters
    runs = {}
    for run_code in sorted({code, searched}):
        runs[run_code] = (bench.model(parameters, run_code, bits),
                          *bench.receiver(run_code, bits))
    model, transistor_levels, transistor_pulses = runs[code]
    figures = agreement(model, transistor_levels, bits, "")
    figures.update(agreement(runs[searched][0], runs[searched][1], bits, "rx_code_"))

    print(f"code {code}, f0 {f0 / 1e6:.3f} MHz; detector level {detector['pd_level']:.4f} V, skew "
          f"{detector['pd_skew_ref'] * 1e12:.0f} ps with ref leading and {detector['pd_skew_ring'] * 1e12:.0f} ps "
          f"with the ring leading, reset {detector['pd_reset_dn'] * 1e12:.0f} ps (dn), "
          f"{detector['pd_reset_up'] * 1e12:.0f} ps (up)", file=sys.stderr)
    for sign in (1, -1):
        k, coupling, theta_near, theta_far = sides[sign]
        print(f"  {'above' if sign > 0 else 'below'}: K {k:.3f}, coupling {coupling / 1e6:.1f} MHz, half-range "
              f"{half_range(k, coupling) / 1e6:.2f} MHz, phase {360 * abs(theta_near):.2f} degrees "
              f"{OFFSET / 1e6:g} MHz off and {360 * abs(theta_far):.2f} degrees {WIDE_OFFSET / 1e6:g} MHz off",
              file=sys.stderr)
    print(f"  ring node timed at {trip:.3f} of vdd", file=sys.stderr)
    for above_mv, above, below_mv, below, offset in table:
        print(f"  K {above:.4f} above at {above_mv:.3f} mV, {below:.4f} below at {below_mv:.3f} mV at the pin, "
              f"edge offset {offset * 1e12:.0f} ps", file=sys.stderr)
    for run_code, (run_model, levels, pulses) in runs.items():
        print_pulses(f"code {run_code}", run_model, levels, pulses, bits)

    low = [index for index, (_, _, group) in enumerate(bits) if group == "low"]
    model_errors = sum(1 for index in low if model[index][0] != bits[index][0])
    transistor_errors = sum(1 for index in low if transistor_levels[index][0] != bits[index][0])

    print(f"model_code = {code}")
    print(f"rx_code = {searched}")
    for prefix in ("", "rx_code_"):
        for name in ("model_40_mv", "transistor_40_mv", "model_60_mv", "transistor_60_mv", "runs_model_40_mv",
                     "runs_transistor_40_mv", "runs_model_60_mv", "runs_transistor_60_mv", "runs_error_40_pct",
                     "runs_error_60_pct", "error_40_pct", "error_60_pct"):
            print(f"{prefix}{name} = {figures[prefix + name]:.2f}")
    print(f"low_errors_model = {model_errors}")
    print(f"low_errors_transistors = {transistor_errors}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError, StopIteration) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
