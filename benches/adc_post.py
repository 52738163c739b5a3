"""Codes of a bench's input levels from its codes.txt, and their error after the two-point fit.

The argument names the include file that holds the levels as in0, in1 and so on.
"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure.code_error import code_error_lsb  # noqa: E402
from measure.records import codes_at_strobes, deck_parameters  # noqa: E402

def main(levels_file, count):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    inputs = deck_parameters(pathlib.Path(__file__).with_name(levels_file), [f"in{index}" for index in range(int(count))])
    _, codes = codes_at_strobes(folder / "codes.txt", vdd)
    if len(codes) < len(inputs):
        raise SystemExit(f"{len(codes)} conversions in the record where the DC set has {len(inputs)}")
    codes = codes[:len(inputs)]

    for level, code in zip(inputs, codes):
        print(f"code_at_{round(level * 1e4):+d} = {code}".replace("+", "p").replace("-", "m"))
    print(f"code_error_lsb = {code_error_lsb(inputs, codes):.3f}")


if __name__ == "__main__":
    main(*sys.argv[1:])
