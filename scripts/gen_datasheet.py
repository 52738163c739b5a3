#!/usr/bin/env python3
"""Writes doc/datasheet.md from doc/datasheet_template.md and the figures of one sign-off run.

Usage: gen_datasheet.py SIGNOFF_FOLDER RUN_NAME [SCHEMATIC_SPEC_FOLDER]

SIGNOFF_FOLDER holds one folder a configuration, each with spec/values.csv and
spec/table.md as `signoff run` leaves them. The optional schematic folder is the spec
folder of a `signoff sim --schematic` run, whose figures fill the schematic column.
"""

import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "doc/datasheet_template.md"
OUTPUT = ROOT / "doc/datasheet.md"
CONFIGURATIONS = ("rutwake_sar", "sar_comparator", "sar_bootstrap")
CORNERS = ("tt", "ss_cold", "ff_hot")

# what each bench or figure runs, where it is not transistors
SOURCES = {"model": "real-number model", "ctrl_bench": "RTL in Icarus", "ctrl_flow": "OpenROAD flow",
           "adc_dc.mad_lsb": "real-number model against transistors"}

MARKER = "<!-- rows -->"


def configuration_rows(path):
    """Rows of a configuration, those of the file it includes first."""
    data = tomllib.loads(path.read_text())
    rows = configuration_rows(ROOT / data["include"]) if "include" in data else []
    return rows + data.get("spec", [])


def read_values(spec_folder):
    path = spec_folder / "values.csv"
    if not path.exists():
        raise SystemExit(f"error: {path} is missing")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def read_status(spec_folder):
    """Status of each row by its about text, from the table that signoff writes."""
    path = spec_folder / "table.md"
    if not path.exists():
        raise SystemExit(f"error: {path} is missing")
    status = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"error: unparsed line in {path}: {line}")
        status[cells[0]] = cells[7]
    return status


def corner_of(entry):
    """The corner of a values.csv entry, whose where may add a condition or a statistic."""
    return entry["where"].split(",")[0].split()[0]


def worst(row, values):
    if not values:
        return None
    return min(values) if "min" in row and "max" not in row else max(values)


def formatted(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 100:
        return f"{int(value)}"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 10:
        return f"{value:.2f}"
    return f"{value:.3f}"


def verdict(status):
    """signoff's status without the netlist it names, which is the configuration's, not the bench's."""
    return status.replace(" on the schematic", "")


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}{unit}")
    text = ", ".join(parts)
    if "statistic" in row:
        text += f" {row['statistic']}"
    return text


def table(signoff_folder, schematic_folder):
    lines = [
        "| Row | Limit | tt | ss_cold | ff_hot | Schematic, worst | Bench | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    schematic = read_values(schematic_folder) if schematic_folder else []
    for configuration in CONFIGURATIONS:
        spec_folder = signoff_folder / configuration / "spec"
        values = read_values(spec_folder)
        status = read_status(spec_folder)
        for row in configuration_rows(ROOT / f"signoff/{configuration}.toml"):
            name = row["name"]
            found = [entry for entry in values if entry["row"] == name]
            corners = []
            for corner in CORNERS:
                at_corner = [float(entry["value"]) for entry in found if corner_of(entry) == corner]
                corners.append(formatted(worst(row, at_corner)))
            schematic_values = [float(entry["value"]) for entry in schematic if entry["row"] == name]
            bench = row["figure"].split(".")[0]
            source = SOURCES.get(row["figure"], SOURCES.get(bench, "transistors")) if found else "not run"
            label = f"{name} (stretch)" if row.get("stretch") else name
            if configuration != "rutwake_sar":
                label += f", {configuration}"
            lines.append(f"| {label} | {limit_text(row)} | {' | '.join(corners)} | "
                         f"{formatted(worst(row, schematic_values))} | {bench}, {source} | {verdict(status.get(row.get('about', ''), 'not in table'))} |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) not in (2, 3):
        raise SystemExit(__doc__)
    signoff_folder = pathlib.Path(arguments[0])
    run_name = arguments[1]
    schematic_folder = pathlib.Path(arguments[2]) if len(arguments) == 3 else None
    template = TEMPLATE.read_text()
    if MARKER not in template:
        raise SystemExit(f"error: {TEMPLATE} has no {MARKER}")
    generated = (f"The table is written by scripts/gen_datasheet.py from spec/values.csv and spec/table.md "
                 f"of {run_name}. Edit doc/datasheet_template.md, not this file.\n\n")
    OUTPUT.write_text(template.replace(MARKER, generated + table(signoff_folder, schematic_folder)))


if __name__ == "__main__":
    main(sys.argv[1:])
