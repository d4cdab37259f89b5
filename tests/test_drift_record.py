import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import drift_record  # noqa: E402

HOLD = "hold_f_p27 = 4.973e+01\nhold_f_m20 = 5.118e+01\nhold_f_p85 = 4.734e+01\nrusage time\n"


def test_known_answer():
    figures = drift_record.corner_figures("drift_code = 17\ndrift_pct = -4.806\n", HOLD)
    assert figures["code"] == 17
    assert figures["frequencies"] == pytest.approx([49.73, 51.18, 47.34])
    assert figures["drift_pct"] == pytest.approx(-4.806)


def test_worst_in_both_orders():
    # cold farther than hot here, the other way round above
    hold = "hold_f_p27 = 50\nhold_f_m20 = 53\nhold_f_p85 = 48\n"
    assert drift_record.corner_figures("drift_code = 5\ndrift_pct = 6.000\n", hold)["drift_pct"] == 6.0
    with pytest.raises(ValueError):
        drift_record.corner_figures("drift_code = 5\ndrift_pct = -4.000\n", hold)


@pytest.mark.parametrize("bench, hold", [
    ("drift_code = 17\n", HOLD),
    ("drift_code = 17\ndrift_pct = -4.806\n", HOLD.replace("hold_f_m20", "hold_g_m20")),
    ("drift_code = 17\ndrift_pct = nan\n", HOLD),
    ("drift_code = 40\ndrift_pct = -4.806\n", HOLD),
    ("drift_code = 17\ndrift_pct = -4.806\n", HOLD.replace("4.734e+01", "-4.734e+01")),
])
def test_missing_or_garbled_fails(bench, hold):
    with pytest.raises(ValueError):
        drift_record.corner_figures(bench, hold)


def test_failed_run_is_recorded():
    lines = drift_record.corner_section("ff_hot", ["signoff", "sim"], "2026-01-01 00:00 UTC", 60.0, 1, None, "no log")
    assert "exit status 1" in lines[2]
    assert lines[-1] == "The run gave no figures: no log"
