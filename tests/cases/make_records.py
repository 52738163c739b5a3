#!/usr/bin/env python3
"""Writes the wrdata-style records in this folder: dvalid then dout9 to dout0, each as time and value."""

import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from measure.records import deck_parameters  # noqa: E402

VDD = 1.2
CODES = [77, 201, 325, 449, 574, 698, 822, 946]
FRAME = 100e-9
LSB = 0.8 / 512

# The adc_dc records quantize the bench's own levels with the schematic's gain of 0.95.
ADC_DC_LEVELS = HERE.parents[1] / "benches" / "adc_dc_inputs.inc"
ADC_DC_COUNT = 42
GAIN = 0.95
CLIPPED_LEVEL = 8


def rows(codes):
    for index, code in enumerate(codes):
        start = 1.6e-6 + index * FRAME
        for time, strobe in ((start, 0.0), (start + 0.1e-9, VDD), (start + 6e-9, VDD), (start + 6.1e-9, 0.0)):
            bits = [VDD * ((code >> bit) & 1) for bit in range(9, -1, -1)]
            yield " ".join(f"{time:.6e} {value:.6e}" for value in [strobe, *bits])


def write(name, lines):
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    lines = list(rows(CODES))
    write("record_dc_set.txt", lines)
    write("record_truncated.txt", lines[:-1] + [lines[-1][: len(lines[-1]) // 2]])
    write("record_garbled.txt", lines[:5] + [lines[5].replace("e-06", "e-O6", 1)] + lines[6:])

    levels = np.array(deck_parameters(ADC_DC_LEVELS, [f"in{index}" for index in range(ADC_DC_COUNT)]))
    codes = np.floor(512 + GAIN * levels / LSB).astype(int)
    write("record_adc_dc.txt", rows(codes))
    codes[CLIPPED_LEVEL] -= 10
    write("record_adc_dc_clipped.txt", rows(codes))


if __name__ == "__main__":
    main()
