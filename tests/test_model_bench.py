import importlib.util
import math
import os
import tempfile
import sys
import unittest

_path = os.path.join(os.path.dirname(__file__), "..", "benches", "model.py")
_spec = importlib.util.spec_from_file_location("model_bench", _path)
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from phase_equation import locked_phase  # noqa: E402


class PhaseEquationTest(unittest.TestCase):
    def test_locked_phase_solves_the_general_form(self):
        # K = 0.6 and w0 / 2Q = 19.2 MHz: 10 MHz off f0 sits near 79 degrees
        theta = locked_phase(10e6, 0.6, 19.2e6)
        self.assertAlmostEqual(bench.adler_rate(theta, 0.6, 19.2e6), 10e6, delta=1e3)
        self.assertAlmostEqual(math.degrees(2 * math.pi * theta), 78.8, delta=1.0)

    def test_small_k_gives_adler(self):
        theta = locked_phase(1e6, 0.01, 200e6)
        self.assertAlmostEqual(math.sin(2 * math.pi * theta), 1e6 / (200e6 * 0.01), delta=0.01)

    def test_half_range_closed_form(self):
        self.assertAlmostEqual(bench.half_range(0.6, 19.2e6), 14.4e6, delta=1e3)

    def test_k_from_phase_inverts_locked_phase(self):
        for k in (0.3, 0.6, 0.85):
            theta = locked_phase(5e6, k, 19.2e6)
            self.assertAlmostEqual(bench.k_from_phase(5e6, theta, 19.2e6), k, delta=1e-4)

    def test_no_locked_phase_beyond_the_range(self):
        with self.assertRaises(ValueError):
            locked_phase(5e6, 0.15, 19.2e6)

    def test_beat_without_injection_is_the_offset(self):
        self.assertAlmostEqual(bench.beat_rate(0.0, 19.2e6, 5e6), 5e6, delta=1e3)

    def test_beat_of_adler_at_small_k(self):
        # Adler beyond lock: beat = sqrt(offset^2 - range^2)
        self.assertAlmostEqual(bench.beat_rate(0.01, 300e6, 5e6), math.sqrt(25 - 9) * 1e6, delta=0.02e6)

    def test_k_from_beat_inverts_beat(self):
        beat = bench.beat_rate(0.2, 19.2e6, 5e6)
        self.assertAlmostEqual(bench.k_from_beat(5e6, beat, 19.2e6), 0.2, delta=1e-3)

    def test_beat_within_lock_is_zero(self):
        self.assertEqual(bench.beat_rate(0.6, 19.2e6, 5e6), 0.0)


class FitTest(unittest.TestCase):
    def test_two_offsets_give_back_a_positive_k(self):
        near = locked_phase(5e6, 0.6, 19.2e6)
        far = locked_phase(12e6, 0.6, 19.2e6)
        k, coupling = bench.fit_two_offsets(5e6, near, 12e6, far)
        self.assertAlmostEqual(k, 0.6, delta=1e-4)
        self.assertAlmostEqual(coupling, 19.2e6, delta=2e3)

    def test_two_offsets_give_back_a_negative_k(self):
        # a phase that grows faster than Adler's sine: 10.14 and 35.29 degrees at 5 and 15 MHz (tt, above f0)
        k, coupling = bench.fit_two_offsets(5e6, -10.14 / 360, 15e6, -35.29 / 360)
        self.assertLess(k, 0)
        self.assertLess(coupling, 0)
        for offset, degrees in ((5e6, 10.14), (15e6, 35.29)):
            self.assertAlmostEqual(360 * locked_phase(offset, k, coupling), degrees, delta=0.01)

    def test_adler_phases_give_a_small_k(self):
        amplitude = 30e6
        near = math.asin(5e6 / amplitude) / (2 * math.pi)
        far = math.asin(15e6 / amplitude) / (2 * math.pi)
        k, coupling = bench.fit_two_offsets(5e6, near, 15e6, far)
        self.assertLessEqual(abs(k), 2 * bench.SMALL_K)
        self.assertAlmostEqual(k * coupling, amplitude, delta=0.01 * amplitude)

    def test_phases_in_the_wrong_order_fail(self):
        with self.assertRaises(ValueError):
            bench.fit_two_offsets(5e6, 30 / 360, 15e6, 10 / 360)
        with self.assertRaises(ValueError):
            bench.fit_two_offsets(5e6, 10 / 360, 15e6, 185 / 360)

    def test_k_from_phase_keeps_the_coupling_sign(self):
        for k, coupling in ((0.4, 19.2e6), (-0.4, -45e6)):
            theta = locked_phase(5e6, k, coupling)
            self.assertAlmostEqual(bench.k_from_phase(5e6, theta, coupling), k, delta=1e-4)

    def test_k_from_beat_keeps_the_coupling_sign(self):
        beat = bench.beat_rate(-0.3, -10e6, 5e6)
        self.assertAlmostEqual(bench.k_from_beat(5e6, beat, -10e6), -0.3, delta=1e-3)

    def test_tone_segments_and_levels(self):
        text = bench.tone_expression([(2e-6, 3e-6, 55e6)])
        self.assertIn("time >= 2.000000e-06 && time < 3.000000e-06", text)
        self.assertIn("sin(2 * pi * 5.500000e+07 * (time - 2.000000e-06))", text)
        self.assertEqual(bench.level_points([(0, 1), (2e-6, 5)]), [(0, 1), (2e-6 - 1e-9, 1), (2e-6, 5)])


class SideTest(unittest.TestCase):
    def test_side_phase_sign(self):
        # a ring edge 0.5 ns later than at f0 on a 55 MHz tone lags by 0.0275 cycle
        self.assertAlmostEqual(bench.side_phase(0.4e-9, -0.1e-9, 55e6), -0.0275, delta=1e-12)
        self.assertAlmostEqual(bench.side_phase(-0.6e-9, -0.1e-9, 45e6), 0.0225, delta=1e-12)

    def test_table_fits_each_side_from_its_own_phases(self):
        f0 = 50e6
        sides = {1: (-0.36, -51e6), -1: (0.5, 30e6)}
        results = {}
        for level in bench.LEVELS_MV:
            results[(level, 0)] = {"locked": True, "delay": 1.0e-9, "edge": -1.15e-9, "pin_mv": level * 0.98,
                                   "tone_hz": f0}
            for sign in (1, -1):
                for offset in (bench.OFFSET, bench.WIDE_OFFSET):
                    if offset == bench.WIDE_OFFSET and level != bench.REFERENCE_MV:
                        continue
                    tone = f0 + sign * offset
                    theta = -sign * locked_phase(offset, *sides[sign])
                    results[(level, sign * offset)] = {"locked": True, "delay": 1.0e-9 - theta / tone,
                                                       "edge": -1.15e-9 - sign * 0.05e-9, "pin_mv": level,
                                                       "tone_hz": tone}
        table, fitted = bench.injection_table(results)
        for sign in (1, -1):
            self.assertAlmostEqual(fitted[sign][0], sides[sign][0], delta=1e-3)
            self.assertAlmostEqual(fitted[sign][1], sides[sign][1], delta=0.002 * abs(sides[sign][1]))
        for level, (above_mv, above, below_mv, below, offset) in zip(bench.LEVELS_MV, table):
            self.assertEqual((above_mv, below_mv), (level, level))
            self.assertAlmostEqual(above, -0.36, delta=1e-3)
            self.assertAlmostEqual(below, 0.5, delta=1e-3)
            # slow edges' delay at f0 plus the buffered edges' own delay averaged over the three segments
            self.assertAlmostEqual(offset, 1.0e-9 - 1.15e-9, delta=1e-15)

    def test_each_phase_is_held_at_its_own_pin_level(self):
        # K grows with the pin level; the wide segment sees 0.95 of the near one's level
        f0, coupling = 50e6, -40e6
        strengths = [(1.0, -0.2), (2.0, -0.35), (5.0, -0.48), (10.0, -0.53), (50.0, -0.55)]
        results = {}
        for level in bench.LEVELS_MV:
            results[(level, 0)] = {"locked": True, "delay": 1.0e-9, "edge": -1.0e-9, "pin_mv": level,
                                   "tone_hz": f0}
            for sign in (1, -1):
                for offset, share in ((bench.OFFSET, 0.98), (bench.WIDE_OFFSET, 0.93)):
                    if offset == bench.WIDE_OFFSET and level != bench.REFERENCE_MV:
                        continue
                    tone = f0 + sign * offset
                    pin = level * (share if sign < 0 else 2 - share)
                    theta = -sign * locked_phase(offset, bench.interpolate_k(strengths, pin), coupling)
                    results[(level, sign * offset)] = {"locked": True, "delay": 1.0e-9 - theta / tone,
                                                       "edge": -1.0e-9, "pin_mv": pin, "tone_hz": tone}
        table, fitted = bench.injection_table(results)
        # the table's knots sit at the segments' pins, not at the points above, hence 1 %
        for sign in (1, -1):
            self.assertAlmostEqual(fitted[sign][1], coupling, delta=0.01 * abs(coupling))
        for above_mv, above, below_mv, below, _ in table:
            self.assertAlmostEqual(above, bench.interpolate_k(strengths, above_mv), delta=3e-3)
            self.assertAlmostEqual(below, bench.interpolate_k(strengths, below_mv), delta=3e-3)
        # one K for both offsets reads the coupling below f0 more than 10 % off
        near = results[(bench.REFERENCE_MV, -bench.OFFSET)]
        wide = results[(bench.REFERENCE_MV, -bench.WIDE_OFFSET)]
        _, single = bench.fit_two_offsets(bench.OFFSET, bench.side_phase(near["delay"], 1.0e-9, near["tone_hz"]),
                                          bench.WIDE_OFFSET, bench.side_phase(wide["delay"], 1.0e-9, wide["tone_hz"]))
        self.assertGreater(abs(single / coupling - 1), 0.1)

    def test_interpolated_k(self):
        points = [(4.0, -0.4), (1.0, -0.2)]
        self.assertAlmostEqual(bench.interpolate_k(points, 2.0), -0.3, delta=1e-12)
        self.assertAlmostEqual(bench.interpolate_k(points, 0.5), -0.1, delta=1e-12)
        self.assertAlmostEqual(bench.interpolate_k(points, 8.0), -0.4, delta=1e-12)

    def test_pins_that_do_not_rise_fail(self):
        f0 = 50e6
        results = {}
        for level in bench.LEVELS_MV:
            results[(level, 0)] = {"locked": True, "delay": 1.0e-9, "edge": -1.0e-9, "pin_mv": level,
                                   "tone_hz": f0}
            for sign in (1, -1):
                for offset in (bench.OFFSET, bench.WIDE_OFFSET):
                    tone = f0 + sign * offset
                    theta = -sign * locked_phase(offset, 0.5, 30e6)
                    results[(level, sign * offset)] = {"locked": True, "delay": 1.0e-9 - theta / tone,
                                                       "edge": -1.0e-9, "pin_mv": 3.0 if level == 10 else level,
                                                       "tone_hz": tone}
        with self.assertRaises(ValueError):
            bench.injection_table(results)


class SearchTest(unittest.TestCase):
    def test_finds_highest_code_at_or_below_limit(self):
        freq = [40e6 + 0.7e6 * code for code in range(32)]
        self.assertEqual(bench.search_code(freq), 14)

    def test_count_exactly_at_limit_keeps_bit(self):
        freq = [50e6 if code <= 20 else 50.3e6 for code in range(32)]
        self.assertEqual(bench.search_code(freq), 20)

    def test_fast_ring_clears_every_bit(self):
        self.assertEqual(bench.search_code([80e6] * 32), 0)


class ReaderTest(unittest.TestCase):
    def test_sweep_lines(self):
        text = "\n".join(f"code {code}: {40 + 0.7 * code:.4f} MHz" for code in range(32))
        freq = bench.read_sweep(text)
        self.assertAlmostEqual(freq[31], 61.7e6, delta=1)
        self.assertAlmostEqual(freq[0], 40e6, delta=1)

    def test_sweep_missing_code_fails(self):
        text = "\n".join(f"code {code}: 45 MHz" for code in range(31))
        with self.assertRaises(ValueError):
            bench.read_sweep(text)

    def test_sweep_zero_frequency_fails(self):
        text = "\n".join(f"code {code}: {0 if code == 7 else 45} MHz" for code in range(32))
        with self.assertRaises(ValueError):
            bench.read_sweep(text)

    def test_garbled_wrdata_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.data")
            with open(path, "w") as handle:
                handle.write("0 1 0 2\n1e-9 1\n")
            with self.assertRaises(ValueError):
                bench.read_columns(path, 2)

    def test_figures_refuse_a_word(self):
        with self.assertRaises(ValueError):
            bench.read_figures("pd_average = nan_value\n")

    def test_model_results_must_cover_every_bit(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "results.txt")
            with open(path, "w") as handle:
                handle.write("bit 0 sent 1 read 1 centre_mv 90.0 edge_mv 80.0 amplitude_mv 5.0 delay_ns 0.85 "
                             "up_ns 4.6 dn_ns 1.9\n")
            self.assertEqual(bench.read_model_results(path, 1), [(True, 90.0, (0.85, 4.6, 1.9))])
            with self.assertRaises(ValueError):
                bench.read_model_results(path, 2)

    def test_model_results_without_pulses_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "results.txt")
            for line in ("bit 0 sent 1 read 1 centre_mv 90.0 edge_mv 80.0 amplitude_mv 5.0\n",
                         "bit 0 sent 1 read 1 centre_mv 90.0 edge_mv 80.0 amplitude_mv 5.0 delay_ns x "
                         "up_ns 4.6 dn_ns 1.9\n"):
                with open(path, "w") as handle:
                    handle.write(line)
                with self.assertRaises(ValueError):
                    bench.read_model_results(path, 1)

    def test_deck_takes_its_stimulus_and_data_in_the_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": "/kit/header.spice",
                           "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_VDD": "1.8"}
            saved = {name: os.environ.get(name) for name in environment}
            os.environ.update(environment)
            try:
                runner = bench.Bench()
                runner.root = os.path.join(os.path.dirname(__file__), "..")
                text = runner.own_deck("model_receiver.spice", ".param code = 13\n")
                with self.assertRaises(ValueError):
                    runner.own_deck("model_tones.spice")
            finally:
                for name, value in saved.items():
                    if value is None:
                        os.environ.pop(name, None)
                    else:
                        os.environ[name] = value
            lines = text.splitlines()
            self.assertEqual(lines[1:3], [".include /kit/header.spice", ".include /run/cells.spice"])
            self.assertIn(f".include {folder}/model_receiver_stimulus.spice", lines)
            self.assertTrue(any(line.startswith(f"wrdata {folder}/model_receiver.data ") for line in lines))
            self.assertFalse(any(line.startswith(".include benches/") for line in lines))
            with open(os.path.join(folder, "model_receiver_stimulus.spice")) as handle:
                self.assertEqual(handle.read(), ".param code = 13\n")


class WaveformTest(unittest.TestCase):
    def test_duty_cycle_of_a_square_wave(self):
        period = 20e-9
        rises = [index * period for index in range(20)]
        falls = [rise + 0.42 * period for rise in rises]
        self.assertAlmostEqual(bench.duty_cycle(rises, falls, 0, 400e-9), 0.42, delta=1e-6)

    def test_edge_delay_takes_the_nearest_edge_with_sign(self):
        period = 20e-9
        ref = [index * period for index in range(20)]
        self.assertAlmostEqual(bench.edge_delay(ref, [edge + 3e-9 for edge in ref], 40e-9, 300e-9, period),
                               3e-9, delta=1e-15)
        self.assertAlmostEqual(bench.edge_delay(ref, [edge - 3e-9 for edge in ref], 40e-9, 300e-9, period),
                               -3e-9, delta=1e-15)

    def test_causal_edges_take_the_latest_before(self):
        self.assertEqual(bench.causal_edges([10.0, 20.0, 3.0], [1.0, 8.0, 9.5, 19.0], 1.5), [9.5, 19.0, None])

    def test_polarity_picks_the_shorter_lead(self):
        period = 20e-9
        effects = [index * period + 1e-9 for index in range(10)]
        rises = [index * period for index in range(10)]
        falls = [index * period - period / 2 for index in range(10)]
        self.assertIs(bench.polarity(effects, rises, falls, period / 2), rises)
        self.assertIs(bench.polarity(effects, falls, rises, period / 2), rises)

    def test_smooth_delay_ignores_the_buffered_edges_scatter(self):
        period = 20e-9
        lim = [index * period for index in range(30)]
        ring = [edge + 2.5e-9 for edge in lim]
        ref = [edge + 0.8e-9 + (0.1e-9 if index % 2 else -0.1e-9) for index, edge in enumerate(lim)]
        vco = [edge + 0.6e-9 + (-0.1e-9 if index % 3 else 0.1e-9) for index, edge in enumerate(ring)]
        self.assertAlmostEqual(bench.smooth_delay(ref, vco, lim, ring, 100e-9, 400e-9, period), 2.5e-9,
                               delta=1e-15)
        self.assertAlmostEqual(bench.smooth_delay(ref, vco, lim, [edge - 5e-9 for edge in ring], 100e-9, 400e-9,
                                                  period), -2.5e-9, delta=1e-15)
        with self.assertRaises(ValueError):
            bench.smooth_delay(ref, vco, [], ring, 100e-9, 400e-9, period)

    def test_buffer_delay_from_the_edge_behind(self):
        period = 20e-9
        ring = [index * period for index in range(20)]
        vco = [edge + 0.4e-9 for edge in ring]
        self.assertAlmostEqual(bench.buffer_delay(vco, ring, 40e-9, 300e-9, period), 0.4e-9, delta=1e-15)
        with self.assertRaises(ValueError):
            bench.buffer_delay(vco, [edge + 1e-9 for edge in ring], 40e-9, 300e-9, period)

    def test_trip_level_of_edges_with_three_slopes(self):
        # falling ramps of 0.2, 0.4 and 0.8 V/ns; vco_out rises 0.3 ns after each ramp crosses 0.72 V (0.4 of 1.8)
        vdd, period = 1.8, 20e-9
        times, wave, vco, windows = [0.0], [vdd], [], []
        for window, slope in enumerate((0.2e9, 0.4e9, 0.8e9)):
            start = window * 10 * period
            windows.append((start + period, start + 9 * period, period))
            for cycle in range(10):
                fall = start + cycle * period + 1e-9
                times += [fall, fall + vdd / slope, fall + period / 2, fall + period / 2 + 1e-9]
                wave += [vdd, 0.0, 0.0, vdd]
                vco.append(fall + (vdd - 0.72) / slope + 0.3e-9)
        self.assertAlmostEqual(bench.trip_level(times, wave, vco, False, windows, vdd), 0.4, delta=0.003)
        with self.assertRaises(ValueError):
            bench.trip_level(times, [vdd] * len(times), vco, False, windows, vdd)
        # a buffer that switches at 0.25 of vdd lies below the search
        late = [edge + (0.72 - 0.25 * vdd) / slope for edge, slope in
                zip(vco, [0.2e9] * 10 + [0.4e9] * 10 + [0.8e9] * 10)]
        with self.assertRaisesRegex(ValueError, "edge of the search"):
            bench.trip_level(times, wave, late, False, windows, vdd)

    def test_centre_levels_average_over_the_window(self):
        bits = [(1, 5.0, "prbs"), (0, 5.0, "prbs")]
        times, up, dn, data = [], [], [], []
        step = 1e-9
        stop = bench.BIT_START + 3 * bench.BIT_PERIOD
        index = 0
        while index * step <= stop:
            time = index * step
            first_bit = time < bench.BIT_START + bench.BIT_PERIOD
            times.append(time)
            up.append(0.9 + (0.1 if first_bit else -0.2))
            dn.append(0.9)
            data.append(1.8 if time < bench.BIT_START + bench.BIT_PERIOD + bench.SAMPLE_DELAY else 0.0)
            index += 1
        levels = bench.centre_levels(times, up, dn, data, bits, 1.8)
        self.assertTrue(levels[0][0])
        self.assertFalse(levels[1][0])
        self.assertAlmostEqual(levels[0][1], 100.0, delta=0.5)
        self.assertAlmostEqual(levels[1][1], -200.0, delta=0.5)


    def test_high_time_from_crossings(self):
        rises = [10e-9, 30e-9]
        falls = [12e-9, 33e-9]
        self.assertAlmostEqual(bench.high_time(rises, falls, 0, 40e-9, False), 5e-9, delta=1e-18)
        self.assertAlmostEqual(bench.high_time(rises, falls, 11e-9, 31e-9, True), 2e-9, delta=1e-18)
        self.assertAlmostEqual(bench.high_time([], [], 0, 40e-9, True), 40e-9, delta=1e-18)

    def test_centre_pulses_read_delay_and_widths(self):
        # 60 MHz: ring 0.8 ns after ref, up high 1.4 ns and dn 0.6 ns a cycle; 40 MHz: ring 1.2 ns ahead
        bits = [(1, 5.0, "prbs"), (0, 5.0, "prbs")]
        step = 0.01e-9
        count = int((bench.BIT_START + 3 * bench.BIT_PERIOD) / step)
        times = [index * step for index in range(count)]
        ref, vco, up, dn = [], [], [], []
        for time in times:
            high = time >= bench.BIT_START + bench.BIT_PERIOD
            period = 1 / (bench.TONE_LOW if high else bench.TONE_HIGH)
            phase = time % period
            ring = (time - (-1.2e-9 if high else 0.8e-9)) % period
            ref.append(1.8 if phase < period / 2 else 0.0)
            vco.append(1.8 if ring < period / 2 else 0.0)
            up.append(1.8 if phase < (0.6e-9 if high else 1.4e-9) else 0.0)
            dn.append(1.8 if ring < (1.8e-9 if high else 0.6e-9) else 0.0)
        pulses = bench.centre_pulses(times, (ref, vco, up, dn), bits, 1.8)
        cycles = [bench.WINDOW * bench.TONE_HIGH, bench.WINDOW * bench.TONE_LOW]
        for (delay, up_ns, dn_ns), expected, count_ in zip(pulses, ((0.8, 1.4, 0.6), (-1.2, 0.6, 1.8)), cycles):
            self.assertAlmostEqual(delay, expected[0], delta=0.02)
            self.assertAlmostEqual(up_ns, expected[1] * count_, delta=0.25 * expected[1])
            self.assertAlmostEqual(dn_ns, expected[2] * count_, delta=0.25 * expected[2])

    def test_centre_pulses_without_edges_fail(self):
        bits = [(1, 5.0, "prbs")]
        times = [index * 1e-9 for index in range(3000)]
        flat = [0.0] * len(times)
        with self.assertRaises(ValueError):
            bench.centre_pulses(times, (flat, flat, flat, flat), bits, 1.8)


class PatternTest(unittest.TestCase):
    def test_runs_reach_six_and_groups_are_kept(self):
        bits = bench.compare_bits()
        groups = [group for _, _, group in bits]
        self.assertEqual(groups.count("preamble"), bench.PREAMBLE_BITS)
        self.assertEqual(groups.count("prbs"), bench.COMPARED_BITS)
        self.assertEqual(groups.count("low"), bench.LOW_BITS)
        runs = [value for value, _, group in bits if group == "runs"]
        lengths, length = [], 1
        for before, after in zip(runs, runs[1:]):
            if after == before:
                length += 1
            else:
                lengths.append(length)
                length = 1
        lengths.append(length)
        self.assertEqual(max(lengths), 6)
        self.assertIn(0, runs)
        self.assertIn(1, runs)
        self.assertTrue(all(level == (bench.LOW_LEVEL_MV if group == "low" else bench.REFERENCE_MV)
                            for _, level, group in bits))


class ErrorTest(unittest.TestCase):
    def test_error_in_both_orders(self):
        bits = [(0, 5.0, "prbs"), (0, 5.0, "prbs"), (1, 5.0, "prbs"), (0, 5.0, "runs")]
        model = [-90.0, -110.0, 50.0, 0.0]
        transistors = [-100.0, -100.0, 40.0, -300.0]
        error, model_mean, transistor_mean = bench.tone_error_pct(model, transistors, bits, 0)
        self.assertAlmostEqual(error, 0.0, delta=1e-9)
        self.assertAlmostEqual(bench.tone_error_pct(model, transistors, bits, 1)[0], 25.0, delta=1e-9)
        self.assertAlmostEqual(bench.tone_error_pct(transistors, model, bits, 1)[0], 20.0, delta=1e-9)

    def test_groups_are_kept_apart(self):
        bits = [(1, 5.0, "prbs"), (1, 5.0, "runs")]
        self.assertAlmostEqual(bench.tone_error_pct([90.0, 80.0], [100.0, 100.0], bits, 1, "runs")[0], 20.0,
                               delta=1e-9)
        self.assertAlmostEqual(bench.tone_error_pct([90.0, 80.0], [100.0, 100.0], bits, 1)[0], 10.0, delta=1e-9)

    def test_no_bits_of_a_tone_fails(self):
        with self.assertRaises(ValueError):
            bench.tone_error_pct([1.0], [1.0], [(1, 5.0, "prbs")], 0)


class CodeTest(unittest.TestCase):
    def test_searched_codes_of_the_corners(self):
        self.assertEqual([bench.rx_code(corner) for corner in ("tt", "ss_cold", "ff_hot")], [14, 22, 12])

    def test_corner_without_a_code_fails(self):
        with self.assertRaises(ValueError):
            bench.rx_code("nominal")

    def test_agreement_per_tone_and_prefix(self):
        bits = [(0, 5.0, "prbs"), (1, 5.0, "prbs"), (0, 5.0, "runs"), (1, 5.0, "runs")]
        model = [(False, -110.0, None), (True, 90.0, None), (False, -80.0, None), (True, 100.0, None)]
        transistors = [(False, -100.0), (True, 100.0), (False, -100.0), (True, 100.0)]
        figures = bench.agreement(model, transistors, bits, "rx_code_")
        self.assertAlmostEqual(figures["rx_code_error_40_pct"], 10.0, delta=1e-9)
        self.assertAlmostEqual(figures["rx_code_error_60_pct"], 10.0, delta=1e-9)
        self.assertAlmostEqual(figures["rx_code_runs_error_40_pct"], 20.0, delta=1e-9)
        self.assertAlmostEqual(figures["rx_code_runs_error_60_pct"], 0.0, delta=1e-9)
        self.assertEqual(figures["rx_code_model_40_mv"], -110.0)


if __name__ == "__main__":
    unittest.main()
