import os
import subprocess
import sys
import tempfile

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import rx_stimulus  # noqa: E402


def test_prbs7_known_start():
    # x^7 + x^6 + 1 from all ones: seven ones, then the run of six zeros
    assert rx_stimulus.prbs7(14) == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1]


def test_prbs7_period_and_balance():
    bits = rx_stimulus.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        rx_stimulus.prbs7(8, seed=0)


def test_preamble_alternates_and_leads():
    preamble, data = rx_stimulus.pattern()
    assert preamble == [1, 0, 1, 0, 1, 0, 1, 0]
    assert len(data) == 32


def test_edges_sit_on_bit_boundaries():
    points = rx_stimulus.pwl_points([1, 0, 0, 1], start_ns=1000.0)
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert points[1] == (1199.95, 1)
    assert points[2] == (1200.05, 0)
    assert points[3] == (1599.95, 0)
    assert points[4] == (1600.05, 1)


def test_written_deck_matches_pattern():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "stimulus.spice")
        rx_stimulus.main(["--output", path, "--start-ns", "2000"])
        text = open(path).read()
    assert ".param bit_start = 2000n" in text
    assert "Vbits bits 0 pwl(" in text


def test_committed_deck_is_current():
    root = os.path.join(os.path.dirname(__file__), "..")
    committed = open(os.path.join(root, "benches", "rx_stimulus.spice")).read()
    assert committed == rx_stimulus.deck_text(29200.0)


def test_bad_start_fails():
    result = subprocess.run(
        [sys.executable, os.path.join(os.path.dirname(__file__), "..", "scripts", "rx_stimulus.py"),
         "--start-ns", "-5", "--output", os.devnull],
        capture_output=True)
    assert result.returncode != 0
