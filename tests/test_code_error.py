import numpy as np
import pytest

from measure.code_error import (
    RecordError,
    code_error_lsb,
    code_transitions,
    endpoint_fit,
    error_beyond_fit_lsb,
    transition_error_lsb,
)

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


def staircase(center, codes_of, steps=8, step=0.35e-3):
    levels = center + (np.arange(steps) - (steps - 1) / 2) * step
    return levels, codes_of(levels)


def quantizer(gain=1.0, offset=0.0):
    return lambda levels: np.floor(512 + offset + gain * np.asarray(levels) / LSB).astype(int)


def ends_and_full_scale(codes_of):
    return [staircase(-0.72, codes_of), staircase(0.72, codes_of)], [staircase(-0.78, codes_of), staircase(0.78, codes_of)]


def test_transition_is_placed_midway_between_its_levels():
    levels = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-3
    assert code_transitions(levels, [10, 10, 11, 13]) == {11: pytest.approx(1.5e-3), 12: pytest.approx(2.5e-3), 13: pytest.approx(2.5e-3)}


def test_ideal_transitions_lie_on_the_line():
    fit, judged = ends_and_full_scale(quantizer())
    assert transition_error_lsb(fit, judged) < 0.25


def test_gain_and_offset_leave_transitions_on_the_line():
    fit, judged = ends_and_full_scale(quantizer(gain=0.95, offset=-3.4))
    assert transition_error_lsb(fit, judged) < 0.25


@pytest.mark.parametrize("low_shift, high_shift", [(0, 3), (-3, 0), (2, -3), (-3, 2)])
def test_shifted_full_scale_transition_is_reported_in_lsb(low_shift, high_shift):
    ideal = quantizer()
    fit = [staircase(-0.72, ideal), staircase(0.72, ideal)]
    judged = [staircase(-0.78 - low_shift * LSB, lambda levels: ideal(levels + low_shift * LSB)),
              staircase(0.78 - high_shift * LSB, lambda levels: ideal(levels + high_shift * LSB))]
    assert transition_error_lsb(fit, judged) == pytest.approx(3.0, abs=0.25)


def test_clipped_staircase_is_refused():
    fit, judged = ends_and_full_scale(quantizer())
    clipped = (judged[1][0], np.full(8, 1023))
    with pytest.raises(RecordError, match="holds no transition"):
        transition_error_lsb(fit, [judged[0], clipped])


def test_falling_levels_are_refused():
    levels, codes = staircase(0.72, quantizer())
    with pytest.raises(RecordError, match="do not rise"):
        code_transitions(levels[::-1], codes[::-1])


def test_reversed_sign_gives_no_gain():
    fit, judged = ends_and_full_scale(lambda levels: 1023 - quantizer()(levels))
    with pytest.raises(RecordError):
        transition_error_lsb(fit, judged)
