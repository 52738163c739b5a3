"""Code transitions of the full_scale bench against the line through those near the DC set's ends.

The arguments name the include file that holds the levels as in0, in1 and so on, and
the number of levels a staircase. The outer two staircases are judged, the middle two
give the line.
"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure.code_error import nearest_transition, transition_error_lsb  # noqa: E402
from measure.records import codes_of_levels  # noqa: E402


def main(levels_file, steps):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    steps = int(steps)
    count = 4 * steps
    levels, codes = codes_of_levels(pathlib.Path(__file__).with_name(levels_file), count, folder / "codes.txt", vdd)
    staircases = [(levels[start:start + steps], codes[start:start + steps]) for start in range(0, count, steps)]

    for staircase in staircases:
        code, level = nearest_transition(*staircase)
        print(f"transition_{code}_mv = {level * 1e3:.3f}")
    error = transition_error_lsb(staircases[1:3], [staircases[0], staircases[3]])
    print(f"transition_error_lsb = {error:.3f}")


if __name__ == "__main__":
    main(*sys.argv[1:])
