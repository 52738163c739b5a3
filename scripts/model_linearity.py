#!/usr/bin/env python3
"""Plots the real-number model's DNL and INL from its ramp, one curve a corner.

Each corner's parameters are the model_params.txt that the model bench wrote into its
run folder. Without a model run, the hand-written typical parameters stand in, and the
picture says so.
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.linearity import missing_codes, ramp_linearity  # noqa: E402
from measure.model_run import read_parameters, run_model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
TYPICAL = ROOT / "tests" / "cases" / "model_params_typical.txt"


def parameter_files(runs):
    found = [(corner, runs / corner / "model_params.txt") for corner in CORNERS]
    found = [(corner, path) for corner, path in found if path.is_file()]
    if found:
        return found, f"parameters of the model bench run in\n{runs}"
    return [("typical", TYPICAL)], f"hand-written typical parameters\n{TYPICAL.relative_to(ROOT)}, made before any model bench run"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=pathlib.Path, help="the model bench's folder of corner runs")
    parser.add_argument("picture", type=pathlib.Path)
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "linearity")
    arguments = parser.parse_args()

    files, source = parameter_files(arguments.runs)
    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for corner, path in files:
        codes = run_model(read_parameters(path), "ramp", arguments.work / corner)
        dnl, inl = ramp_linearity(codes)
        inner = np.arange(1, dnl.size + 1)
        print(f"{corner}: DNL {dnl.min():+.3f} to {dnl.max():+.3f} LSB, INL {inl.min():+.3f} to {inl.max():+.3f} LSB, "
              f"missing codes {missing_codes(dnl) or 'none'}, from {path}")
        dnl_axes.plot(inner, dnl, linewidth=0.6, label=corner)
        inl_axes.plot(inner, inl, linewidth=0.8, label=corner)

    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    dnl_axes.legend(loc="upper right", fontsize=8)
    figure.suptitle(f"Real-number model, ramp of 16 samples a code, {source}", fontsize=8)
    figure.tight_layout()
    arguments.picture.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.picture, dpi=80)


if __name__ == "__main__":
    main()
