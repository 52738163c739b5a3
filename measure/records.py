"""Codes read from waveforms that ngspice wrote with wrdata."""

import re

import numpy as np

from .code_error import RecordError

BITS = 10


def read_wrdata(path, columns):
    """The time and value columns of a wrdata file, one pair a vector, as an array of rows."""
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise RecordError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
            if len(values) != 2 * columns:
                raise RecordError(f"{path}:{number}: {len(values)} numbers where {2 * columns} belong, so the record is cut or garbled")
            rows.append(values[1::2] + values[:1])
    if not rows:
        raise RecordError(f"{path} holds no rows")
    return np.array(rows)


def codes_at_strobes(path, vdd, settle=1e-9):
    """Codes on dout9 to dout0 one settle time after each rising edge of dvalid.

    The file holds dvalid then dout9 to dout0, as the benches write it.
    """
    table = read_wrdata(path, 1 + BITS)
    time, strobe, bits = table[:, -1], table[:, 0], table[:, 1:1 + BITS]
    high = strobe > vdd / 2
    rising = np.flatnonzero(~high[:-1] & high[1:]) + 1
    codes, times = [], []
    for index in rising:
        when = time[index] + settle
        if when > time[-1]:
            raise RecordError(f"{path} ends {settle * 1e9:g} ns after a dvalid edge, before its code settled")
        levels = np.array([np.interp(when, time, bits[:, bit]) for bit in range(BITS)])
        if np.any(np.abs(levels - vdd / 2) < 0.25 * vdd):
            raise RecordError(f"{path}: a dout bit sits between the rails at {when * 1e9:.2f} ns")
        weights = 2 ** np.arange(BITS - 1, -1, -1)
        codes.append(int(np.sum((levels > vdd / 2) * weights)))
        times.append(when)
    return np.array(times), np.array(codes, dtype=int)


def deck_parameters(path, names):
    """Values of .param names in a deck or include file."""
    found = {}
    for line in open(path):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", line):
                found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path} defines no {', '.join(missing)}")
    return [found[name] for name in names]


def codes_of_levels(levels_path, count, record, vdd):
    """Levels in0 onwards of an include file, with the first code of the record for each."""
    levels = deck_parameters(levels_path, [f"in{index}" for index in range(count)])
    _, codes = codes_at_strobes(record, vdd)
    if len(codes) < count:
        raise RecordError(f"{len(codes)} conversions in {record} where {levels_path} has {count} levels")
    return levels, codes[:count]


def falling_crossings(time, values, level):
    below = values < level
    found = np.flatnonzero(~below[:-1] & below[1:])
    return np.array([time[i] + (values[i] - level) / (values[i] - values[i + 1]) * (time[i + 1] - time[i]) for i in found])


def sampling_delays(path, vdd):
    """Delay of each fall of smp from the fall of clk before it, both at half supply.

    The file holds clk then smp, as the adc_dc bench writes them.
    """
    table = read_wrdata(path, 2)
    time, clock, sample = table[:, -1], table[:, 0], table[:, 1]
    clock_falls = falling_crossings(time, clock, vdd / 2)
    delays = []
    for fall in falling_crossings(time, sample, vdd / 2):
        earlier = clock_falls[clock_falls <= fall]
        if earlier.size:
            delays.append(fall - earlier[-1])
    if not delays:
        raise RecordError(f"{path} shows no fall of smp after a fall of clk")
    return np.array(delays)
