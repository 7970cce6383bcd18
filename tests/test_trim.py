# =============================================================================
# test_trim.py      known answers for the trim search
# =============================================================================
import numpy as np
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


def test_gtrim_target_lies_inside_the_window():
    low, high = trim.Q_WINDOW
    assert low < trim.TARGET_Q < high


def test_gtrim_nearest_in_conductance_and_never_unstable():
    # 1/Q: 110 -> 0.00909, 160 -> 0.00625, target 1/133.3 = 0.0075; 160 is nearer
    q = {0: 60, 1: 80, 2: 110, 3: 160, 4: 240, 5: 420, 6: -900, 7: -300}
    assert trim.pick_gtrim(q, target=133.3) == 3
    # nearest in Q would have been 110
    q[3] = 175.0
    assert trim.pick_gtrim(q, target=133.3) == 2
    q[2] = -140.0
    assert trim.pick_gtrim(q, target=133.3) == 3
    assert trim.pick_gtrim(dict(reversed(list(q.items()))), target=133.3) == 3
    # the default target: 1/200 = 0.005, 1/240 = 0.00417, 1/175 = 0.00571
    assert trim.pick_gtrim(q) == 3


def test_gtrim_other_target():
    q = {0: 60, 1: 80, 2: 110, 3: 160, 4: 240, 5: 420, 6: -900, 7: -300}
    assert trim.pick_gtrim(q, target=250) == 4
    with pytest.raises(MeasureError):
        trim.pick_gtrim(q, target=0)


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


def test_refined_peak_finds_an_off_grid_top():
    freqs = np.linspace(240e6, 260e6, 2001)
    for true in (250.00337e6, 249.99661e6):
        response = 1 / (1 + 1j * 100 * (freqs / true - true / freqs))
        assert trim.refined_peak(freqs, response) == pytest.approx(true, abs=200)


def test_refined_peak_rejects_edge_and_garbled_sweeps():
    freqs = np.linspace(240e6, 260e6, 201)
    with pytest.raises(MeasureError):
        trim.refined_peak(freqs, 1 / (1 + 1j * 100 * (freqs / 270e6 - 270e6 / freqs)))
    with pytest.raises(MeasureError):
        trim.refined_peak(freqs[::-1], np.ones(201))
    with pytest.raises(MeasureError):
        trim.refined_peak(freqs, np.full(201, np.nan))
    with pytest.raises(MeasureError):
        trim.refined_peak(freqs, np.ones(200))


def test_q_margin_in_conductance():
    assert trim.q_margin(133.333) == pytest.approx(0.005, abs=1e-6)
    assert trim.q_margin(400) == pytest.approx(0.0, abs=1e-12)
    assert trim.q_margin(80) == pytest.approx(0.0, abs=1e-12)
    # an oscillating tank sits beyond the high-Q edge
    assert trim.q_margin(-500) == pytest.approx(-0.002 - 0.0025)
    assert trim.q_margin(60) < 0
    with pytest.raises(MeasureError):
        trim.q_margin(0)
    with pytest.raises(MeasureError):
        trim.q_margin(float("nan"))


def test_worst_held_in_both_orders():
    figures = {"cold": {"q": 95.0, "peak_error_pct": -0.31, "ring_ratio": 0.001},
               "hot": {"q": 350.0, "peak_error_pct": 0.12, "ring_ratio": 0.02}}
    # 1/95 lies 0.00053 inside 1/80, 1/350 lies 0.00036 inside 1/400
    assert trim.worst_held(figures) == ("hot", "cold", "hot")
    assert trim.worst_held(dict(reversed(list(figures.items())))) == ("hot", "cold", "hot")
    figures["cold"]["q"] = -900.0
    assert trim.worst_held(figures)[0] == "cold"


def test_worst_held_fails_on_missing_figures():
    with pytest.raises(MeasureError):
        trim.worst_held({})
    with pytest.raises(MeasureError):
        trim.worst_held({"cold": {"q": 95.0, "ring_ratio": 0.001}})
