# =============================================================================
# test_dac_block.py      settling measure of the DAC block bench
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dac_block_post as post  # noqa: E402
from bpdsm.measure import MeasureError  # noqa: E402

PERIOD = 2 * post.HALF
CROSSING = 0.025e-9    # clock crossing after the start of each 50 ps edge


def _waves(tau, idac=1e-3, pulses=12):
    """A 500 MHz clock (low half first after each falling edge) and an RZ current
    that leaves its old level at the start of each clock edge with time constant tau."""
    t = np.arange(0, pulses * PERIOD + post.START, 1e-12)
    phase = np.mod(t, PERIOD)
    clock = np.where(phase < post.HALF, 0.18, -0.18)
    target = np.where(phase < post.HALF, 0.0, idac)
    step = t[1] - t[0]
    current = np.zeros_like(t)
    for k in range(1, t.size):
        current[k] = current[k - 1] + (target[k - 1] - current[k - 1]) * step / tau
    # the crossing lies half an edge after the switch starts to move
    shift = int(round(CROSSING / step))
    clock = np.concatenate([np.full(shift, clock[0]), clock[:-shift]])
    return t, clock, current


def test_known_settling_from_the_crossing():
    tau = 30e-12
    t, clock, current = _waves(tau)
    _, value = post.settling(t, clock, {"i1": current}, {"i1": 1e-3})
    assert value == pytest.approx(tau * np.log(50) - CROSSING, abs=2e-12)
    # twice the time constant reads about twice the time
    t, clock, slow = _waves(2 * tau)
    _, doubled = post.settling(t, clock, {"i1": slow}, {"i1": 1e-3})
    assert doubled == pytest.approx(2 * tau * np.log(50) - CROSSING, abs=2e-12)


def test_worst_dac_in_both_orders():
    t, clock, fast = _waves(30e-12)
    _, _, slow = _waves(60e-12, idac=0.5e-3)
    name, first = post.settling(t, clock, {"i1": fast, "i2": slow}, {"i1": 1e-3, "i2": 0.5e-3})
    assert name.startswith("i2")
    _, _, slow = _waves(60e-12)
    _, _, fast = _waves(30e-12, idac=0.5e-3)
    name, second = post.settling(t, clock, {"i1": slow, "i2": fast}, {"i1": 1e-3, "i2": 0.5e-3})
    assert name.startswith("i1")
    assert first == pytest.approx(second, abs=2e-12)


def test_flat_current_wrong_height_and_missing_clock_fail():
    t, clock, current = _waves(30e-12)
    with pytest.raises(MeasureError):
        post.settling(t, clock, {"i1": np.zeros_like(t)}, {"i1": 1e-3})
    with pytest.raises(MeasureError):
        post.settling(t, clock, {"i1": current}, {"i1": 2e-3})
    with pytest.raises(MeasureError):
        post.settling(t, np.full(t.size, 0.18), {"i1": current}, {"i1": 1e-3})
    # the clock the wrong way round puts the zero half where the pulse should be
    with pytest.raises(MeasureError):
        post.settling(t, -clock, {"i1": current}, {"i1": 1e-3})
