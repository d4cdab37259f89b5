"""Stable-branch locked phase of the general injection equation, the reference the model's tests check against."""

import math


def locked_phase(offset_hz, k, coupling):
    """Phase (cycles) at which the equation holds still for a tone offset_hz from f0."""
    if offset_hz >= coupling * k / math.sqrt(1 - k * k):
        raise ValueError("the offset is beyond the lock range")
    low, high = 0.0, 0.5
    for _ in range(60):
        middle = (low + high) / 2
        angle = 2 * math.pi * middle
        if coupling * k * math.sin(angle) / (1 + k * math.cos(angle)) < offset_hz and math.cos(angle) > -k:
            low = middle
        else:
            high = middle
    return (low + high) / 2
