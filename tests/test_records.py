import pathlib

import pytest

from measure.code_error import RecordError
from measure.records import codes_at_strobes, codes_of_levels, deck_parameters, sampling_delays

CASES = pathlib.Path(__file__).parent / "cases"
BENCHES = pathlib.Path(__file__).parents[1] / "benches"


def test_codes_are_read_at_each_strobe():
    times, codes = codes_at_strobes(CASES / "record_dc_set.txt", 1.2)
    assert list(codes) == [77, 201, 325, 449, 574, 698, 822, 946]
    assert times[0] == pytest.approx(1.6011e-6, abs=1e-12)


def test_truncated_record_is_refused():
    with pytest.raises(RecordError, match="cut or garbled"):
        codes_at_strobes(CASES / "record_truncated.txt", 1.2)


def test_garbled_record_is_refused():
    with pytest.raises(RecordError, match="not a row of numbers"):
        codes_at_strobes(CASES / "record_garbled.txt", 1.2)


def test_missing_record_is_refused():
    with pytest.raises(FileNotFoundError):
        codes_at_strobes(CASES / "no_such_record.txt", 1.2)


def test_dc_set_levels_are_read_from_the_bench():
    levels = deck_parameters(BENCHES / "dc_inputs.inc", [f"in{index}" for index in range(8)])
    assert levels[0] == -0.72 and levels[-1] == 0.72
    assert sorted(levels) == levels


def test_missing_level_is_named():
    with pytest.raises(RecordError, match="in9"):
        deck_parameters(BENCHES / "dc_inputs.inc", ["in0", "in9"])


def test_levels_are_paired_with_their_codes():
    levels, codes = codes_of_levels(BENCHES / "dc_inputs.inc", 8, CASES / "record_dc_set.txt", 1.2)
    assert levels[0] == -0.72 and list(codes) == [77, 201, 325, 449, 574, 698, 822, 946]


def test_record_short_of_its_levels_is_refused():
    with pytest.raises(RecordError, match="8 conversions"):
        codes_of_levels(BENCHES / "adc_dc_inputs.inc", 42, CASES / "record_dc_set.txt", 1.2)


def write_edges(path, smp_lag):
    # clk falls at 3.125 ns and 9.375 ns; smp falls once, smp_lag after the second
    lines = []
    for step in range(0, 1300):
        time = step * 10e-12
        clock = 1.2 if (time % 6.25e-9) < 3.125e-9 else 0.0
        sample = 1.2 if time < 9.375e-9 + smp_lag else 0.0
        lines.append(f"{time:.6e} {clock:.6e} {time:.6e} {sample:.6e}")
    path.write_text("\n".join(lines) + "\n")


def test_sampling_delay_is_taken_from_the_clock_fall_before(tmp_path):
    write_edges(tmp_path / "edges.txt", 0.17e-9)
    delays = sampling_delays(tmp_path / "edges.txt", 1.2)
    assert list(delays) == pytest.approx([0.17e-9], abs=0.011e-9)


def test_sampling_delay_without_a_fall_of_smp_fails(tmp_path):
    write_edges(tmp_path / "edges.txt", 5e-9)
    with pytest.raises(RecordError, match="no fall of smp"):
        sampling_delays(tmp_path / "edges.txt", 1.2)
