"""Codes of a bench's input levels from its codes.txt, and their error after the two-point fit.

The arguments name the include file that holds the levels as in0, in1 and so on, and
the number of levels.
"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure.code_error import code_error_lsb  # noqa: E402
from measure.records import codes_of_levels  # noqa: E402


def main(levels_file, count):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    inputs, codes = codes_of_levels(pathlib.Path(__file__).with_name(levels_file), int(count), folder / "codes.txt", vdd)

    for level, code in zip(inputs, codes):
        print(f"code_at_{round(level * 1e4):+d} = {code}".replace("+", "p").replace("-", "m"))
    print(f"code_error_lsb = {code_error_lsb(inputs, codes):.3f}")


if __name__ == "__main__":
    main(*sys.argv[1:])
