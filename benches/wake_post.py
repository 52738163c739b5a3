"""Wake-up time, vref at release and its peak after, and the codes after ready, from the wake bench's records.

The argument is the time of the power-down release in seconds.
"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure.records import codes_at_strobes, read_wrdata  # noqa: E402
from measure.wake import wake_time  # noqa: E402


def main(release):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    times, codes = codes_at_strobes(folder / "codes.txt", vdd)
    reference = read_wrdata(folder / "vref.txt", 1)

    release = float(release)
    awake = reference[:, -1] > release
    print(f"vref_release_mv = {np.interp(release, reference[:, -1], reference[:, 0]) * 1e3:.3f}")
    print(f"vref_peak_mv = {(reference[awake, 0].max() - vref) * 1e3:.2f}")
    print(f"vref_final_v = {reference[-1, 0]:.4f}")
    for code in codes:
        print(f"code_after_ready = {code}")
    print(f"wake_us = {(wake_time(times, codes) - release) * 1e6:.3f}")


if __name__ == "__main__":
    main(*sys.argv[1:])
