"""Wake-up time from the codes that follow a power-down release."""

import numpy as np

from .code_error import RecordError

# The wake bench ends two codes after its figure, so the settled code is taken from
# the last three, and they must agree for the record to count as settled.
SETTLED_CODES = 3


def settled_code(codes, tolerance=1):
    """The median of the last few codes, which must lie within tolerance LSB of one another."""
    if len(codes) < SETTLED_CODES:
        raise RecordError(f"{len(codes)} codes after ready, too few to tell a settled code from the first ones")
    last = np.asarray(codes[-SETTLED_CODES:], dtype=float)
    if np.ptp(last) > tolerance:
        raise RecordError(f"the codes had not settled before the record ends: the last {SETTLED_CODES} span {np.ptp(last):g} LSB")
    return float(np.median(last))


def wake_time(times, codes, tolerance=1):
    """Time of the first code that, like every code after it, lies within tolerance LSB of the settled code."""
    times, codes = np.asarray(times, dtype=float), np.asarray(codes, dtype=float)
    if times.shape != codes.shape:
        raise RecordError("one time is needed for each code")
    outside = np.flatnonzero(np.abs(codes - settled_code(codes, tolerance)) > tolerance)
    first = 0 if outside.size == 0 else outside[-1] + 1
    return float(times[first])
