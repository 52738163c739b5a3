"""SNDR of a coherent sine record of converter codes."""

import math

import numpy as np

from .code_error import RecordError

BITS = 10
POINTS = 1024
FULL_SCALE_V = 0.8


def codes_to_volts(codes, bits=BITS, full_scale_v=FULL_SCALE_V):
    """Differential input of each offset binary code, at the middle of its step."""
    codes = np.asarray(codes, dtype=float)
    lsb = 2 * full_scale_v / 2 ** bits
    return (codes - 2 ** (bits - 1) + 0.5) * lsb


def check_record(codes, signal_bin, points=POINTS, bits=BITS):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size != points:
        raise RecordError(f"the record holds {codes.size} codes where {points} belong")
    if not np.all(np.isfinite(codes.astype(float))):
        raise RecordError("the record holds a code that is not a number")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() >= 2 ** bits:
        raise RecordError(f"the record holds codes outside 0 to {2 ** bits - 1}")
    if signal_bin != int(signal_bin) or not 0 < signal_bin < points // 2:
        raise RecordError(f"bin {signal_bin} is not a whole bin between DC and {points // 2}")
    if math.gcd(int(signal_bin), points) != 1:
        raise RecordError(f"bin {signal_bin} shares a factor with {points} points, so the record repeats codes and is not coherent")


def sndr_db(codes, signal_bin, points=POINTS, bits=BITS):
    """Signal power at the bin against everything else but DC, with no window."""
    check_record(codes, signal_bin, points, bits)
    volts = codes_to_volts(codes, bits)
    power = np.abs(np.fft.rfft(volts)) ** 2
    signal = power[int(signal_bin)]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise RecordError(f"no signal at bin {signal_bin}")
    if rest <= 0:
        return math.inf
    return float(10 * np.log10(signal / rest))


def read_codes(path, count=None):
    """Codes written one a line, each a whole number and the last line ended."""
    with open(path) as stream:
        text = stream.read()
    if text and not text.endswith("\n"):
        raise RecordError(f"{path} ends in the middle of a line, so the record was cut")
    codes = []
    for number, line in enumerate(text.splitlines(), start=1):
        word = line.strip()
        if not word:
            continue
        if not word.isdigit():
            raise RecordError(f"{path}:{number}: {word[:20]!r} is not a code")
        codes.append(int(word))
    if count is not None and len(codes) != count:
        raise RecordError(f"{path} holds {len(codes)} codes where {count} belong")
    return codes
