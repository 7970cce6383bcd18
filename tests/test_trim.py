# =============================================================================
# test_trim.py      known answers for the trim search
# =============================================================================
import pytest

from bpdsm import trim
from bpdsm.measure import MeasureError


def test_ctrim_nearest_peak():
    # capacitance rises with code, so the peak falls by about 0.83% a step
    peaks = {code: 272.0 - 2.07 * code for code in range(16)}
    assert trim.pick_ctrim(peaks) == 11
    # the same table listed in the other order
    assert trim.pick_ctrim(dict(reversed(list(peaks.items())))) == 11


def test_ctrim_error_is_absolute():
    peaks = {code: 300.0 for code in range(16)}
    peaks[3] = 249.0
    peaks[4] = 251.5
    assert trim.pick_ctrim(peaks) == 3
    peaks[3], peaks[4] = 251.5, 249.0
    assert trim.pick_ctrim(peaks) == 4


def test_gtrim_nearest_q_and_never_unstable():
    q = {0: 60, 1: 80, 2: 110, 3: 160, 4: 240, 5: 420, 6: -900, 7: -300}
    assert trim.pick_gtrim(q) == 4
    q[4] = -255.0
    assert trim.pick_gtrim(q) == 3
    assert trim.pick_gtrim(dict(reversed(list(q.items())))) == 3


def test_gtrim_all_unstable_reports_the_least_unstable():
    q = {code: -100.0 - 10 * code for code in range(8)}
    assert trim.pick_gtrim(q) == 7
    q[2] = -900.0
    assert trim.pick_gtrim(q) == 2
    assert trim.pick_gtrim(dict(reversed(list(q.items())))) == 2


def test_missing_or_garbled_codes_fail():
    with pytest.raises(MeasureError):
        trim.pick_ctrim({code: 250.0 for code in range(15)})
    with pytest.raises(MeasureError):
        trim.pick_gtrim({**{code: 100.0 for code in range(7)}, 7: float("nan")})


def test_bits_least_significant_first():
    assert trim.bits(11, 4) == [1, 1, 0, 1]
    assert trim.bits(4, 3) == [0, 0, 1]
    with pytest.raises(MeasureError):
        trim.bits(8, 3)
