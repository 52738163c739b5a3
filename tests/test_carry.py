import sys
import pathlib

import numpy as np
import pytest

from measure.carry import carry_width_lsb, first_reaching, memory_lsb
from measure.code_error import RecordError

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "benches"))

import adc_carry  # noqa: E402

LSB = 0.8 / 512


def test_carry_read_four_times_is_a_full_code():
    assert carry_width_lsb([766, 767, 767, 767, 767, 768, 768, 768, 768, 769], 768, 0.25) == 1.0


def test_skipped_carry_reads_zero():
    assert carry_width_lsb([766, 767, 767, 767, 767, 767, 769, 769], 768, 0.25) == 0.0


def test_staircase_above_the_carry_reads_zero():
    assert carry_width_lsb([768, 769, 769, 769, 769, 770], 768, 0.25) == 0.0


def test_first_reaching_takes_the_midpoint():
    assert first_reaching([0.1, 0.2, 0.3, 0.4], [5, 5, 7, 7], 6) == pytest.approx(0.25)
    with pytest.raises(RecordError, match="never cross"):
        first_reaching([0.1, 0.2], [5, 5], 6)


def test_memory_takes_the_larger_shift_in_either_order():
    assert memory_lsb([699, 699, 699, 700], [702, 702, 703, 703], [700, 700, 701, 701]) == pytest.approx((-1.25, 2.0, 2.0))
    assert memory_lsb([697, 697, 698, 698], [700, 700, 701, 701], [700, 700, 701, 701]) == pytest.approx((-3.0, 0.0, 3.0))


def test_memory_group_of_unequal_orders_is_refused():
    with pytest.raises(RecordError, match="memory group"):
        memory_lsb([1, 2], [1, 2, 3], [1, 2])


def quantized(levels, gain=0.97, offset_v=0.4e-3):
    return [int(np.floor(512 + gain * (level + offset_v) / LSB)) for level in levels]


def figures(levels, codes, sizes, carries, capsys):
    adc_carry.judge(levels, codes, sizes, carries)
    return dict((name.strip(), float(value)) for name, value in (line.split("=") for line in capsys.readouterr().out.splitlines() if "=" in line))


def ideal_plan(gain=0.97, offset_v=0.4e-3, carry_steps=adc_carry.CARRIES, memory_starts=adc_carry.MEMORY_STARTS_V):
    carries = {code: (code - 512) * LSB / gain - offset_v for code, _, _ in carry_steps}
    lines = [-0.72, 0.72]
    offsets = [(index - 3.5) * adc_carry.LINE_STEP_V for index in range(adc_carry.LINE_LEVELS)]
    stairs = [[lines[0] + offsets[0]], [lines[0] + offset for offset in offsets]]
    stairs += [adc_carry.staircase(carries[code] + 0.05 * LSB, step * LSB, side) for code, step, side in carry_steps]
    stairs += [[lines[1] + offset for offset in offsets]]
    stairs += [adc_carry.memory_group(start) for start in memory_starts]
    levels = [level for stair in stairs for level in stair]
    return levels, [len(stair) for stair in stairs], carries


def test_ideal_converter_meets_every_carry_row_whatever_its_lead_in_reads(capsys):
    levels, sizes, carries = ideal_plan()
    codes = quantized(levels)
    codes[0] += 1
    found = figures(levels, codes, sizes, carries, capsys)
    assert found["carry_256_width_lsb"] >= 0.75 and found["carry_768_width_lsb"] >= 0.75
    assert found["carry_width_lsb"] >= 0.5
    assert found["carry_error_lsb"] < 0.5
    assert found["memory_lsb"] == 0


def test_skipped_768_and_memory_after_the_high_level_fail(capsys):
    levels, sizes, carries = ideal_plan()
    codes = quantized(levels)
    codes = [code + 1 if code == 768 else code for code in codes]
    start = sum(sizes[:-1])
    for index in range(start + 9, start + 16, 2):
        codes[index] += 2
    found = figures(levels, codes, sizes, carries, capsys)
    assert found["carry_768_width_lsb"] == 0
    assert found["carry_width_lsb"] == 0
    assert found["carry_error_lsb"] >= 0.75
    assert found["memory_at_p309_000mv_after_high_lsb"] == pytest.approx(2)
    assert found["memory_at_p309_000mv_after_low_lsb"] == 0
    assert found["memory_lsb"] == pytest.approx(2)


def test_fine_staircases_print_each_inner_code_and_both_memory_groups(capsys):
    levels, sizes, carries = ideal_plan(carry_steps=adc_carry.FINE_CARRIES, memory_starts=adc_carry.MIRRORED_MEMORY_STARTS_V)
    codes = quantized(levels)
    start = sum(sizes[:-1])
    for index in range(start + 1, start + 8, 2):
        codes[index] -= 1
    adc_carry.judge(levels, codes, sizes, carries, adc_carry.FINE_CARRIES)
    lines = capsys.readouterr().out.splitlines()
    widths = [float(line.split("=")[1]) for line in lines if line.startswith("width_")]
    assert len(widths) >= 6 and all(0.875 <= width <= 1.125 for width in widths)
    memory = [float(line.split("=")[1]) for line in lines if line.startswith("memory_lsb")]
    assert memory == pytest.approx([0, 1])
    assert any(line.startswith("memory_at_m310_200mv_after_low_lsb = -1.000") for line in lines)
