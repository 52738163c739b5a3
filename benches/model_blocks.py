"""Block runs at the sign-off's corner that fit the real-number model.

Each block deck is a project bench whose own models and cells give way to the
sign-off's header and netlist, so the extracted comparator and switch are simulated.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))


KIT_CELLS = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# cells that the sign-off's netlist brings, extracted where drawn
LISTED = ("sar_bootstrap", "sar_cdac", "sar_comparator", "sar_refbuf", "sar_bias")

UNITS = 512
UNIT_SIDE_UM = 1.14
COMMON_MODES = (0.0, 0.1, 0.2, 0.3, 0.4)
RON_LEVELS_MV = (0, 100, 200, 300, 400, 500, 600, 700, 800)
DELAY_INPUTS_MV = (0.3, 1)

# The kit's cap_cmim mismatch is agauss 1 % over the square root of the area in um^2.
CAP_SIGMA = 0.01 / UNIT_SIDE_UM

CAP_SEED = 1
NOISE_SEED = 1


class SimulationError(RuntimeError):
    pass


def flattened(path, dropped, swapped=None):
    """A bench's text with project includes inlined and its own models and listed cells dropped.

    swapped maps an include's file name to the lines that stand in its place.
    """
    swapped = swapped or {}
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" or re.match(r"\.param\s+vdd=", line):
            continue
        if keyword == ".include":
            target = words[1].replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
            if target in swapped:
                lines.extend(swapped[target])
                continue
            included = (path.parent / target).resolve() if not target.startswith("/") else pathlib.Path(target)
            if included.stem in dropped or included == KIT_CELLS:
                continue
            if ROOT in included.parents and included.suffix in (".inc", ".spice"):
                lines.extend(flattened(included, dropped, swapped))
                continue
            line = f".include {included}"
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def deck(folder, name, bench, header, netlist, replace=(), swapped=None):
    body = flattened(BENCHES / bench, LISTED, swapped)
    text = "\n".join([body[0], f".include {header}", f".include {netlist}", f".include {KIT_CELLS}", *body[1:]]) + "\n"
    for old, new in replace:
        if old not in text:
            raise SimulationError(f"{bench} has no '{old}' to change")
        text = text.replace(old, new)
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)

    # ngspice lowers the case of a co-simulation image's path, so each image is linked
    # into the run folder under a lower-case name.
    for index, image in enumerate(re.findall(r'sim_args=\["([^"]+)"\]', text)):
        link = run_folder / f"cosim{index}.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(image)
        text = text.replace(f'sim_args=["{image}"]', f'sim_args=["./{link.name}"]')
    (run_folder / "run.sp").write_text(text)
    return run_folder


def spice_init(folder):
    # the kit's compact models, loaded as the sign-off's own runs load them
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init_folder = folder / "spice"
    init_folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (init_folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return init_folder


def simulate(run_folder):
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(spice_init(run_folder.parent)))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_folder / "run.log").write_text(log)
    failed = r"^\s*error\b|simulation aborted|timestep too small|unable to open|mismatched xspice/co-simulator"
    if result.returncode != 0 or re.search(failed, log, re.I | re.M):
        raise SimulationError(f"ngspice failed in {run_folder}, see run.log")
    return log


def figures(log):
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        found.setdefault(name, []).append(float(value))
    return found


def one(found, name, where):
    if name not in found:
        raise SimulationError(f"{where} printed no {name}")
    return found[name]


def header_at(folder, header, vcm):
    text = pathlib.Path(header).read_text()
    text, count = re.subn(r"^\.param vcm=.*$", f".param vcm={vcm}", text, flags=re.M)
    if count != 1:
        raise SimulationError("the sign-off header sets no vcm")
    path = folder / f"header_vcm_{round(vcm * 1000)}mv.spice"
    path.write_text(text)
    return path


# switch

def switch_parameters(folder, header, netlist):
    # The step capped at 100 ps gives the same Ron and hold error as the bench's own run,
    # and 6 to 8 times faster; only the informational stress figure reads low with it.
    run_folder = deck(folder, "switch", "switch.sp", header, netlist, [("tran 10p 1110n", "tran 10p 1110n 0 100p")])
    found = figures(simulate(run_folder))
    parameters = {f"ron_ohm_{index}": one(found, f"ron_{level}mv_ohm", "switch")[0] for index, level in enumerate(RON_LEVELS_MV)}

    # The held plate's largest move over 80 ns of a 0.72 V input swing, taken as feedthrough.
    hold_error_v = one(found, "hold_error_lsb", "switch")[0] * 0.8 / 512
    parameters["feedthrough"] = hold_error_v / 0.72
    parameters["leak_v_per_ns"] = 0.0
    return parameters


def core_run(folder, name, title, header, netlist, body):
    """A deck of sar_core on its supplies and reference, en high, with the bench's own body."""
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    head = [title, f".include {header}", f".include {netlist}", f".include {KIT_CELLS}",
            f".include {ROOT / 'design/sar_core.spice'}",
            "vsupply vdd 0 {vdd}", "vreference vrefin 0 {vref}", "ven en 0 {vdd}"]
    (run_folder / "run.sp").write_text("\n".join(head) + "\n" + body)
    return run_folder


# top plate

def top_plate_parameters(folder, header, netlist):
    """Unit capacitor from an AC run of one unit, the side's total from the MSB's step on the core."""
    unit_folder = folder / "unit"
    unit_folder.mkdir(parents=True, exist_ok=True)
    (unit_folder / "run.sp").write_text(f"""one DAC unit at the corner
.include {header}
vtop top 0 dc 0.4 ac 1
xunit top 0 cap_cmim w={UNIT_SIDE_UM}u l={UNIT_SIDE_UM}u
.control
ac lin 1 1meg 1meg
let unit_ff = -imag(i(vtop))/(2*pi*1e6)*1e15
echo "unit_ff = $&unit_ff"
.endc
.end
""")
    unit_ff = one(figures(simulate(unit_folder)), "unit_ff", "unit")[0]

    core_folder = core_run(folder, "top_plate", "the core's top plate with the comparator in reset", header, netlist, f"""vinput_p vinp 0 {{vcm}}
vinput_n vinn 0 {{vcm}}
vsample smp 0 pwl(0 {{vdd}} 20n {{vdd}} 20.1n 0)
vmsb swp8 0 pwl(0 0 40n 0 40.1n {{vdd}})
xcore vinp vinn vrefin smp 0 swp8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 en cmp_p cmp_n vdd 0 sar_core
.ic v(xcore.xswitch_p.bottom)=0 v(xcore.xswitch_n.bottom)=0
.options reltol=1e-5
.control
set num_threads=1
tran 10p 70n 0 100p
meas tran before find v(xcore.topp) at=38n
meas tran after find v(xcore.topp) at=68n
meas tran reference find v(xcore.vref) at=68n
let side_ff = 256*{unit_ff}*reference/(before - after)
echo "side_ff = $&side_ff"
.endc
.end
""")
    side_ff = one(figures(simulate(core_folder)), "side_ff", "top_plate")[0]
    return {"unit_ff": unit_ff, "parasitic_ff": side_ff - UNITS * unit_ff}


# kick

# Late in a conversion of +0.72 V the P side has bits 8, 7, 6, 4, 3 and 1 on ground
# and the N side bits 5, 2 and 0, which leaves both plates within a few mV.
KICK_PULLED = {"p": (8, 7, 6, 4, 3, 1), "n": (5, 2, 0)}


def kick_parameters(folder, header, netlist):
    """The comparator's fire kick against the DAC's imbalance, in mV a unit pulled."""
    def bits(side, converted):
        pulled = KICK_PULLED[side if converted > 0 else ("n" if side == "p" else "p")]
        return " ".join("high" if bit in pulled else "0" for bit in range(8, -1, -1))

    imbalance = sum(1 << bit for bit in KICK_PULLED["p"]) - sum(1 << bit for bit in KICK_PULLED["n"])
    cores = []
    for name, converted in (("plus", 0.72), ("minus", -0.72)):
        cores.append(f"vinput_p_{name} vinp_{name} 0 {{vcm+{converted / 2}}}\n"
                     f"vinput_n_{name} vinn_{name} 0 {{vcm-{converted / 2}}}\n"
                     f"x{name} vinp_{name} vinn_{name} vrefin smp fire {bits('p', converted)} {bits('n', converted)} "
                     f"en cmp_p_{name} cmp_n_{name} vdd 0 sar_core\n"
                     f".ic v(x{name}.xswitch_p.bottom)=0 v(x{name}.xswitch_n.bottom)=0\n")
    run_folder = core_run(folder, "kick", "the comparator's fire kick on the core's top plates", header, netlist, f"""vsample smp 0 pwl(0 {{vdd}} 20n {{vdd}} 20.05n 0)
vpull high 0 pwl(0 0 25n 0 25.05n {{vdd}})
vfire fire 0 pwl(0 0 40n 0 40.03n {{vdd}})
{"".join(cores)}.options reltol=1e-5
.control
set num_threads=1
tran 5p 40.3n 0 20p
let plus = v(xplus.topp) - v(xplus.topn)
let minus = v(xminus.topp) - v(xminus.topn)
meas tran plus_before find plus at=39.98n
meas tran minus_before find minus at=39.98n
meas tran plus_after avg plus from=40.02n to=40.15n
meas tran minus_after avg minus from=40.02n to=40.15n
let kick = 1e3*((plus_after - plus_before) - (minus_after - minus_before))/(2*{imbalance})
let residue = 1e3*plus_before
echo "kick_mv_per_unit = $&kick"
echo "kick_residue_mv = $&residue"
.endc
.end
""")
    found = figures(simulate(run_folder))
    return {"kick_mv_per_unit": one(found, "kick_mv_per_unit", "kick")[0]}


# comparator

def comparator_parameters(folder, header, netlist, noise):
    parameters = {}
    run_folder = deck(folder, "offset", "comparator_offset.sp", header, netlist)
    log = simulate(run_folder)
    sweep = re.search(r"common mode \(mV\): ([^\"\n]*)", log)
    offsets = [float(value) for value in sweep[1].strip("\"").split()] if sweep else []
    if len(offsets) != len(COMMON_MODES):
        raise SimulationError("the offset run printed no offset for every common mode")
    for index, offset in enumerate(offsets):
        parameters[f"offset_mv_{index}"] = offset

    # The drawn comparator's own offset reaches 0.9 mV, so the small input of the delay runs
    # is 0.3 mV either side of the offset found at that common mode, whose search grid is 0.16 mV.
    delays = {}
    for vcm, offset in ((0.0, offsets[0]), (0.4, offsets[-1])):
        corner_header = header_at(folder, header, vcm)
        for vdiff in DELAY_INPUTS_MV:
            name = f"delay_{round(vcm * 1000)}mv_{str(vdiff).replace('.', '')}"
            replace = [(".param vdiff=1m", f".param vdiff={vdiff}m"), (".param voffset=0", f".param voffset={offset}m")]
            run_folder = deck(folder, name, "comparator.sp", corner_header, netlist, replace)
            delays[vcm, vdiff] = max(one(figures(simulate(run_folder)), "delay_ns", name))

    # the slower common mode sets both
    small, large = DELAY_INPUTS_MV
    slow = max((0.0, 0.4), key=lambda vcm: delays[vcm, large])
    parameters["delay_ns_1mv"] = delays[slow, large]
    parameters["delay_tau_ns"] = (delays[slow, small] - delays[slow, large]) / math.log(large / small)

    for index, vcm in enumerate(COMMON_MODES):
        if not noise:
            parameters[f"noise_mv_{index}"] = 0.0
            continue
        run_folder = deck(folder, f"noise_{index}", "comparator_noise.sp", header_at(folder, header, vcm), netlist)
        parameters[f"noise_mv_{index}"] = one(figures(simulate(run_folder)), "noise_mv", f"noise at {vcm} V")[0]
    return parameters


# reference

def conversion_charge_units(p_bits, n_bits, side_units):
    """Charge drawn from vref in units of Cu times vref, as each bottom plate leaves vref."""
    charge = 0.0
    for bits in (p_bits, n_bits):
        at_reference = UNITS
        for weight in bits:
            at_reference -= weight
            charge += at_reference * weight / side_units
    return charge


def reference_parameters(folder, header, netlist, unit_ff, parasitic_ff, vref):
    run_folder = deck(folder, "droop", "droop.sp", header, netlist)
    droop_mv = one(figures(simulate(run_folder)), "droop_mv", "droop")[0]

    # droop.sp converts code 512: the MSB on the P side, then bits 7 to 0 on the N side.
    side_units = UNITS + parasitic_ff / unit_ff
    charge_pc = conversion_charge_units([256], [128, 64, 32, 16, 8, 4, 2, 1], side_units) * unit_ff * 1e-3 * vref
    return {"ref_cap_pf": charge_pc / droop_mv * 1e3, "droop_mv": droop_mv}


# whole fit

def fit(folder, header, netlist, vref, vcm, noise=True):
    """The model's parameters from block runs. Without noise the comparator's .noise runs
    are left out and its noise is zero, as for a comparison with noiseless transistor runs."""
    parameters = {"vref_v": vref, "vcm_v": vcm}
    parameters.update(top_plate_parameters(folder, header, netlist))
    parameters.update(switch_parameters(folder, header, netlist))
    parameters.update(comparator_parameters(folder, header, netlist, noise))
    parameters.update(kick_parameters(folder, header, netlist))
    reference = reference_parameters(folder, header, netlist, parameters["unit_ff"], parameters["parasitic_ff"], vref)
    parameters["ref_cap_pf"] = reference["ref_cap_pf"]
    parameters.update({"cap_sigma": CAP_SIGMA if noise else 0.0, "cap_seed": CAP_SEED, "noise_seed": NOISE_SEED})
    return parameters, reference["droop_mv"]


def corner():
    """Run folder, header, netlist and the corner's supply, reference and common mode."""
    return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_VCM"]))


def run_bench(main, name):
    try:
        main()
    except Exception as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
