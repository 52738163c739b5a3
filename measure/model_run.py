"""Runs the real-number model in Icarus and returns its codes."""

import pathlib
import subprocess

from .code_error import RecordError
from .sndr import read_codes

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["model/sar_adc_model_tb.sv", "model/sar_adc_model.sv", "rtl/sar_ctrl.sv", "rtl/sim/kit_cells.sv"]
SINE_CONVERSIONS = 1024
RAMP_CONVERSIONS = 16384
MODES = ("sine", "dc", "ramp")

PARAMETERS = (
    ["vref_v", "vcm_v", "unit_ff", "parasitic_ff", "cap_sigma", "cap_seed"]
    + [f"ron_ohm_{point}" for point in range(9)]
    + ["leak_v_per_ns", "feedthrough", "ref_cap_pf"]
    + [f"offset_mv_{point}" for point in range(5)]
    + [f"noise_mv_{point}" for point in range(5)]
    + ["delay_ns_1mv", "delay_tau_ns", "noise_seed", "kick_mv_per_unit"]
)


class SimulationError(RuntimeError):
    pass


def write_parameters(parameters, path):
    unknown = sorted(set(parameters) - set(PARAMETERS))
    missing = [name for name in PARAMETERS if name not in parameters]
    if unknown or missing:
        raise ValueError(f"model parameters: unknown {unknown}, missing {missing}")
    lines = [f"{name} {float(parameters[name])!r}" for name in PARAMETERS]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def _run(command, work, timeout):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{command[0]} ran past {timeout} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "error" in output.lower():
        raise SimulationError(f"{command[0]} exited with {result.returncode}:\n{output[-2000:]}")
    return output


def run_model(parameters, mode, work, inputs=None, timeout=600):
    """Codes of the model for a parameter dict, in mode sine, dc (one code an input in volts) or ramp.

    work is a folder for the image, the parameter file and the records; it is made if missing.
    """
    if mode not in MODES:
        raise ValueError(f"mode {mode!r} is not one of {MODES}")
    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    write_parameters(parameters, work / "model_params.txt")
    plusargs = [f"+model_params={work / 'model_params.txt'}", f"+mode={mode}", f"+codes={work / f'codes_{mode}.txt'}"]
    if mode == "dc":
        if not inputs:
            raise ValueError("dc mode needs a list of differential inputs")
        (work / "inputs_dc.txt").write_text("".join(f"{float(value)!r}\n" for value in inputs))
        plusargs.append(f"+inputs={work / 'inputs_dc.txt'}")
        count = len(inputs)
    else:
        count = SINE_CONVERSIONS if mode == "sine" else RAMP_CONVERSIONS
    (work / f"codes_{mode}.txt").unlink(missing_ok=True)

    image = work / "sar_adc_model.vvp"
    _run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES], work, timeout)
    _run(["vvp", "-n", str(image)] + plusargs, work, timeout)
    try:
        return read_codes(work / f"codes_{mode}.txt", count)
    except FileNotFoundError:
        raise SimulationError(f"the model wrote no codes into {work}") from None
    except RecordError as error:
        raise SimulationError(str(error)) from None


def read_parameters(path):
    parameters = {}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            parameters[words[0]] = float(words[1])
    return parameters
