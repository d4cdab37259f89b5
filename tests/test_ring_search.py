import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ring_search  # noqa: E402


def test_short_sweep_sets_its_dwell_before_the_end():
    text = ring_search.short_sweep("* sweep\n.param settle = 200n\n.control\n.endc\n.end\n")
    assert text.endswith(".param window = 160n\n.end\n")
    assert text.index(".param settle = 120n") > text.index(".param settle = 200n")


def test_short_sweep_needs_an_end_line():
    with pytest.raises(ValueError):
        ring_search.short_sweep("* sweep\n.control\n.endc\n")


def test_search_keeps_a_count_of_exactly_200():
    freq = [50.0e6 if code <= 20 else 50.3e6 for code in range(32)]
    assert ring_search.search_code(freq) == 20


def test_search_on_a_rising_table():
    assert ring_search.search_code([40e6 + 0.7e6 * code for code in range(32)]) == 14
