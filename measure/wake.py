"""Wake-up time from the codes that follow a power-down release."""

import numpy as np

from .code_error import RecordError

SETTLED_CODES = 4


def settled_code(codes):
    """The median of the last few codes, taken as the settled one."""
    if len(codes) < SETTLED_CODES + 1:
        raise RecordError(f"{len(codes)} codes after ready, too few to tell a settled code from the first ones")
    return float(np.median(codes[-SETTLED_CODES:]))


def wake_time(times, codes, tolerance=1):
    """Time of the first code that, like every code after it, lies within tolerance LSB of the settled code."""
    times, codes = np.asarray(times, dtype=float), np.asarray(codes, dtype=float)
    if times.shape != codes.shape:
        raise RecordError("one time is needed for each code")
    outside = np.flatnonzero(np.abs(codes - settled_code(codes)) > tolerance)
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= len(codes) - SETTLED_CODES:
        raise RecordError("the codes had not settled before the record ends")
    return float(times[first])
