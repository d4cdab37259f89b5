import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import lock_trace  # noqa: E402


def square(time, frequency, delay):
    return 1.8 * (np.sin(2 * np.pi * frequency * (time - delay)) > 0)


def test_phase_and_frequency_known_answer():
    time = np.arange(0, 400e-9, 0.05e-9)
    ref = square(time, 40e6, 0.0)
    late = square(time, 40e6, 2.5e-9)
    early = square(time, 40e6, -2.5e-9)
    ref_edges = lock_trace.rising_edges(time, ref, 0.9, 0, 400e-9)
    assert lock_trace.edge_frequency(ref_edges) == pytest.approx(40e6, rel=1e-3)
    # a ring 2.5 ns late at 40 MHz is a tenth of a cycle behind, early is a tenth ahead
    phase, spread = lock_trace.ring_phase(ref_edges, lock_trace.rising_edges(time, late, 0.9, 0, 400e-9), 40e6)
    assert phase == pytest.approx(36.0, abs=0.5)
    assert spread < 1.0
    phase, _ = lock_trace.ring_phase(ref_edges, lock_trace.rising_edges(time, early, 0.9, 0, 400e-9), 40e6)
    assert phase == pytest.approx(-36.0, abs=0.5)


def test_slipping_ring_counts_as_unlocked():
    rows = [{"bit": 0, "tone_mhz": 60.0, "ring_mhz": 59.6, "lim_low": 0.1, "lim_high": 1.7},
            {"bit": 1, "tone_mhz": 60.0, "ring_mhz": 51.0, "lim_low": 0.4, "lim_high": 1.2},
            {"bit": 2, "tone_mhz": 40.0, "ring_mhz": 40.2, "lim_low": 0.0, "lim_high": 1.8},
            {"bit": -1, "tone_mhz": 40.0, "ring_mhz": 50.0, "lim_low": 0.3, "lim_high": 1.5}]
    figures = lock_trace.summary(rows, 1.8)
    assert figures[60.0]["unlocked"] == 1
    assert figures[60.0]["swing_pct"] == pytest.approx(100 * 0.8 / 1.8)
    # the preamble bit is left out of the count but not out of the swing
    assert figures[40.0]["unlocked"] == 0
    assert figures[40.0]["swing_pct"] == pytest.approx(100 * 1.2 / 1.8)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "trace.data"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(ValueError):
        lock_trace.read_trace(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "trace.data"
    row = " ".join(["0", "nan"] * len(lock_trace.SIGNALS))
    path.write_text(row + "\n" + row + "\n")
    with pytest.raises(ValueError):
        lock_trace.read_trace(path)
