import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import datasheet_plots  # noqa: E402

LEVEL_RECORD = os.path.join(HERE, "..", "runs", "level.md")


def sweep_csv(tmp_path, skip=None):
    lines = ["# made by scripts/sweep_record.py from a test", "corner,code,frequency_mhz"]
    for scale, corner in ((1.0, "tt"), (0.9, "ss_cold"), (1.1, "ff_hot")):
        for code in range(32):
            if (corner, code) != skip:
                lines.append(f"{corner},{code},{scale * (40 + 0.7 * code):.4f}")
    path = tmp_path / "sweep_codes.csv"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_sweep_csv_reads_every_corner(tmp_path):
    run, sweep = datasheet_plots.read_sweep(sweep_csv(tmp_path))
    assert run == "made by scripts/sweep_record.py from a test"
    assert sweep["tt"][0] == pytest.approx(40.0)
    assert sweep["ss_cold"][31] == pytest.approx(0.9 * 61.7)
    assert sweep["ff_hot"][16] == pytest.approx(1.1 * 51.2)


def test_sweep_csv_missing_code_or_corner_fails(tmp_path):
    with pytest.raises(ValueError, match="lacks code 7"):
        datasheet_plots.read_sweep(sweep_csv(tmp_path, skip=("ff_hot", 7)))
    path = tmp_path / "two.csv"
    path.write_text("# run\ncorner,code,frequency_mhz\n" + "".join(f"tt,{code},50\n" for code in range(32)))
    with pytest.raises(ValueError, match="no sweep at ss_cold, ff_hot"):
        datasheet_plots.read_sweep(str(path))


def test_level_record_gives_its_table():
    rows = datasheet_plots.read_level(LEVEL_RECORD)
    assert len(rows) == 12
    first = rows[0]
    assert (first["corner"], first["code"], first["level_mv"]) == ("tt", 14, 5.0)
    assert (first["midpoint_mv"], first["low_one_mv"], first["high_zero_mv"]) == (0.9, 88.5, -87.4)
    last = rows[-1]
    assert (last["corner"], last["level_mv"], last["midpoint_mv"]) == ("ff_hot", 50.0, 3.1)


def test_level_table_without_section_or_column_fails(tmp_path):
    path = tmp_path / "level.md"
    path.write_text("# Level\n\n| Corner | Level (mV) |\n|---|---|\n| tt | 5 |\n")
    with pytest.raises(ValueError, match="no section"):
        datasheet_plots.read_level(str(path))
    path.write_text("## On the present circuits\n\n| Corner | Code | Level (mV) | midpoint_mv |\n"
                    "|---|---|---|---|\n| tt | 13 | 5 | 4.7 |\n")
    with pytest.raises(ValueError, match="low_one_mv"):
        datasheet_plots.read_level(str(path))


def test_ber_missing_is_none_and_garbled_fails(tmp_path):
    assert datasheet_plots.read_ber(str(tmp_path / "ber.csv")) is None
    path = tmp_path / "ber.csv"
    path.write_text("# model run\ncorner,amplitude_mv,bits,errors\ntt,1,1000,3\ntt,5,1000,0\n")
    run, rows = datasheet_plots.read_ber(str(path))
    assert run == "model run"
    assert [(row["amplitude_mv"], row["errors"]) for row in rows] == [(1.0, 3), (5.0, 0)]
    path.write_text("corner,amplitude_mv,bits,errors\ntt,1,100,300\n")
    with pytest.raises(ValueError, match="300 errors in 100 bits"):
        datasheet_plots.read_ber(str(path))
    path.write_text("corner,amplitude,bits,errors\ntt,1,100,3\n")
    with pytest.raises(ValueError, match="amplitude_mv"):
        datasheet_plots.read_ber(str(path))
    path.write_text("corner,amplitude_mv,bits,errors\ntt,one,100,3\n")
    with pytest.raises(ValueError, match="unreadable"):
        datasheet_plots.read_ber(str(path))
