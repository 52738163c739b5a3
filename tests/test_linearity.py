import numpy as np
import pytest

from measure.code_error import RecordError
from measure.linearity import missing_codes, ramp_linearity

LSB = 1.6 / 1024


def ramp_codes(transitions, samples=16384, span=0.82):
    inputs = np.linspace(-span, span, samples)
    return np.searchsorted(transitions, inputs, side="right")


def ideal_transitions():
    return (np.arange(1, 1024) - 512) * LSB


def test_ideal_quantizer_is_linear():
    dnl, inl = ramp_linearity(ramp_codes(ideal_transitions()))
    assert dnl.size == 1022
    assert np.max(np.abs(dnl)) < 0.1
    assert np.max(np.abs(inl)) < 0.1


def test_missing_code_reads_minus_one():
    transitions = ideal_transitions()
    transitions[299] = transitions[300]
    dnl, inl = ramp_linearity(ramp_codes(transitions))
    assert missing_codes(dnl) == [300]
    assert dnl[299] == pytest.approx(-1)
    assert dnl[298] == pytest.approx(1, abs=0.15)


def test_shifted_transition_shows_in_inl():
    transitions = ideal_transitions()
    transitions[600:] += 2 * LSB
    dnl, inl = ramp_linearity(ramp_codes(transitions, span=0.85))
    assert dnl[599] == pytest.approx(2, abs=0.15)
    assert inl[599] - inl[598] == pytest.approx(2, abs=0.15)
    assert np.max(np.abs(inl)) == pytest.approx(2 * 599 / 1022, abs=0.15)


def test_ramp_short_of_full_scale_is_an_error():
    with pytest.raises(RecordError, match="both ends"):
        ramp_linearity(ramp_codes(ideal_transitions(), span=0.7))


def test_sparse_ramp_is_an_error():
    with pytest.raises(RecordError, match="samples a code"):
        ramp_linearity(ramp_codes(ideal_transitions(), samples=2000))
