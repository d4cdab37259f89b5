import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import error_sweep  # noqa: E402


def test_known_count():
    assert error_sweep.run_errors("bit 3: sent 1, read 0\nbit_errors = 2\nbits_checked = 32\n") == 2


@pytest.mark.parametrize("text", ["bits_checked = 32\n", "bit_errors = nan\n", "bit_errors = 1.5\n", "bit_errors = -1\n"])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(ValueError):
        error_sweep.run_errors(text)


def test_shortest_wake_that_holds():
    # errors below 1 us, and a clean run at 0.5 us that does not count, because 0.75 failed
    results = {2.0: 0, 1.5: 0, 1.0: 0, 0.75: 3, 0.5: 0}
    assert error_sweep.holding_end(results, "smallest") == 1.0
    assert error_sweep.holding_end(dict(reversed(list(results.items()))), "smallest") == 1.0


def test_largest_blocker_that_holds():
    results = {0.0: 0, 2.0: 0, 4.0: 1, 6.0: 9}
    assert error_sweep.holding_end(results, "largest") == 2.0
    assert error_sweep.holding_end({6.0: 9, 4.0: 1, 2.0: 0, 0.0: 0}, "largest") == 2.0


def test_failed_run_never_holds():
    assert error_sweep.holding_end({2.0: None, 1.0: 0}, "smallest") is None
    assert error_sweep.holding_end({2.0: 0, 1.0: None, 0.5: 0}, "smallest") == 2.0
