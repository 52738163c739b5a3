"""signoff's own LVS knows no isolbox, so the kit's KLayout deck stands in for it.

The kit's deck leaves the isolbox's nBuLay terminal on a net of its own, since it never
joins nBuLay to the contacted NWell ring (IHP-Open-PDK issue 875). The
schematic handed to the deck therefore puts that terminal on a net of its own
too, and the ring's net is checked apart, on Magic's extraction, which joins
the ring to its contacts.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

import klayout.db as db

SCHEMATIC = pathlib.Path("design/sar_bootstrap.spice")
LAYOUT = pathlib.Path("build/layout/sar_bootstrap.gds")
MAGIC_NETLIST = pathlib.Path("build/layout/sar_bootstrap.extracted.spice")
WORK = pathlib.Path("build/lvs")
DECK = pathlib.Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"))

ELEMENTS = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "cap_cmim": "C", "isolbox": "D"}
TUB = "isolbox_tub"


def isolbox_line(path):
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        if len(fields) > 4 and fields[4] == "isolbox":
            return fields
    raise SystemExit(f"{path}: no isolbox")


def write_cdl(target):
    lines = ["* sar_bootstrap"]
    for line in SCHEMATIC.read_text().splitlines():
        line = line.split(" $ ")[0].rstrip()
        fields = line.split()
        if line.startswith("X"):
            model = next(field for field in fields[1:] if field in ELEMENTS)
            if model == "isolbox":
                fields[2] = TUB
            line = " ".join([ELEMENTS[model] + fields[0][1:]] + fields[1:])
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")


def mismatches(lvsdb):
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    found = []
    xref = lvs.xref()
    for circuits in xref.each_circuit_pair():
        if circuits.status() == db.NetlistCrossReference.Match:
            continue
        layout, schematic = circuits.first(), circuits.second()
        found.append(f"circuit {layout.name if layout else '-'} / {schematic.name if schematic else '-'}")
        for kind, pairs, name in (
            ("net", xref.each_net_pair(circuits), lambda net: net.expanded_name()),
            ("device", xref.each_device_pair(circuits), lambda device: device.expanded_name()),
            ("pin", xref.each_pin_pair(circuits), lambda pin: pin.expanded_name()),
        ):
            for pair in pairs:
                if pair.status() != db.NetlistCrossReference.Match:
                    first = name(pair.first()) if pair.first() else "-"
                    second = name(pair.second()) if pair.second() else "-"
                    found.append(f"{kind} {first} / {second}")
    return found


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    cdl = WORK / "sar_bootstrap.cdl"
    write_cdl(cdl)

    run = subprocess.run(
        [sys.executable, str(DECK), f"--layout={LAYOUT}", f"--netlist={cdl}",
         "--topcell=sar_bootstrap", f"--run_dir={WORK / 'run'}"],
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    (WORK / "run.log").write_text(run.stdout)
    lvsdb = WORK / "run" / "sar_bootstrap.lvsdb"
    if run.returncode != 0 or not lvsdb.is_file():
        print(f"sar_bootstrap kit LVS: the deck did not run (exit {run.returncode}), see {WORK / 'run.log'}")
        return 1

    problems = mismatches(lvsdb)
    if not re.search(r"Congratulations! Netlists match", run.stdout) and not problems:
        problems.append("the deck reports no match")

    drawn = isolbox_line(MAGIC_NETLIST)
    wanted = isolbox_line(SCHEMATIC)
    if drawn[1:] != wanted[1:]:
        problems.append(f"isolbox in Magic's extraction is '{' '.join(drawn[1:])}', schematic '{' '.join(wanted[1:])}'")

    if problems:
        print("sar_bootstrap kit LVS: MISMATCH")
        for problem in problems:
            print(f"  {problem}")
        return 1
    print(f"sar_bootstrap kit LVS: match, with the isolbox ring on {wanted[2]} as Magic extracts it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
