import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import drift  # noqa: E402


def test_drift_known_answer():
    # 50 MHz at 27 C, 51 MHz hot: +2 %
    assert drift.drift_pct(50.0, [49.5, 51.0]) == pytest.approx(2.0)


def test_drift_sign_follows_the_worst():
    assert drift.drift_pct(50.0, [48.0, 50.5]) == pytest.approx(-4.0)
    assert drift.drift_pct(50.0, [50.5, 48.0]) == pytest.approx(-4.0)


def test_drift_worst_in_both_orders():
    assert drift.drift_pct(40.0, [41.0, 38.0]) == drift.drift_pct(40.0, [38.0, 41.0])


def test_drift_needs_values():
    with pytest.raises(ValueError):
        drift.drift_pct(50.0, [])
    with pytest.raises(ValueError):
        drift.drift_pct(0.0, [50.0])


def test_read_figures_takes_last_and_rejects_garbage():
    text = "noise\nhold_f_p27 = 4.9e1\ncode = 11\ncode = 12\n"
    figures = drift.read_figures(text)
    assert figures["hold_f_p27"] == pytest.approx(49.0)
    assert figures["code"] == 12
    with pytest.raises(ValueError):
        drift.read_figures("hold_f_m20 = nan(garbled)\n")


def test_code_sources():
    text = drift.code_sources(5)
    assert "Vcode0 code0 0 {vdd}" in text
    assert "Vcode1 code1 0 0" in text
    assert "Vcode2 code2 0 {vdd}" in text
    with pytest.raises(ValueError):
        drift.code_sources(32)


def test_missing_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(KeyError):
        drift.main()


def test_each_run_measures_under_its_own_names():
    text = drift.hold_runs((27, -20, 85))
    for label in ("p27", "m20", "p85"):
        assert text.count(f"meas tran first_{label} ") == 1
        assert text.count(f"meas tran last_{label} ") == 1
    assert "meas tran first " not in text


def test_a_missing_temperature_fails():
    figures = {"hold_f_p27": 50.0, "hold_f_p85": 48.0}
    with pytest.raises(RuntimeError):
        drift.held_frequencies(figures, (27, -20, 85))
    figures["hold_f_m20"] = 51.0
    assert drift.held_frequencies(figures, (27, -20, 85)) == [50.0, 51.0, 48.0]


def test_read_figures_rejects_a_number_that_is_not_finite():
    with pytest.raises(ValueError):
        drift.read_figures("pd_average = nan\n")
    with pytest.raises(ValueError):
        drift.read_figures("filter_tau = inf\n")
