#!/usr/bin/env python3
"""The real-number model fitted to block runs at the corner, and its spectrum."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure.model_run import run_model, write_parameters  # noqa: E402
from measure.sndr import sndr_db  # noqa: E402
from model_blocks import corner, fit, run_bench  # noqa: E402

SINE_BIN = 503


def main():
    folder, header, netlist, _, vref, vcm = corner()
    parameters, droop_mv = fit(folder, header, netlist, vref, vcm)
    write_parameters(parameters, folder / "model_params.txt")
    sine_codes = run_model(parameters, "sine", folder / "model_sine")

    for name, value in parameters.items():
        print(f"parameter {name}: {value:.6g}")
    print(f"droop_at_code_512_mv = {droop_mv:.4f}")
    print(f"sndr_db = {sndr_db(sine_codes, SINE_BIN):.2f}")


if __name__ == "__main__":
    run_bench(main, "model")
