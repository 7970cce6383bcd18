# =============================================================================
# test_loop.py      whole-loop analysis with known answers
# =============================================================================
import numpy as np
import pytest

from bpdsm import loop
from bpdsm.measure import MeasureError

T = np.arange(0, 100e-9, 5e-12)


def test_valid_time_at_half_the_logic_supply():
    valid = np.clip((T - 40e-9) / 1e-9, 0, 1) * 1.2
    # 0.6 V is crossed halfway up the 1 ns edge
    assert loop.valid_time(T, valid, 1.2) == pytest.approx(40.5e-9, abs=10e-12)
    # a 1.08 V supply moves the threshold, not the edge
    assert loop.valid_time(T, valid * 0.9, 1.08) == pytest.approx(40.5e-9, abs=10e-12)


def test_valid_time_fails_when_valid_stays_low():
    with pytest.raises(MeasureError):
        loop.valid_time(T, np.full(T.size, 0.3), 1.2)


def test_sample_instants_follow_rising_edges():
    clock = np.sin(2 * np.pi * 1e9 * T)
    edges, reads = loop.sample_instants(T, clock, 10.2e-9, 20)
    assert edges[0] == pytest.approx(11e-9, abs=5e-12)
    assert np.diff(edges) == pytest.approx(np.full(19, 1e-9), abs=5e-12)
    assert reads - edges == pytest.approx(np.full(20, 0.75e-9))
    # the falling edge at 10.5 ns is not taken
    edges, _ = loop.sample_instants(T, -clock, 10.2e-9, 20)
    assert edges[0] == pytest.approx(10.5e-9, abs=5e-12)


def test_sample_instants_fail_short_of_clocks():
    clock = np.sin(2 * np.pi * 1e9 * T)
    with pytest.raises(MeasureError, match="clocks"):
        loop.sample_instants(T, clock, 50e-9, 60)


def test_power_window_weights_each_supply():
    idda = np.where(T > 50e-9, 10e-3, 1e-3)
    iddl = np.full(T.size, 1e-3)
    assert loop.power(T, idda, iddl, 2.5, 1.2, 60e-9, 90e-9) == pytest.approx(26.2e-3, rel=1e-6)
    assert loop.power(T, idda, iddl, 2.5, 1.2, 10e-9, 40e-9) == pytest.approx(3.7e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        loop.power(T, idda, iddl, 2.5, 1.2, 90e-9, 120e-9)


def test_settled_passes_a_flat_signal_and_fails_a_ramp():
    flat = np.full(T.size, 2.0)
    assert loop.settled(T, flat, 60e-9, 10e-9, 1e-3, "flat") == pytest.approx(2.0)
    ramp = 2.0 + 1e6 * T
    with pytest.raises(MeasureError, match="not settled"):
        loop.settled(T, ramp, 60e-9, 10e-9, 1e-3, "ramp")
    # a slower ramp moves 0.5 mV between the window means and passes
    assert loop.settled(T, 2.0 + 5e4 * T, 60e-9, 10e-9, 1e-3, "slow") == pytest.approx(2.00275, abs=1e-6)


def test_pin_level_of_half_scale_tone():
    pins = 0.11 * np.sin(2 * np.pi * 251e6 * T)
    assert loop.pin_level_dbfs(T, pins, 251e6, 0.22) == pytest.approx(-6.02, abs=0.01)
    assert loop.pin_level_dbfs(T, pins, 251e6, 0.11) == pytest.approx(0.0, abs=0.01)
    with pytest.raises(MeasureError):
        loop.pin_level_dbfs(T, pins, 251e6, 0.0)
    with pytest.raises(MeasureError):
        loop.pin_level_dbfs(T, pins[:-1], 251e6, 0.22)
