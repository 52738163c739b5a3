"""Code error of a DC set after a two-point offset and gain fit."""

import numpy as np


class RecordError(ValueError):
    pass


def endpoint_fit(inputs, codes):
    """Gain in codes per volt and offset in codes of the line through the two extreme inputs."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.size < 3:
        raise RecordError(f"a DC set needs at least three inputs with one code each, got {inputs.size} inputs and {codes.size} codes")
    low, high = np.argmin(inputs), np.argmax(inputs)
    if inputs[high] == inputs[low]:
        raise RecordError("the DC set has no spread of inputs")
    gain = (codes[high] - codes[low]) / (inputs[high] - inputs[low])
    if gain <= 0:
        raise RecordError(f"codes fall as the input rises (gain {gain:.4g} codes/V), so the bit order or the sign is wrong")
    offset = codes[low] - gain * inputs[low]
    return gain, offset


def code_error_lsb(inputs, codes):
    """Largest absolute departure of a code from the fitted line, in LSB."""
    gain, offset = endpoint_fit(inputs, codes)
    fitted = offset + gain * np.asarray(inputs, dtype=float)
    return float(np.max(np.abs(np.asarray(codes, dtype=float) - fitted)))


def error_beyond_fit_lsb(fit_inputs, fit_codes, inputs, codes):
    """Largest departure of further codes from the line through a DC set's two ends, in LSB.

    A converter that clips short of full scale reads its top codes off this line,
    where a fit through the clipped codes themselves would bend to meet them.
    """
    gain, offset = endpoint_fit(fit_inputs, fit_codes)
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.size == 0 or inputs.shape != codes.shape:
        raise RecordError(f"{inputs.size} further inputs with {codes.size} codes")
    return float(np.max(np.abs(codes - (offset + gain * inputs))))
