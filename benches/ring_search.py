"""Code search on a sweep of the ring's free-running frequency, as the trim logic decides it."""

import math
import re

SWEEP_LINE = re.compile(r"^code (\d+): (\S+) MHz$")
COUNT_LIMIT = 200
COUNT_WINDOW = 4e-6

# A code's frequency to 0.1 %, which a 280 ns dwell gives; the sweep row keeps its own longer dwell.
SWEEP_SETTINGS = (".param settle = 120n", ".param periods = 4", ".param window = 160n")


def read_sweep(text):
    """Frequency of each code in Hz from the sweep's lines; all 32 must be there and above zero."""
    freq = {}
    for line in text.splitlines():
        match = SWEEP_LINE.match(line.strip())
        if match:
            freq[int(match.group(1))] = float(match.group(2)) * 1e6
    missing = [code for code in range(32) if code not in freq or freq[code] <= 0]
    if missing:
        raise ValueError(f"sweep gave no frequency for codes {missing}")
    return [freq[code] for code in range(32)]


def search_code(freq):
    """The trim logic's search on counts of 40 reference cycles; the count of a code is f times 4 us."""
    code = 0
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        if math.floor(freq[trial] * COUNT_WINDOW) <= COUNT_LIMIT:
            code = trial
    return code


def short_sweep(deck_text):
    """The sweep deck with the short dwell."""
    if "\n.end\n" not in deck_text:
        raise ValueError("the sweep deck has no .end line")
    return deck_text.replace("\n.end\n", "\n" + "\n".join(SWEEP_SETTINGS) + "\n.end\n")
