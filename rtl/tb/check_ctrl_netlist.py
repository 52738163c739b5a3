#!/usr/bin/env python3
"""Checks that a netlist's sar_ctrl is the one the Icarus bench ran: same ports, same bit latches."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECISIONS = 10


def rtl_ports(path):
    text = pathlib.Path(path).read_text()
    header = re.search(r"module\s+sar_ctrl\s*\((.*?)\);", text, re.S).group(1)
    ports = []
    for declaration in header.split(","):
        match = re.search(r"(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*$", declaration.strip())
        high, low, name = match.groups()
        if high is None:
            ports.append(name)
        else:
            ports += [f"{name}<{bit}>" for bit in range(int(high), int(low) - 1, -1)]
    return ports + ["vdd", "vss"]


def netlist_subcircuit(path):
    lines = pathlib.Path(path).read_text().splitlines()
    ports, instances, inside = None, {}, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == "sar_ctrl":
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0].startswith("X"):
            instances[words[0][1:]] = words[1:]
    return ports, instances


def main():
    netlist = sys.argv[1]
    ports, instances = netlist_subcircuit(netlist)
    problems = []
    if ports is None:
        problems.append(f"{netlist} holds no sar_ctrl subcircuit")
    else:
        expected = rtl_ports(ROOT / "rtl" / "sar_ctrl.sv")
        if ports != expected:
            problems.append(f"sar_ctrl ports {' '.join(ports)} differ from the RTL's {' '.join(expected)}")
        for decision in range(DECISIONS):
            for side, other in (("p", "n"), ("n", "p")):
                name = f"bit_latch<{decision}>.latch_{side}"
                wanted = [f"decided_{side}<{decision}>", "clear", f"decided_{other}<{decision}>", f"bit_latch<{decision}>.hold_{side}", "vdd", "vss", "sg13g2_nor3_1"]
                if instances.get(name) != wanted:
                    problems.append(f"{name} is {instances.get(name)}, not the cross-coupled kit latch the bench ran")
    for problem in problems:
        print(problem)
    if problems:
        sys.exit(1)
    print(f"{netlist} holds the sar_ctrl of the RTL with its {DECISIONS} bit latches")


if __name__ == "__main__":
    main()
