import os
import shutil
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import sweep_record  # noqa: E402

CASE = os.path.join(HERE, "cases", "sweep", "tt", "run.log")


def case_text():
    with open(CASE) as handle:
        return handle.read()


def copy_case(tmp_path, corner, text=None):
    folder = tmp_path / corner
    folder.mkdir()
    path = folder / "run.log"
    if text is None:
        shutil.copy(CASE, path)
    else:
        path.write_text(text)
    return str(path)


def test_known_log_gives_known_frequencies():
    # the case follows f(k) = 38.8 MHz (1 + 0.018 k)
    codes = [frequency for frequency, _ in sweep_record.read_codes(case_text())]
    assert len(codes) == 32
    assert codes[0] == pytest.approx(38.8)
    assert codes[16] == pytest.approx(49.9744)
    assert codes[31] == pytest.approx(60.4504)
    assert codes[17] - codes[16] == pytest.approx(38.8 * 0.018, rel=1e-4)


def test_record_has_header_and_one_row_per_code(tmp_path):
    path = copy_case(tmp_path, "tt")
    lines = sweep_record.record([path], "7e981a4", "2026-12-21").splitlines()
    assert lines[0].startswith("# made by scripts/sweep_record.py")
    assert "7e981a4" in lines[0] and "2026-12-21" in lines[0]
    assert lines[1] == "corner,code,frequency_mhz"
    assert len(lines) == 2 + 32
    assert lines[2] == "tt,0,38.8"
    assert lines[-1] == "tt,31,60.4504"


def test_missing_code_fails(tmp_path):
    text = "\n".join(line for line in case_text().splitlines() if not line.startswith("code 17:"))
    with pytest.raises(ValueError, match="code 17"):
        sweep_record.read_codes(text)
    path = copy_case(tmp_path, "tt", text)
    with pytest.raises(ValueError, match="code 17"):
        sweep_record.record([path], "7e981a4", "2026-12-21")


def test_repeated_garbled_or_zero_code_fails():
    text = case_text()
    with pytest.raises(ValueError, match="twice"):
        sweep_record.read_codes(text + "code 5: 42.292 MHz\n")
    with pytest.raises(ValueError, match="unreadable"):
        sweep_record.read_codes(text.replace("code 9: ", "code 9: fast"))
    with pytest.raises(ValueError, match="no frequency"):
        sweep_record.read_codes(text.replace("code 20: 52.768 MHz", "code 20: 0 MHz"))
    with pytest.raises(ValueError, match="no frequency for code 0"):
        sweep_record.read_codes("falling_steps = 0\n")


def test_corner_comes_from_the_folder_and_must_match_the_log(tmp_path):
    path = copy_case(tmp_path, "ss_cold")
    with pytest.raises(ValueError, match="runs at tt"):
        sweep_record.record([path], "7e981a4", "2026-12-21")
    slow = case_text().replace("run at tt, 1.8 v, 27 c", "run at ss, 1.62 v, -20 c, res high, cap high")
    path = copy_case(tmp_path, "ss_hot", slow)
    assert sweep_record.record([path], "7e981a4", "2026-12-21").splitlines()[2] == "ss_hot,0,38.8"


def test_corner_given_twice_or_no_run_fails(tmp_path):
    path = copy_case(tmp_path, "tt")
    with pytest.raises(ValueError, match="twice"):
        sweep_record.record([path, path], "7e981a4", "2026-12-21")
    with pytest.raises(ValueError):
        sweep_record.record([path], "", "2026-12-21")
    with pytest.raises(ValueError):
        sweep_record.record([], "7e981a4", "2026-12-21")


def test_missing_log_fails_from_the_command_line(tmp_path):
    with pytest.raises(OSError):
        sweep_record.main([str(tmp_path / "tt" / "run.log"), "--commit", "x", "--date", "y",
                           "--output", str(tmp_path / "out.csv")])
