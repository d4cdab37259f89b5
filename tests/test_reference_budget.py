import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import reference_budget  # noqa: E402


def ring(f0, f31, power=1.0):
    return {"iref_ua": 20.0, "f_code0_mhz": f0, "f_code31_mhz": f31,
            "f_code0_high_mhz": f0 * 1.3 ** power, "f_code31_high_mhz": f31 * 1.3 ** power}


def test_window_of_a_linear_ring():
    # f proportional to I: code 31 needs 51.5 * 1.0747 MHz, code 0 may reach 48.5 / 1.0747 MHz
    least, greatest, by_step = reference_budget.window(ring(40.0, 60.0))
    assert least == pytest.approx(20.0 * 51.5 * 1.0747 / 60.0, rel=1e-4)
    assert greatest == pytest.approx(20.0 * 48.5 / 1.0747 / 40.0, rel=1e-4)
    assert not by_step


def test_step_bounds_a_steep_array():
    # a ratio of 2.0 puts the average step over 1/1.14 MHz before code 0 reaches its bound, and the
    # step's bound then lies under what code 31 needs, so no current serves
    least, greatest, by_step = reference_budget.window(ring(30.0, 60.0))
    assert by_step
    assert greatest == pytest.approx(20.0 * 31 / 1.14 / 30.0, rel=1e-4)
    assert least == pytest.approx(20.0 * 51.5 * 1.0747 / 60.0, rel=1e-4)
    assert least > greatest


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def test_missing_or_garbled_figure_fails(tmp_path):
    log = tmp_path / "spec" / "ring_current" / "tt" / "run.log"
    write(str(log), "iref_ua = 20\nf_code0_mhz = 40\n")
    with pytest.raises(ValueError, match="f_code31_mhz"):
        reference_budget.runs(str(tmp_path), "ring_current", reference_budget.RING_FIGURES)
    write(str(log), "iref_ua = twenty\n")
    with pytest.raises(ValueError):
        reference_budget.runs(str(tmp_path), "ring_current", reference_budget.RING_FIGURES)


def test_no_runs_fails(tmp_path):
    with pytest.raises(ValueError, match="no bias_current runs"):
        reference_budget.runs(str(tmp_path), "bias_current", ("nbias_ua",))
