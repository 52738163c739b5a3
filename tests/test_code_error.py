import numpy as np
import pytest

from measure.code_error import RecordError, code_error_lsb, endpoint_fit, error_beyond_fit_lsb

LSB = 0.8 / 512


def ideal_codes(inputs):
    return np.round(512 + np.asarray(inputs) / LSB).astype(int)


def exact_inputs():
    return (np.array([51, 180, 300, 450, 575, 700, 830, 972]) - 512) * LSB


def test_ideal_line_has_no_error():
    inputs = exact_inputs()
    assert code_error_lsb(inputs, ideal_codes(inputs)) == pytest.approx(0, abs=1e-9)


def test_known_bump_is_reported_in_lsb():
    inputs = exact_inputs()
    codes = ideal_codes(inputs)
    codes[3] += 3
    assert code_error_lsb(inputs, codes) == pytest.approx(3.0, abs=1e-9)


def test_gain_and_offset_are_fitted_out():
    inputs = exact_inputs()
    codes = np.round(530 + 0.9 * (ideal_codes(inputs) - 512)).astype(int)
    assert code_error_lsb(inputs, codes) <= 0.5
    gain, offset = endpoint_fit(inputs, codes)
    assert gain == pytest.approx(0.9 / LSB, rel=0.01)
    assert offset == pytest.approx(530, abs=1)


@pytest.mark.parametrize("first, second", [(2, -5), (-5, 2)])
def test_worst_error_is_taken_whichever_comes_first(first, second):
    inputs = exact_inputs()
    codes = ideal_codes(inputs)
    codes[2] += first
    codes[5] += second
    assert code_error_lsb(inputs, codes) == pytest.approx(5.0, abs=1e-9)


def test_input_order_does_not_matter():
    inputs = exact_inputs()
    codes = ideal_codes(inputs)
    codes[4] -= 4
    assert code_error_lsb(inputs[::-1], codes[::-1]) == pytest.approx(4.0, abs=1e-9)


def test_swapped_bits_fail_the_limit():
    inputs = exact_inputs()
    codes = ideal_codes(inputs)
    swapped = [(code & ~0b1100000000) | ((code >> 1) & 0b0100000000) | ((code << 1) & 0b1000000000) for code in codes]
    try:
        error = code_error_lsb(inputs, swapped)
    except RecordError:
        return
    assert error > 2


def test_reversed_sign_is_refused():
    inputs = exact_inputs()
    with pytest.raises(RecordError, match="bit order or the sign"):
        code_error_lsb(inputs, 1023 - ideal_codes(inputs))


def test_short_set_is_refused():
    with pytest.raises(RecordError, match="at least three"):
        code_error_lsb([0.1, 0.2], [10, 20])


def full_scale_inputs():
    return np.array([-0.78, 0.78])


def test_full_scale_on_the_line_has_no_error():
    inputs = exact_inputs()
    ends = full_scale_inputs()
    error = error_beyond_fit_lsb(inputs, ideal_codes(inputs), ends, ideal_codes(ends))
    assert error == pytest.approx(0.2, abs=0.01)


@pytest.mark.parametrize("low, high", [(12, 1023), (1, 1011)])
def test_clipping_at_either_end_is_caught(low, high):
    inputs = exact_inputs()
    error = error_beyond_fit_lsb(inputs, ideal_codes(inputs), full_scale_inputs(), [low, high])
    assert error == pytest.approx(11.8, abs=0.05)


def test_clipping_is_judged_against_the_converters_own_gain():
    inputs = exact_inputs()
    codes = np.round(512 + 0.92 * (ideal_codes(inputs) - 512)).astype(int)
    ends = full_scale_inputs()
    on_line = np.round(512 + 0.92 * ends / LSB).astype(int)
    assert error_beyond_fit_lsb(inputs, codes, ends, on_line) <= 1
    assert error_beyond_fit_lsb(inputs, codes, ends, on_line + [0, 20]) > 19


def test_missing_full_scale_codes_are_refused():
    inputs = exact_inputs()
    with pytest.raises(RecordError, match="further inputs"):
        error_beyond_fit_lsb(inputs, ideal_codes(inputs), full_scale_inputs(), [12])
