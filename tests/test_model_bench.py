import importlib.util
import math
import os
import tempfile
import unittest

_path = os.path.join(os.path.dirname(__file__), "..", "benches", "model.py")
_spec = importlib.util.spec_from_file_location("model_bench", _path)
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


class PhaseEquationTest(unittest.TestCase):
    def test_locked_phase_solves_the_general_form(self):
        # K = 0.6 and w0 / 2Q = 19.2 MHz: 10 MHz off f0 sits near 79 degrees
        theta = bench.locked_phase(10e6, 0.6, 19.2e6)
        self.assertAlmostEqual(bench.adler_rate(theta, 0.6, 19.2e6), 10e6, delta=1e3)
        self.assertAlmostEqual(math.degrees(2 * math.pi * theta), 78.8, delta=1.0)

    def test_small_k_gives_adler(self):
        theta = bench.locked_phase(1e6, 0.01, 200e6)
        self.assertAlmostEqual(math.sin(2 * math.pi * theta), 1e6 / (200e6 * 0.01), delta=0.01)

    def test_half_range_closed_form(self):
        self.assertAlmostEqual(bench.half_range(0.6, 19.2e6), 14.4e6, delta=1e3)

    def test_k_from_phase_inverts_locked_phase(self):
        for k in (0.3, 0.6, 0.85):
            theta = bench.locked_phase(5e6, k, 19.2e6)
            self.assertAlmostEqual(bench.k_from_phase(5e6, theta, 19.2e6), k, delta=1e-4)

    def test_no_locked_phase_beyond_the_range(self):
        with self.assertRaises(ValueError):
            bench.locked_phase(5e6, 0.15, 19.2e6)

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
    def test_coupling_from_phase_and_half_range(self):
        theta = bench.locked_phase(5e6, 0.6, 19.2e6)
        k, coupling = bench.fit_coupling(5e6, theta, bench.half_range(0.6, 19.2e6))
        self.assertAlmostEqual(k, 0.6, delta=1e-4)
        self.assertAlmostEqual(coupling, 19.2e6, delta=1e3)

    def test_half_range_below_adler_fails(self):
        theta = bench.locked_phase(5e6, 0.6, 19.2e6)
        with self.assertRaises(ValueError):
            bench.fit_coupling(5e6, theta, 5e6)

    def test_phase_beyond_90_degrees_fails(self):
        with self.assertRaises(ValueError):
            bench.fit_coupling(5e6, 0.3, 20e6)


class BracketTest(unittest.TestCase):
    def test_locked_middle_moves_the_inside(self):
        self.assertEqual(bench.bisect_bracket((8e6, 32e6), True), (20e6, 32e6))
        self.assertEqual(bench.bisect_bracket((8e6, 32e6), False), (8e6, 20e6))

    def test_four_steps_reach_a_known_edge(self):
        bracket = bench.LOCK_BRACKET
        for _ in range(bench.LOCK_STEPS):
            bracket = bench.bisect_bracket(bracket, sum(bracket) / 2 <= 21.3e6)
        self.assertLessEqual(bracket[0], 21.3e6)
        self.assertGreater(bracket[1], 21.3e6)
        self.assertAlmostEqual(bracket[1] - bracket[0], 24e6 / 2 ** bench.LOCK_STEPS, delta=1)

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

    def test_fit_side_meets_a_consistent_range(self):
        theta = bench.locked_phase(5e6, 0.6, 19.2e6)
        k, coupling, met = bench.fit_side(5e6, -theta, bench.half_range(0.6, 19.2e6))
        self.assertTrue(met)
        self.assertAlmostEqual(k, 0.6, delta=1e-4)

    def test_fit_side_falls_back_to_adler(self):
        # 8 degrees at 5 MHz asks for at least 35.9 MHz of half-range
        k, coupling, met = bench.fit_side(5e6, 8 / 360, 22e6)
        self.assertFalse(met)
        self.assertAlmostEqual(bench.half_range(k, coupling), 5e6 / math.sin(math.radians(8)), delta=0.01e6)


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
                handle.write("bit 0 sent 1 read 1 centre_mv 90.0 edge_mv 80.0 amplitude_mv 5.0\n")
            self.assertEqual(bench.read_model_results(path, 1), [(True, 90.0)])
            with self.assertRaises(ValueError):
                bench.read_model_results(path, 2)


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

    def test_centre_levels_average_over_the_window(self):
        bits = [(1, 5.0, 1), (0, 5.0, 1)]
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


class ErrorTest(unittest.TestCase):
    def test_error_in_both_orders(self):
        bits = [(0, 5.0, 1), (0, 5.0, 1), (1, 5.0, 1), (0, 1.0, 1)]
        model = [-90.0, -110.0, 50.0, 0.0]
        transistors = [-100.0, -100.0, 40.0, -300.0]
        error, model_mean, transistor_mean = bench.tone_error_pct(model, transistors, bits, 0)
        self.assertAlmostEqual(error, 0.0, delta=1e-9)
        self.assertAlmostEqual(bench.tone_error_pct(model, transistors, bits, 1)[0], 25.0, delta=1e-9)
        self.assertAlmostEqual(bench.tone_error_pct(transistors, model, bits, 1)[0], 20.0, delta=1e-9)

    def test_no_bits_of_a_tone_fails(self):
        with self.assertRaises(ValueError):
            bench.tone_error_pct([1.0], [1.0], [(1, 5.0, 1)], 0)


if __name__ == "__main__":
    unittest.main()
