import numpy as np
import pytest

from measure.code_error import RecordError
from measure.wake import wake_time

TIMES = 1.62e-6 + 100e-9 * np.arange(12)


def test_first_settled_code_is_found():
    codes = [930, 938, 942, 944, 945, 945, 946, 945, 945, 945, 946, 945]
    assert wake_time(TIMES, codes) == pytest.approx(TIMES[3])


def test_a_late_excursion_moves_the_time():
    codes = [945, 946, 945, 940, 945, 945, 946, 945, 946, 945, 945, 946]
    assert wake_time(TIMES, codes) == pytest.approx(TIMES[4])


def test_settled_from_the_start():
    assert wake_time(TIMES, [600] * 12) == pytest.approx(TIMES[0])


def test_record_ending_two_codes_after_the_figure():
    assert wake_time(TIMES[:3], [949, 949, 950]) == pytest.approx(TIMES[0])
    assert wake_time(TIMES[:4], [930, 949, 950, 949]) == pytest.approx(TIMES[1])


def test_unsettled_record_is_refused():
    with pytest.raises(RecordError, match="had not settled"):
        wake_time(TIMES, list(range(900, 912)))


def test_drift_of_one_code_a_frame_is_refused():
    with pytest.raises(RecordError, match="had not settled"):
        wake_time(TIMES[:3], [948, 949, 950])


def test_short_record_is_refused():
    with pytest.raises(RecordError, match="too few"):
        wake_time(TIMES[:2], [949, 949])
