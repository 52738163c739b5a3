import klayout.db as db
import pytest

from measure import layout_rules
from measure.layout_rules import LayoutError, measure

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOP_METAL2 = (134, 0)


def write_gds(folder, shapes, name="cell"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, (left, bottom, right, top_edge) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def tie_and_n_active(folder, gap):
    tie = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]
    return write_gds(folder, tie + [(ACTIV, (1 + gap, 0, 2 + gap, 1))])


def line_beside_wide_line(folder, layer, width, run, space):
    wide = (layer, (0, 0, width, run))
    neighbour = (layer, (width + space, 0, width + space + 0.3, run))
    return write_gds(folder, [wide, neighbour])


def test_n_active_21_um_from_a_tie_fails(tmp_path):
    _, figures = measure(tie_and_n_active(tmp_path, 21))
    assert figures["lu_b_uncovered_um2"] == pytest.approx(1.0, rel=0.05)


def test_n_active_19_um_from_a_tie_passes(tmp_path):
    _, figures = measure(tie_and_n_active(tmp_path, 19))
    assert figures["lu_b_uncovered_um2"] == 0


def test_only_the_far_part_of_a_long_n_active_is_uncovered(tmp_path):
    tie = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]
    path = write_gds(tmp_path, tie + [(ACTIV, (11, 0, 36, 1))])
    _, figures = measure(path)
    assert figures["lu_b_uncovered_um2"] == pytest.approx(15.0, rel=0.02)


def test_n_active_inside_an_n_well_needs_no_tie(tmp_path):
    path = write_gds(tmp_path, [(ACTIV, (30, 0, 31, 1)), (NWELL, (29, -1, 32, 2))])
    _, figures = measure(path)
    assert figures["lu_b_uncovered_um2"] == 0


def test_a_tie_inside_an_n_well_is_no_substrate_tie(tmp_path):
    tie = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2)), (NWELL, (-1, -1, 2, 2))]
    path = write_gds(tmp_path, tie + [(ACTIV, (5, 0, 6, 1))])
    _, figures = measure(path)
    assert figures["lu_b_uncovered_um2"] == pytest.approx(1.0, rel=0.05)


@pytest.mark.parametrize(
    "layer, width, run, space, rule, violations",
    [
        (METAL1, 0.4, 2, 0.21, "M1.e", 1),
        (METAL1, 0.4, 2, 0.22, "M1.e", 0),
        (METAL1, 0.3, 2, 0.21, "M1.e", 0),
        (METAL1, 0.4, 1, 0.21, "M1.e", 0),
        (METAL1, 12, 12, 0.59, "M1.f", 1),
        (METAL1, 12, 12, 0.6, "M1.f", 0),
        (METAL2, 0.5, 2, 0.23, "M2.e", 1),
        (METAL2, 0.5, 2, 0.24, "M2.e", 0),
        (METAL2, 12, 12, 0.59, "M2.f", 1),
        (METAL2, 12, 12, 0.6, "M2.f", 0),
        (TOP_METAL2, 6, 60, 4.9, "TM2.bR", 1),
        (TOP_METAL2, 6, 60, 5.0, "TM2.bR", 0),
        (TOP_METAL2, 6, 40, 4.9, "TM2.bR", 0),
    ],
)
def test_space_beside_a_wide_line(tmp_path, layer, width, run, space, rule, violations):
    _, figures = measure(line_beside_wide_line(tmp_path, layer, width, run, space))
    assert figures[f"{rule}_violations"] == violations


def test_narrow_space_in_the_other_order_is_found_too(tmp_path):
    narrow = (METAL1, (0, 0, 0.3, 2))
    wide = (METAL1, (0.51, 0, 0.91, 2))
    _, figures = measure(write_gds(tmp_path, [narrow, wide]))
    assert figures["M1.e_violations"] == 1


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such GDS"):
        measure(tmp_path / "absent.gds")


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(LayoutError, match="unreadable"):
        measure(path)


def test_command_exits_non_zero_on_a_violation_and_a_missing_file(tmp_path, capsys):
    clean = tie_and_n_active(tmp_path, 19)
    assert layout_rules.main([str(clean)]) == 0
    assert "cell.lu_b_uncovered_um2 = 0" in capsys.readouterr().out
    assert layout_rules.main([str(clean), str(tmp_path / "absent.gds")]) == 1
    assert layout_rules.main([str(tie_and_n_active(tmp_path, 21))]) == 1
    assert layout_rules.main([]) == 2
