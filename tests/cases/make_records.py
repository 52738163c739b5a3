#!/usr/bin/env python3
"""Writes the wrdata-style records in this folder: dvalid then dout9 to dout0, each as time and value."""

import pathlib

VDD = 1.2
CODES = [77, 201, 325, 449, 574, 698, 822, 946]
FRAME = 100e-9


def rows():
    for index, code in enumerate(CODES):
        start = 1.6e-6 + index * FRAME
        for time, strobe in ((start, 0.0), (start + 0.1e-9, VDD), (start + 6e-9, VDD), (start + 6.1e-9, 0.0)):
            bits = [VDD * ((code >> bit) & 1) for bit in range(9, -1, -1)]
            yield " ".join(f"{time:.6e} {value:.6e}" for value in [strobe, *bits])


def main():
    here = pathlib.Path(__file__).parent
    lines = list(rows())
    (here / "record_dc_set.txt").write_text("\n".join(lines) + "\n")
    cut = "\n".join(lines[:-1]) + "\n" + lines[-1][: len(lines[-1]) // 2] + "\n"
    (here / "record_truncated.txt").write_text(cut)
    garbled = lines[:5] + [lines[5].replace("e-06", "e-O6", 1)] + lines[6:]
    (here / "record_garbled.txt").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()
