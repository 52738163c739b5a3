#!/usr/bin/env python3
"""Staircases across the major carries and the memory group on transistors.

The staircases are placed around the carries of the model fitted at the same corner,
and judged against the line through the transitions of two staircases near ±0.72 V.
"""

import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import gen_adc_dc_inputs as inputs  # noqa: E402
from adc_dc_post import groups, level_label  # noqa: E402
from measure.carry import carry_width_lsb, first_reaching, memory_lsb  # noqa: E402
from measure.code_error import RecordError, code_transitions, nearest_transition, transition_error_lsb  # noqa: E402
from measure.model_run import run_model  # noqa: E402
from measure.records import codes_of_levels  # noqa: E402
from model_blocks import corner, deck, fit, run_bench, simulate  # noqa: E402

LSB_V = 0.8 / 512

# carry code, staircase step in LSB, levels either side
CARRIES = ((256, 0.25, 6), (512, 0.5, 3), (768, 0.25, 6))

# For the datasheet's code widths, outside the sign-off
FINE_CARRIES = ((256, 0.125, 12), (512, 0.125, 12), (768, 0.125, 12))

# Eight levels 0.35 mV apart span 1.6 codes, so each line staircase holds a transition.
LINE_INPUTS = (-0.72, 0.72)
LINE_LEVELS = 8
LINE_STEP_V = 0.35e-3

# The first conversion after the wake count read a code high at ss_cold, so one level is
# converted before the first staircase and not judged.
LEAD_IN = 1

# Four levels a quarter LSB apart, each converted after -0.72 V, after +0.72 V and in a
# slow rising sequence. The mismatch runs add the mirror group near -0.31 V.
MEMORY_STARTS_V = (0.3090,)
MIRRORED_MEMORY_STARTS_V = (0.3090, -0.3102)
MEMORY_LEVELS = 4
MEMORY_FROM = (-0.72, 0.72)

# The model's carries are searched in 0.1 mV steps over a window wide enough for a gain of 0.9 to 1.1.
SEARCH_STEP_V = 0.1e-3


def model_carry(parameters, work, code):
    ideal = (code - 512) * LSB_V
    low, high = sorted((0.9 * ideal, 1.1 * ideal))
    levels = np.arange(low - 8e-3, high + 8e-3, SEARCH_STEP_V)
    return first_reaching(levels, run_model(parameters, "dc", work, inputs=list(levels)), code)


def model_line_transition(parameters, work, level):
    levels = np.arange(level - 3e-3, level + 3e-3, SEARCH_STEP_V / 2)
    transitions = code_transitions(levels, run_model(parameters, "dc", work, inputs=list(levels)))
    return min(transitions.values(), key=lambda transition: abs(transition - level))


def staircase(center, step_v, side):
    return [center + index * step_v for index in range(-side, side + 1)]


def memory_group(start):
    memory = [start + index * LSB_V / 4 for index in range(MEMORY_LEVELS)]
    return [value for low_or_high in MEMORY_FROM for level in memory for value in (low_or_high, level)] + memory


def plan(parameters, work, carry_steps=CARRIES, memory_starts=MEMORY_STARTS_V):
    """The converted levels in order, with the sizes of their groups and the model's carries."""
    carries = {code: model_carry(parameters, work / f"carry_{code}", code) for code, _, _ in carry_steps}
    lines = [model_line_transition(parameters, work / f"line_{index}", level) for index, level in enumerate(LINE_INPUTS)]

    line_offsets = [(index - (LINE_LEVELS - 1) / 2) * LINE_STEP_V for index in range(LINE_LEVELS)]
    stairs = [[lines[0] + line_offsets[0]] * LEAD_IN, [lines[0] + offset for offset in line_offsets]]
    stairs += [staircase(carries[code], step * LSB_V, side) for code, step, side in carry_steps]
    stairs += [[lines[1] + offset for offset in line_offsets]]
    stairs += [memory_group(start) for start in memory_starts]

    levels = [level for stair in stairs for level in stair]
    return levels, [len(stair) for stair in stairs], carries


def code_widths(carry_steps, carry_stairs):
    """Each code's width as its staircase reads it, for codes inside the staircase."""
    for (_, step, _), (_, stair_codes) in zip(carry_steps, carry_stairs):
        stair_codes = list(stair_codes)
        for inner in range(min(stair_codes) + 1, max(stair_codes)):
            print(f"width_{inner}_lsb = {stair_codes.count(inner) * step:.3f}")


def judge(levels, codes, sizes, carries, carry_steps=CARRIES):
    grouped = list(zip(groups(levels, sizes), groups(codes, sizes)))
    _, line_low, *carry_stairs, line_high = grouped[:len(carry_steps) + 3]
    memory_groups = grouped[len(carry_steps) + 3:]

    widths = []
    for (code, step, _), (stair_levels, stair_codes) in zip(carry_steps, carry_stairs):
        width = carry_width_lsb(stair_codes, code, step)
        widths.append(width)
        print(f"model_transition_{code}_mv = {carries[code] * 1e3:.3f}")
        try:
            print(f"transition_{code}_mv = {first_reaching(stair_levels, stair_codes, code) * 1e3:.3f}")
        except RecordError as error:
            print(f"carry {code}: {error}")
        print(f"carry_{code}_width_lsb = {width:.2f}")
    print(f"carry_width_lsb = {min(widths):.2f}")

    # A staircase that holds no transition already fails its width, so it is left out of the line's judgement.
    judged = [stair for stair in carry_stairs if len(set(stair[1])) > 1]
    for stair in (line_low, line_high):
        code, level = nearest_transition(*stair)
        print(f"transition_{code}_mv = {level * 1e3:.3f}")
    print(f"carry_error_lsb = {transition_error_lsb([line_low, line_high], judged):.3f}")

    if carry_steps != CARRIES:
        code_widths(carry_steps, carry_stairs)

    pairs = 2 * MEMORY_LEVELS
    for group_levels, group_codes in memory_groups:
        label = level_label(group_levels[1])
        shift_low, shift_high, worst = memory_lsb(group_codes[1:pairs:2], group_codes[pairs + 1:2 * pairs:2], group_codes[2 * pairs:])
        print(f"memory_at_{label}mv_after_low_lsb = {shift_low:.3f}")
        print(f"memory_at_{label}mv_after_high_lsb = {shift_high:.3f}")
        print(f"memory_lsb = {worst:.3f}")


def main(mode):
    folder, header, netlist, vdd, vref, vcm = corner()
    carry_steps = FINE_CARRIES if mode == "fine" else CARRIES
    memory_starts = MIRRORED_MEMORY_STARTS_V if mode == "mirrored" else MEMORY_STARTS_V

    # The placement needs no noise or mismatch, as in adc_dc's comparison.
    parameters, _ = fit(folder, header, netlist, vref, vcm, noise=False)
    levels, sizes, carries = plan(parameters, folder / "model", carry_steps, memory_starts)

    # The deck is adc_dc's with these levels in place of its own, and a longer run.
    swapped = {"adc_dc_inputs.inc": [f"* levels placed by benches/adc_carry.py from the model's carries", *inputs.source_lines(levels)]}
    replace = [("adc_dc: DC set and full-scale staircases", "adc_carry: carry staircases and the memory group"),
               ("tran 1n 5.73u", f"tran 1n {inputs.end_us(len(levels)):.2f}u")]
    run_folder = deck(folder, "converter", "adc_dc.sp", header, netlist, replace, swapped)
    simulate(run_folder)

    levels_file = run_folder / "levels.inc"
    levels_file.write_text("\n".join(inputs.source_lines(levels)) + "\n")
    levels, codes = codes_of_levels(levels_file, len(levels), run_folder / "codes.txt", vdd)
    for index, (level, code) in enumerate(zip(levels, codes)):
        print(f"code_{index}_at_{level_label(level)}mv = {code}")
    judge(levels, codes, sizes, carries, carry_steps)


if __name__ == "__main__":
    mode = sys.argv[1] if len(sys.argv) > 1 else "signoff"
    if mode not in ("signoff", "fine", "mirrored"):
        sys.exit(f"adc_carry: unknown mode {mode}")
    run_bench(lambda: main(mode), "adc_carry")
