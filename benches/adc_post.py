"""Codes of a bench's input levels from its codes.txt, and their error after the two-point fit.

The arguments name the include file that holds the levels as in0, in1 and so on, the
number of levels in the fitted set, and optionally how many levels follow it near
full scale, which are judged against the fitted set's line.
"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure.code_error import code_error_lsb, error_beyond_fit_lsb  # noqa: E402
from measure.records import codes_of_levels  # noqa: E402

def main(levels_file, count, beyond="0"):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    count, beyond = int(count), int(beyond)
    inputs, codes = codes_of_levels(pathlib.Path(__file__).with_name(levels_file), count + beyond, folder / "codes.txt", vdd)

    for level, code in zip(inputs, codes):
        print(f"code_at_{round(level * 1e4):+d} = {code}".replace("+", "p").replace("-", "m"))
    print(f"code_error_lsb = {code_error_lsb(inputs[:count], codes[:count]):.3f}")
    if beyond:
        error = error_beyond_fit_lsb(inputs[:count], codes[:count], inputs[count:], codes[count:])
        print(f"full_scale_error_lsb = {error:.3f}")


if __name__ == "__main__":
    main(*sys.argv[1:])
