import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import trim_yield  # noqa: E402


def linear_table(base_mhz=40.0, step_mhz=0.75):
    return [(base_mhz + step_mhz * code) * 1e6 for code in range(32)]


def write_table(path, freqs, extra=""):
    with open(path, "w") as handle:
        handle.write(extra + "".join(f"ring_freq {code} {value:.6e}\n" for code, value in enumerate(freqs)))


def test_read_table_skips_other_keys(tmp_path):
    path = tmp_path / "tt.txt"
    write_table(path, linear_table(), "# from a model run\nvdd 1.8\nfilter_tau 3e-08\n")
    freqs = trim_yield.read_table(str(path))
    assert freqs[0] == pytest.approx(40e6)
    assert freqs[31] == pytest.approx(63.25e6)


@pytest.mark.parametrize("bad", ["ring_freq 3 -4e7\n", "ring_freq 3 0\n", "ring_freq 3 fast\n", "ring_freq 40 5e7\n",
                                 "ring_freq 3\n"])
def test_read_table_rejects_garbled_lines(tmp_path, bad):
    path = tmp_path / "tt.txt"
    write_table(path, linear_table(), bad)
    with pytest.raises(ValueError):
        trim_yield.read_table(str(path))


def test_read_table_needs_every_code(tmp_path):
    path = tmp_path / "tt.txt"
    write_table(path, linear_table()[:31])
    with pytest.raises(ValueError):
        trim_yield.read_table(str(path))


def test_read_mismatch(tmp_path):
    path = tmp_path / "mismatch.txt"
    path.write_text("# source\nnominal f_untrimmed_mhz 51.9 max_step_mhz 0.76\n"
                    "sample 1 f_untrimmed_mhz 50.0 max_step_mhz 0.8\nsample 2 f_untrimmed_mhz 53.5 max_step_mhz 0.9\n")
    nominal, samples = trim_yield.read_mismatch(str(path))
    assert nominal == (51.9, 0.76)
    assert samples == [(50.0, 0.8), (53.5, 0.9)]


@pytest.mark.parametrize("text", [
    "nominal f_untrimmed_mhz 51.9 max_step_mhz 0.76\nsample 1 f_untrimmed_mhz 50.0 max_step_mhz 0.8\n",
    "sample 1 f_untrimmed_mhz 50.0 max_step_mhz 0.8\nsample 2 f_untrimmed_mhz 51.0 max_step_mhz 0.8\n",
    "nominal f_untrimmed_mhz 51.9 max_step_mhz 0.76\nsample 1 f_untrimmed_mhz 50.0 max_step_mhz 0.8\n"
    "sample 2 f_untrimmed_mhz nan max_step_mhz 0.8\n",
])
def test_read_mismatch_rejects_short_or_garbled(tmp_path, text):
    path = tmp_path / "mismatch.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        trim_yield.read_mismatch(str(path))


def test_offset_sigma_known_answer():
    # sample sigma of 49 and 51 is sqrt(2), over a mean of 50
    assert trim_yield.offset_sigma([49.0, 51.0]) == pytest.approx(2 ** 0.5 / 50.0, rel=1e-9)
    with pytest.raises(ValueError):
        trim_yield.offset_sigma([50.0])
    with pytest.raises(ValueError):
        trim_yield.offset_sigma([50.0, -1.0])


def test_draw_is_seeded_and_has_the_sigma():
    parts = trim_yield.draw_parts(2000, 0.02, 7)
    assert parts == trim_yield.draw_parts(2000, 0.02, 7)
    assert [corner for _, corner, _ in parts[::2000]] == list(trim_yield.CORNERS)
    offsets = [offset for _, _, offset in parts]
    mean = sum(offsets) / len(offsets)
    sigma = (sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1)) ** 0.5
    assert abs(mean) < 0.001
    assert sigma == pytest.approx(0.02, rel=0.05)


def test_read_results_rejects_missing_repeated_or_garbled():
    good = "part 0 code 13 count 198 done 1 cycles 244\npart 1 code 31 count 180 done 1 cycles 244\n"
    assert trim_yield.read_results(good, 2) == {0: (13, 198, True), 1: (31, 180, True)}
    with pytest.raises(ValueError):
        trim_yield.read_results(good, 3)
    with pytest.raises(ValueError):
        trim_yield.read_results(good + "part 1 code 31 count 180 done 1 cycles 244\n", 2)
    with pytest.raises(ValueError):
        trim_yield.read_results("part 0 code x count 198 done 1 cycles 244\n", 1)


def test_expected_code_and_slack():
    table = linear_table()
    # 40 + 0.75 k MHz: code 13 is 49.75 MHz (199 counts), code 14 is 50.5 MHz (202)
    assert trim_yield.expected_code(table, 1.0) == 13
    assert not trim_yield.within_slack(table, 1.0, 14, 13)
    # scaled so code 14 counts 200.8: one code high is within the slack
    scale = 200.8 / (50.5e6 * 4e-6)
    assert trim_yield.expected_code(table, scale) == 13
    assert trim_yield.within_slack(table, scale, 14, 13)
    assert not trim_yield.within_slack(table, scale, 15, 13)


def summary_of(order):
    table = linear_table()
    tables = {corner: table for corner in trim_yield.CORNERS}
    # part 0 trims to 49.75 MHz, part 1 to 46.75 (3.25 low), part 2 to 52.75 (2.75 high)
    parts = [(0, "tt", 0.0), (1, "ss_cold", 0.0), (2, "ff_hot", 0.0)]
    results = {0: (13, 199, True), 1: (9, 187, True), 2: (17, 211, True)}
    parts = [parts[index] for index in order]
    return trim_yield.summarise(parts, tables, results)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_summary_known_answer_in_both_orders(order):
    summary, _ = summary_of(order)
    overall = summary["all"]
    assert overall["parts"] == 3 and overall["inside"] == 1
    assert overall["yield_pct"] == pytest.approx(100.0 / 3)
    assert overall["worst"]["trimmed_mhz"] == pytest.approx(46.75)
    assert overall["trimmed_max"] == pytest.approx(52.75)
    # every part is unscaled, so code 16 reads 52 MHz
    assert overall["untrimmed_min"] == pytest.approx(52.0)
    assert summary["tt"]["yield_pct"] == pytest.approx(100.0)


def test_untrimmed_spread_follows_the_offset():
    tables = {corner: linear_table() for corner in trim_yield.CORNERS}
    parts = [(0, "tt", -0.05), (1, "tt", 0.10)]
    results = {0: (16, 0, True), 1: (16, 0, True)}
    summary, _ = trim_yield.summarise(parts, tables, results)
    assert summary["tt"]["untrimmed_min"] == pytest.approx(52.0 * 0.95)
    assert summary["tt"]["untrimmed_max"] == pytest.approx(52.0 * 1.10)


def test_unfinished_search_is_outside():
    tables = {corner: linear_table() for corner in trim_yield.CORNERS}
    summary, _ = trim_yield.summarise([(0, "tt", 0.0)], tables, {0: (13, 199, False)})
    assert summary["all"]["inside"] == 0 and summary["all"]["unfinished"] == 1


def test_logic_run_on_three_parts(tmp_path):
    for corner in trim_yield.CORNERS:
        write_table(tmp_path / f"{corner}.txt", linear_table())
    mismatch = tmp_path / "mismatch.txt"
    mismatch.write_text("# test\nnominal f_untrimmed_mhz 52 max_step_mhz 0.75\n"
                        "sample 1 f_untrimmed_mhz 51.99 max_step_mhz 0.75\nsample 2 f_untrimmed_mhz 52.01 max_step_mhz 0.75\n")
    output = tmp_path / "record.md"
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        trim_yield.main(["--tables", str(tmp_path), "--mismatch", str(mismatch), "--parts", "1", "--seed", "3",
                         "--work", str(tmp_path / "work"), "--output", str(output)])
    finally:
        os.chdir(cwd)
    results = trim_yield.read_results((tmp_path / "work" / "results.txt").read_text(), 3)
    # a 0.03 % sigma cannot move code 13 (49.75 MHz) past code 14 (50.5 MHz)
    assert [code for code, _, _ in results.values()] == [13, 13, 13]
    assert "| all | 3 | 3 | 100.00 % |" in output.read_text()


@pytest.mark.parametrize("corner, code", [("tt", 13), ("ss_cold", 15), ("ff_hot", 15)])
def test_sweep_tables_of_a_ci_run(corner, code):
    freqs = trim_yield.read_table(os.path.join(ROOT, "tests", "cases", "ring_tables", f"{corner}.txt"))
    assert all(high > low for low, high in zip(freqs, freqs[1:]))
    assert trim_yield.expected_code(freqs, 1.0) == code
