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


def code_transitions(levels, codes):
    """Input at which each code is first reached on a rising staircase, midway between the two levels that straddle it."""
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if levels.shape != codes.shape or levels.size < 2:
        raise RecordError(f"a staircase needs at least two levels with one code each, got {levels.size} levels and {codes.size} codes")
    if np.any(np.diff(levels) <= 0):
        raise RecordError("the staircase's levels do not rise")
    transitions = {}
    for index in range(1, levels.size):
        middle = (levels[index - 1] + levels[index]) / 2
        for code in range(codes[:index].max() + 1, codes[index] + 1):
            transitions.setdefault(code, middle)
    if not transitions:
        raise RecordError(f"the staircase from {levels[0]:.5f} to {levels[-1]:.5f} V reads {codes[0]} throughout, so it holds no transition; a converter clipped there reads one code")
    return transitions


def nearest_transition(levels, codes):
    transitions = code_transitions(levels, codes)
    middle = (levels[0] + levels[-1]) / 2
    code = min(transitions, key=lambda code: abs(transitions[code] - middle))
    return code, transitions[code]


def transition_error_lsb(fit_staircases, judged_staircases):
    """Largest departure of the judged transitions from the line through one transition of each fit staircase, in LSB.

    Transition levels carry no quantization error, so a code that merely sits at the
    edge of its step does not read as a departure, as a single code would.
    """
    if len(fit_staircases) != 2 or not judged_staircases:
        raise RecordError(f"{len(fit_staircases)} fit staircases and {len(judged_staircases)} judged ones, where two and at least one belong")
    (low_code, low_input), (high_code, high_input) = sorted(nearest_transition(*staircase) for staircase in fit_staircases)
    if high_code == low_code or high_input <= low_input:
        raise RecordError("the two fit staircases share their transition, so they give no gain")
    lsb = (high_input - low_input) / (high_code - low_code)
    worst = 0.0
    for staircase in judged_staircases:
        for code, level in code_transitions(*staircase).items():
            expected = low_input + (code - low_code) * lsb
            worst = max(worst, abs(level - expected) / lsb)
    return worst
