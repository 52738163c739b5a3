"""Code widths at a carry and the converter's memory of its last sample."""

import numpy as np

from .code_error import RecordError


def first_reaching(levels, codes, code):
    """Input midway between the last level below code and the first level at or above it."""
    codes = np.asarray(codes)
    above = np.flatnonzero(codes >= code)
    if above.size == 0 or above[0] == 0:
        raise RecordError(f"the levels from {levels[0]:.5f} to {levels[-1]:.5f} V never cross into code {code}")
    index = above[0]
    return (levels[index - 1] + levels[index]) / 2


def carry_width_lsb(codes, carry, step_lsb):
    """Width of the carry's code as the staircase reads it, or 0 where the code below was never read.

    A code read at n levels of a staircase of step_lsb is between (n - 1) and (n + 1)
    steps wide. Without the code below, the staircase may start above the carry, so a
    narrow carry could pass unseen.
    """
    codes = list(codes)
    if carry - 1 not in codes:
        return 0.0
    return codes.count(carry) * step_lsb


def memory_lsb(after_low, after_high, slow):
    """Mean code differences from the slow sequence, after a low and after a high level, and the larger of the two."""
    slow = np.asarray(slow, dtype=float)
    low = np.asarray(after_low, dtype=float)
    high = np.asarray(after_high, dtype=float)
    if not (low.size == high.size == slow.size) or slow.size == 0:
        raise RecordError(f"the memory group has {low.size}, {high.size} and {slow.size} codes, where the three orders need as many each")
    shift_low = float(np.mean(low - slow))
    shift_high = float(np.mean(high - slow))
    return shift_low, shift_high, max(abs(shift_low), abs(shift_high))
