"""Codes and figures of the adc_dc bench's transistor run from its codes.txt.

The DC set gives code_error_lsb after its two-point fit. The inputs at full scale are
judged against the line through the DC set's ends, and the code transitions of the
outer staircases against the line through those of the inner two.
"""

import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import gen_adc_dc_inputs as layout  # noqa: E402
from measure.code_error import code_error_lsb, error_beyond_fit_lsb, nearest_transition, transition_error_lsb  # noqa: E402
from measure.records import codes_of_levels  # noqa: E402


def groups(values, sizes):
    start = 0
    for size in sizes:
        yield values[start:start + size]
        start += size


def level_label(level):
    return f"{level * 1e3:+.3f}".replace("+", "p").replace("-", "m").replace(".", "_")


def report(folder, vdd):
    """Prints the run's codes and figures and returns the DC set's levels and codes."""
    sizes = [layout.DC_SET_COUNT, len(layout.FULL_SCALE_INPUTS)] + [layout.STEPS] * len(layout.STAIRCASE_CENTERS)
    levels, codes = codes_of_levels(HERE / "adc_dc_inputs.inc", sum(sizes), folder / "codes.txt", vdd)

    for index, (level, code) in enumerate(zip(levels, codes)):
        print(f"code_{index}_at_{level_label(level)}mv = {code}")

    dc_set, full_scale, *staircases = zip(groups(levels, sizes), groups(codes, sizes))
    print(f"code_error_lsb = {code_error_lsb(*dc_set):.3f}")
    print(f"full_scale_error_lsb = {error_beyond_fit_lsb(*dc_set, *full_scale):.3f}")

    for staircase in staircases:
        code, level = nearest_transition(*staircase)
        print(f"transition_{code}_mv = {level * 1e3:.3f}")
    print(f"transition_error_lsb = {transition_error_lsb(staircases[1:3], [staircases[0], staircases[3]]):.3f}")
    return dc_set


if __name__ == "__main__":
    report(pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
