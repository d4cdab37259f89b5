import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import run_times  # noqa: E402


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def test_sums_every_analysis_in_every_log(tmp_path):
    spec = tmp_path / "spec"
    write(str(spec / "rx" / "tt" / "run.log"), "x\nTotal analysis time (seconds) = 400.5\n")
    write(str(spec / "lock" / "tt" / "lock_01.log"), "Total analysis time (seconds) = 2\n")
    write(str(spec / "lock" / "tt" / "lock_02.log"), "Total analysis time (seconds) = 3.5\n"
          "Total analysis time (seconds) = 1\n")
    rows = {(bench, case): cpu for bench, case, cpu, _ in run_times.run_times(str(spec))}
    assert rows == {("rx", "tt"): pytest.approx(400.5), ("lock", "tt"): pytest.approx(6.5)}


def test_table_puts_the_longest_first_in_either_order():
    rows = [("a", "tt", 10.0, 1.0), ("b", "tt", 30.0, 1.0)]
    for order in (rows, rows[::-1]):
        lines = run_times.table(order).splitlines()
        assert lines[2].startswith("| b |")
        assert lines[-1] == "| all | 2 runs | 40 | |"


def test_garbled_time_fails():
    with pytest.raises(ValueError):
        run_times.analysis_seconds("Total analysis time (seconds) = fast\n")


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_times.run_times(str(tmp_path / "none"))
    with pytest.raises(ValueError):
        run_times.run_times(str(tmp_path))
