import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import trim_forms  # noqa: E402


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def make_case(folder, case, slope_mhz, f0=40.0, f31=60.0):
    # code k at 40 + slope * k MHz, with one large step between codes 20 and 21
    lines = []
    for code in range(32):
        freq = 40.0 + slope_mhz * code + (0.5 if code > 20 else 0.0)
        lines.append(f"code {code}: {freq} MHz")
    write(os.path.join(folder, "spec", "sweep", case, "run.log"), "\n".join(lines) + "\n")
    write(os.path.join(folder, "spec", "reach", case, "run.log"),
          f"f_code0_mhz = {f0}\nf_code31_mhz = {f31}\n")


def test_known_sweep(tmp_path):
    make_case(str(tmp_path), "tt", 0.6)
    figures = trim_forms.case_figures(str(tmp_path), "tt")
    # code 17 runs at 50.2 MHz, a count of 200, and code 18 at 50.8 MHz, a count of 203
    assert figures["code"] == 17
    assert figures["step"] == pytest.approx(1.1)
    assert figures["f16"] == pytest.approx(49.6)


def test_worst_of_samples_in_either_order(tmp_path):
    for folder in ("a", "b"):
        make_case(str(tmp_path / folder), "tt_sample_1", 0.6, f0=47.0, f31=52.0)
        make_case(str(tmp_path / folder), "tt_sample_2", 0.6, f0=48.0, f31=51.0)
    text = trim_forms.table(str(tmp_path / "a"), str(tmp_path / "b"))
    assert "| tt, 2 samples | f0 | 47.500 / 47.500 | 0.707 / 0.707 | 48.000 / 48.000 |" in text
    assert "| tt, 2 samples | f31 | 51.500 / 51.500 | 0.707 / 0.707 | 51.000 / 51.000 |" in text


def test_missing_reach_figure_fails(tmp_path):
    make_case(str(tmp_path), "tt", 0.6)
    write(str(tmp_path / "spec" / "reach" / "tt" / "run.log"), "f_code0_mhz = 40\n")
    with pytest.raises(ValueError):
        trim_forms.case_figures(str(tmp_path), "tt")


def test_missing_case_in_second_folder_fails(tmp_path):
    make_case(str(tmp_path / "a"), "tt", 0.6)
    make_case(str(tmp_path / "b"), "ff_hot", 0.6)
    with pytest.raises(ValueError):
        trim_forms.table(str(tmp_path / "a"), str(tmp_path / "b"))
