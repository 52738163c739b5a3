#!/usr/bin/env python3
"""The DC set and the full-scale staircases on transistors, and the model on the same DC set."""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import adc_dc_post  # noqa: E402
from measure.model_run import run_model  # noqa: E402
from measure.records import sampling_delays  # noqa: E402
from model_blocks import corner, deck, fit, run_bench, simulate  # noqa: E402


def main():
    folder, header, netlist, vdd, vref, vcm = corner()

    # The transistor run has neither mismatch nor noise, so the model runs without them too.
    parameters, _ = fit(folder, header, netlist, vref, vcm, noise=False)

    run_folder = deck(folder, "converter", "adc_dc.sp", header, netlist)
    simulate(run_folder)
    levels, transistor_codes = adc_dc_post.report(run_folder, vdd)
    print(f"smp_delay_ns = {max(sampling_delays(run_folder / 'edges.txt', vdd)) * 1e9:.3f}")

    model_codes = run_model(parameters, "dc", folder / "model_dc", inputs=levels)
    for level, code in zip(levels, model_codes):
        print(f"model_code_at_{adc_dc_post.level_label(level)}mv = {code}")
    mad = sum(abs(transistor - model) for transistor, model in zip(transistor_codes, model_codes)) / len(levels)
    print(f"mad_lsb = {mad:.3f}")


if __name__ == "__main__":
    run_bench(main, "adc_dc")
