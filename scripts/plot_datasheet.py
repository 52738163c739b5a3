#!/usr/bin/env python3
"""Draws the datasheet's curves from the run folders of one sign-off run.

Usage: plot_datasheet.py SPEC_FOLDER RUN_NAME

SPEC_FOLDER is build/signoff/rutwake_sar/spec of a `signoff run`, or the spec folder
of a `signoff sim` run of the benches model, comparator and wake.
"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.model_run import read_parameters  # noqa: E402
from measure.sndr import codes_to_volts, read_codes  # noqa: E402

DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
SINE_BIN = 503
RON_LEVELS_V = np.arange(9) * 0.1


def figure(title, run_name):
    fig, axis = plt.subplots(figsize=(5.2, 3.2), dpi=100)
    axis.set_title(title, fontsize=9)
    fig.text(0.01, 0.01, run_name, fontsize=6, color="0.4")
    axis.tick_params(labelsize=8)
    axis.grid(True, color="0.9")
    return fig, axis


def save(fig, name):
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(DOC / name)
    plt.close(fig)


def spectrum(spec, run_name):
    codes = read_codes(spec / "model/tt/model_sine/codes_sine.txt", 1024)
    volts = codes_to_volts(codes)
    power = np.abs(np.fft.rfft(volts)) ** 2
    power_db = 10 * np.log10(power / power[SINE_BIN] + 1e-30)
    fig, axis = figure("Model spectrum at tt, -1 dBFS at bin 503, 1024 points", run_name)
    axis.plot(np.arange(power_db.size)[1:], power_db[1:], linewidth=0.7)
    axis.set_xlabel("bin", fontsize=8)
    axis.set_ylabel("dB below the signal", fontsize=8)
    axis.set_ylim(-120, 5)
    save(fig, "model_spectrum.png")


def comparator_delay(spec, run_name):
    with (spec / "values.csv").open() as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] in ("cmp_delay", "capture_ns")]
    fig, axis = figure("Comparator at 1 mV against common mode, extracted", run_name)
    for name, style in (("cmp_delay", "-"), ("capture_ns", "--")):
        for corner in CORNERS:
            points = []
            for row in rows:
                words = row["where"].split()
                if row["row"] != name or words[0] != corner:
                    continue
                common = [float(word.split("=")[1]) for word in words[1:] if word.startswith("vcm=")]
                if common:
                    points.append((common[0], float(row["value"])))
            if points:
                points.sort()
                axis.plot(*zip(*points), style, marker=".", label=f"{name} {corner}")
    axis.set_xlabel("common mode (V)", fontsize=8)
    axis.set_ylabel("ns", fontsize=8)
    axis.legend(fontsize=6, ncol=2)
    save(fig, "comparator_delay.png")


def on_resistance(spec, run_name):
    fig, axis = figure("Switch on-resistance against input, extracted", run_name)
    for corner in CORNERS:
        parameters = read_parameters(spec / f"model/{corner}/model_params.txt")
        axis.plot(RON_LEVELS_V, [parameters[f"ron_ohm_{index}"] for index in range(9)], marker=".", label=corner)
    axis.set_xlabel("input (V)", fontsize=8)
    axis.set_ylabel("ohm", fontsize=8)
    axis.legend(fontsize=7)
    save(fig, "switch_ron.png")


def wake_up(spec, run_name):
    fig, axis = figure("Wake-up from a bank at vdd, pd released at 2 us", run_name)
    for corner in CORNERS:
        record = np.loadtxt(spec / f"wake/{corner}/vref.txt")
        axis.plot((record[:, 0] - 2e-6) * 1e6, record[:, 1], linewidth=0.8, label=corner)
    axis.set_xlim(-0.2, 1.9)
    axis.set_xlabel("time after pd falls (us)", fontsize=8)
    axis.set_ylabel("vref (V)", fontsize=8)
    axis.legend(fontsize=7)
    save(fig, "wake_vref.png")


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit(__doc__)
    spec = pathlib.Path(arguments[0])
    run_name = arguments[1]
    spectrum(spec, run_name)
    comparator_delay(spec, run_name)
    on_resistance(spec, run_name)
    wake_up(spec, run_name)


if __name__ == "__main__":
    main(sys.argv[1:])
