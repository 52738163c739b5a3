import pathlib

import numpy as np
import pytest

from measure.code_error import RecordError
from measure.sndr import read_codes, sndr_db

CASES = pathlib.Path(__file__).resolve().parent / "cases"
POINTS = 1024
BIN = 503
LIMIT_DB = 56


def quantize(volts):
    return np.clip(np.floor(volts / (1.6 / 1024)) + 512, 0, 1023).astype(int)


def coherent_sine(amplitude_v, signal_bin=BIN, phase=0.3):
    return amplitude_v * np.sin(2 * np.pi * signal_bin * np.arange(POINTS) / POINTS + phase)


def test_ideal_quantizer_gives_the_textbook_figure():
    codes = quantize(coherent_sine(0.8 * (1 - 1e-4)))
    assert sndr_db(codes, BIN) == pytest.approx(6.02 * 10 + 1.76, abs=0.2)


def test_ideal_record_from_file():
    codes = read_codes(CASES / "codes_sine_ideal.txt", POINTS)
    assert sndr_db(codes, BIN) == pytest.approx(6.02 * 10 + 1.76, abs=0.2)


def test_minus_one_dbfs_loses_one_db():
    codes = quantize(coherent_sine(0.8 * 10 ** (-1 / 20)))
    assert sndr_db(codes, BIN) == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)


def test_two_swapped_bits_fail_the_limit():
    codes = quantize(coherent_sine(0.8 * 10 ** (-1 / 20)))
    low, high = (codes >> 0) & 1, (codes >> 1) & 1
    swapped = (codes & ~3) | (low << 1) | high
    assert sndr_db(swapped, BIN) < LIMIT_DB


def test_truncated_record_is_an_error():
    with pytest.raises(RecordError, match="middle of a line"):
        read_codes(CASES / "codes_sine_truncated.txt", POINTS)


def test_short_record_is_an_error():
    codes = quantize(coherent_sine(0.7))
    with pytest.raises(RecordError, match="1000 codes where 1024"):
        sndr_db(codes[:1000], BIN)


def test_long_record_is_an_error():
    codes = quantize(coherent_sine(0.7))
    with pytest.raises(RecordError, match="codes where 1024"):
        sndr_db(np.concatenate([codes, codes[:10]]), BIN)


@pytest.mark.parametrize("signal_bin", [502, 512, 0, 503.5, 600])
def test_non_coherent_bin_is_an_error(signal_bin):
    codes = quantize(coherent_sine(0.7))
    with pytest.raises(RecordError, match="bin"):
        sndr_db(codes, signal_bin)


def test_codes_out_of_range_are_an_error():
    codes = quantize(coherent_sine(0.7))
    codes[5] = 1024
    with pytest.raises(RecordError, match="outside"):
        sndr_db(codes, BIN)
