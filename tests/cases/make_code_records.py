#!/usr/bin/env python3
"""Writes the code records in this folder: an ideal 10-bit sine at bin 503, whole and cut short."""

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
POINTS = 1024
BIN = 503


def ideal_sine_codes():
    phase = 2 * np.pi * BIN * np.arange(POINTS) / POINTS
    return np.clip(np.floor(512 + 511.9 * np.sin(phase + 0.3)), 0, 1023).astype(int)


def main():
    lines = [f"{code}" for code in ideal_sine_codes()]
    (HERE / "codes_sine_ideal.txt").write_text("\n".join(lines) + "\n")
    cut = "\n".join(lines[:700]) + "\n" + lines[700][:1]
    (HERE / "codes_sine_truncated.txt").write_text(cut)


if __name__ == "__main__":
    main()
