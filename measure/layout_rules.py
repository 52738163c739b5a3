"""Latch-up tie distance and wide-metal spacing of a drawn cell, measured on its GDS."""

import math
import pathlib
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH_UM = 20.0


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: tuple
    width_um: float
    run_um: float
    space_um: float


SPACING_RULES = [
    SpacingRule("M1.e", (8, 0), 0.3, 1.0, 0.22),
    SpacingRule("M1.f", (8, 0), 10.0, 10.0, 0.6),
] + [
    rule
    for name, layer in [("M2", (10, 0)), ("M3", (30, 0)), ("M4", (50, 0)), ("M5", (67, 0))]
    for rule in (
        SpacingRule(f"{name}.e", layer, 0.39, 1.0, 0.24),
        SpacingRule(f"{name}.f", layer, 10.0, 10.0, 0.6),
    )
] + [
    SpacingRule("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disk(radius_um, dbu, sides=64):
    # Inscribed polygon, so the reach it gives never exceeds the true distance.
    radius = radius_um / dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def uncovered_n_active(layout, top):
    """N+ active outside any well that lies farther than 20 um from every substrate tie."""
    active = region(layout, top, ACTIV)
    p_select = region(layout, top, PSD)
    p_well = db.Region(top.bbox()) - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL)

    n_active = (active - p_select - region(layout, top, NSD_BLOCK)) & p_well
    ties = active & p_select & p_well
    shape = disk(TIE_REACH_UM, layout.dbu)
    reach = db.Region([polygon.minkowski_sum(shape, False) for polygon in ties.each()]).merged()
    return n_active - reach


def spacing_violations(layout, top, rule):
    metal = region(layout, top, rule.layer)
    half = round(rule.width_um / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return db.EdgePairs()
    space = round(rule.space_um / layout.dbu)
    run = round(rule.run_um / layout.dbu) + 1
    return metal.separation_check(wide, space, False, db.Region.Projection, None, run, None)


def measure(path):
    layout, top = load(path)
    uncovered = uncovered_n_active(layout, top)
    figures = {"lu_b_uncovered_um2": uncovered.area() * layout.dbu ** 2}
    wide_total = 0
    for rule in SPACING_RULES:
        count = spacing_violations(layout, top, rule).count()
        figures[f"{rule.name}_violations"] = count
        wide_total += count
    figures["wide_metal_violations"] = wide_total
    return top.name, figures


def main(paths):
    if not paths:
        print("usage: python3 -m measure.layout_rules CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            name, figures = measure(path)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        for key, value in figures.items():
            print(f"{name}.{key} = {value:g}")
        if figures["lu_b_uncovered_um2"] > 0 or figures["wide_metal_violations"] > 0:
            print(f"{name}: LU.b or wide-metal spacing violated", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
