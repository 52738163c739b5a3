"""DNL and INL of every code from a slow ramp's code histogram."""

import numpy as np

from .code_error import RecordError

BITS = 10


def ramp_linearity(codes, bits=BITS, least_per_code=4):
    """DNL and INL in LSB of codes 1 to 2**bits - 2, from a ramp that runs past both ends.

    The end codes collect the ramp beyond full scale, so they are left out. DNL sums to
    zero over the inner codes, so its running sum is the INL against the line through
    the ends.
    """
    codes = np.asarray(codes)
    top = 2 ** bits - 1
    if codes.ndim != 1 or codes.size == 0:
        raise RecordError("the ramp holds no codes")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > top:
        raise RecordError(f"the ramp holds codes outside 0 to {top}")
    counts = np.bincount(codes.astype(int), minlength=top + 1)
    if counts[0] == 0 or counts[top] == 0:
        raise RecordError(f"the ramp reaches codes {codes.min()} to {codes.max()}, so it does not run past both ends")
    inner = counts[1:top].astype(float)
    mean = inner.mean()
    if mean < least_per_code:
        raise RecordError(f"{mean:.1f} samples a code, where at least {least_per_code} are needed")
    dnl = inner / mean - 1
    return dnl, np.cumsum(dnl)


def missing_codes(dnl):
    return [int(index) + 1 for index in np.flatnonzero(np.asarray(dnl) <= -1)]
