import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from phase_equation import locked_phase  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SOURCES = [os.path.join(ROOT, "model", name) for name in ("hunil_rx_model.sv", "hunil_model_run.sv")]


def parameters(ring_hz=50e6, k=0.6, coupling=19.2e6, extra=None, drop=None, below_mv=(1, 50)):
    lines = {"vdd": "1.8", "lock_coupling": f"{coupling} {coupling}", "ref_duty": "0.5", "vco_duty": "0.5",
             "pd_level": "1.8", "pd_reset": "0", "pd_skew": "0 0", "filter_tau": "12.5e-9", "comparator_offset": "0",
             "comparator_noise": "0", "input_noise": "0 4e-9", "tone_ratio": "1 1", "phase_sign": "1"}
    lines.update(extra or {})
    text = [f"{key} {value}" for key, value in lines.items() if key != drop]
    text += [f"ring_freq {code} {ring_hz}" for code in range(32)]
    text += [f"injection {mv} {k} {low} {k} 0" for mv, low in zip((1, 50), below_mv)]
    return "\n".join(text) + "\n"


def stimulus(bits, bit_start=3e-6, level=5.0):
    lines = ["code 16", "seed 5", f"bit_start {bit_start}", "bit_period 200e-9", "sample_delay 100e-9",
             "step 0.25e-9"]
    lines += [f"bit {value} {level} 1" for value in bits]
    return "\n".join(lines) + "\n"


BUILD = tempfile.TemporaryDirectory()
BINARY = os.path.join(BUILD.name, "model.vvp")
subprocess.run(["iverilog", "-g2012", "-o", BINARY] + SOURCES, check=True)


def run_model(parameter_text, stimulus_text):
    """Per-bit (read, centre_mv) from the model run, or the failed run's output."""
    with tempfile.TemporaryDirectory() as folder:
        paths = {name: os.path.join(folder, name) for name in ("p.txt", "s.txt", "r.txt")}
        with open(paths["p.txt"], "w") as handle:
            handle.write(parameter_text)
        with open(paths["s.txt"], "w") as handle:
            handle.write(stimulus_text)
        result = subprocess.run(["vvp", "-n", BINARY, f"+parameters={paths['p.txt']}",
                                 f"+stimulus={paths['s.txt']}", f"+results={paths['r.txt']}"],
                                capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(paths["r.txt"]):
            return None, result.stdout + result.stderr
        levels = []
        with open(paths["r.txt"]) as handle:
            for line in handle:
                fields = line.split()
                if fields and fields[0] == "bit":
                    levels.append((int(fields[5]), float(fields[7])))
        return levels, result.stdout


class ClosedFormTest(unittest.TestCase):
    def test_locked_levels_at_k_06(self):
        # 10 MHz either side of f0: the detector's average is vdd times the locked phase in cycles
        theta = locked_phase(10e6, 0.6, 19.2e6)
        levels, log = run_model(parameters(), stimulus([1] * 6 + [0] * 6))
        self.assertIsNotNone(levels, log)
        expected = 1.8 * theta * 1e3
        for read, centre in levels[3:6]:
            self.assertEqual(read, 1)
            self.assertAlmostEqual(centre, expected, delta=0.01 * expected)
        for read, centre in levels[9:12]:
            self.assertEqual(read, 0)
            self.assertAlmostEqual(centre, -expected, delta=0.01 * expected)

    def test_locked_levels_at_a_negative_k(self):
        # a phase that grows faster than Adler's sine, as fitted at tt above f0
        theta = locked_phase(10e6, -0.36, -51e6)
        levels, log = run_model(parameters(k=-0.36, coupling=-51e6), stimulus([1] * 6 + [0] * 6))
        self.assertIsNotNone(levels, log)
        expected = 1.8 * theta * 1e3
        for _, centre in levels[3:6]:
            self.assertAlmostEqual(centre, expected, delta=0.01 * expected)
        for _, centre in levels[9:12]:
            self.assertAlmostEqual(centre, -expected, delta=0.01 * expected)

    def test_detector_skew_lengthens_the_up_pulse(self):
        # 0.5 ns more of up in every cycle: +54 mV at 60 MHz and +36 mV at 40 MHz
        bits = [1] * 6 + [0] * 6
        plain, log = run_model(parameters(extra={"pd_reset": "1e-9"}), stimulus(bits))
        self.assertIsNotNone(plain, log)
        skewed, log = run_model(parameters(extra={"pd_reset": "1e-9", "pd_skew": "0.5e-9 0.5e-9"}), stimulus(bits))
        self.assertIsNotNone(skewed, log)
        for index, expected in ((4, 54.0), (5, 54.0), (10, 36.0), (11, 36.0)):
            self.assertAlmostEqual(skewed[index][1] - plain[index][1], expected, delta=2.0)

    def test_each_side_of_f0_takes_its_own_skew(self):
        # 0.5 ns above f0 only (60 MHz), then 0.25 ns below only (40 MHz): +54 and +18 mV
        bits = [1] * 6 + [0] * 6
        plain, log = run_model(parameters(extra={"pd_reset": "1e-9"}), stimulus(bits))
        self.assertIsNotNone(plain, log)
        for skews, expected in (("0.5e-9 0", (54.0, 0.0)), ("0 0.25e-9", (0.0, 18.0))):
            skewed, log = run_model(parameters(extra={"pd_reset": "1e-9", "pd_skew": skews}), stimulus(bits))
            self.assertIsNotNone(skewed, log)
            for index in (4, 5):
                self.assertAlmostEqual(skewed[index][1] - plain[index][1], expected[0], delta=2.0)
            for index in (10, 11):
                self.assertAlmostEqual(skewed[index][1] - plain[index][1], expected[1], delta=2.0)

    def test_one_skew_fails(self):
        levels, log = run_model(parameters(extra={"pd_skew": "0.5e-9"}), stimulus([1, 0]))
        self.assertIsNone(levels)

    def test_opposite_signs_of_k_and_coupling_fail(self):
        levels, log = run_model(parameters(k=-0.36, coupling=51e6), stimulus([1, 0]))
        self.assertIsNone(levels)

    def test_free_ring_keeps_its_phase_at_k_0(self):
        # tone at f0 and no injection: the ring stays 0.24 cycle ahead, so dn carries 0.24 of each period
        bit_start = 3e-6 + 0.24 / 60e6
        levels, log = run_model(parameters(ring_hz=60e6, k=0.0), stimulus([1] * 8, bit_start=bit_start))
        self.assertIsNotNone(levels, log)
        for _, centre in levels[2:]:
            self.assertAlmostEqual(centre, -1.8 * 0.24 * 1e3, delta=3.0)

    def test_injection_pulls_the_ring_to_the_tone(self):
        bit_start = 3e-6 + 0.24 / 60e6
        levels, log = run_model(parameters(ring_hz=60e6, k=0.6), stimulus([1] * 8, bit_start=bit_start))
        self.assertIsNotNone(levels, log)
        self.assertLess(abs(levels[-1][1]), 3.0)

    def test_weak_injection_slips(self):
        # K = 0.1 holds 1.9 MHz at most, so a tone 10 MHz off leaves no steady level
        levels, log = run_model(parameters(k=0.1), stimulus([1] * 12))
        self.assertIsNotNone(levels, log)
        spread = max(centre for _, centre in levels[2:]) - min(centre for _, centre in levels[2:])
        self.assertGreater(spread, 100.0)

    def test_each_side_reads_k_at_its_own_pins(self):
        # below f0 the points sit at 10 and 500 mV, so a 5 mV tone there has K = 0.3 and a half-range of
        # 6 MHz, and the 40 MHz bits slip while the 60 MHz ones hold
        for below_mv, slips in (((1, 50), False), ((10, 500), True)):
            levels, log = run_model(parameters(below_mv=below_mv), stimulus([0] * 10 + [1] * 10))
            self.assertIsNotNone(levels, log)
            low = [centre for _, centre in levels[2:10]]
            high = [centre for _, centre in levels[12:]]
            self.assertEqual(max(low) - min(low) > 100.0, slips)
            self.assertLess(max(high) - min(high), 20.0)

    def test_injection_line_without_both_pins_fails(self):
        text = parameters().replace("injection 50 0.6 50 0.6 0", "injection 50 0.6 0.6 0")
        levels, log = run_model(text, stimulus([1, 0]))
        self.assertIsNone(levels)
        self.assertIn("injection", log)

    def test_missing_parameter_fails(self):
        levels, log = run_model(parameters(drop="filter_tau"), stimulus([1, 0]))
        self.assertIsNone(levels)
        self.assertIn("missing", log)

    def test_unknown_parameter_fails(self):
        levels, log = run_model(parameters(extra={"ring_gain": "1e6"}), stimulus([1, 0]))
        self.assertIsNone(levels)

    def test_same_seed_same_bits(self):
        noisy = parameters(extra={"input_noise": "8.5e-9 4e-9", "comparator_noise": "2e-4"})
        first, _ = run_model(noisy, stimulus([1, 0, 0, 1, 1, 0], level=0.5))
        second, _ = run_model(noisy, stimulus([1, 0, 0, 1, 1, 0], level=0.5))
        self.assertEqual(first, second)


if __name__ == "__main__":
    unittest.main()
