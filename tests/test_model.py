# =============================================================================
# test_model.py      known answers for the behavioural loop
# =============================================================================
from dataclasses import replace

import numpy as np
import pytest

from bpdsm import model, measure


def _tank_poles(p):
    a, _ = model._system(p, 251e6)
    return np.linalg.eigvals(a[:2, :2])


def test_tank_poles_at_f0_and_q():
    p = model.LoopParameters(q=250)
    pole = max(_tank_poles(p), key=lambda s: s.imag)
    assert abs(pole) / (2 * np.pi) == pytest.approx(250e6, rel=2e-3)
    assert abs(pole) / (2 * abs(pole.real)) == pytest.approx(250, rel=0.02)
    pole = max(_tank_poles(replace(p, q=80)), key=lambda s: s.imag)
    assert abs(pole) / (2 * abs(pole.real)) == pytest.approx(80, rel=0.02)


def test_lossy_coil_needs_19p5_pf():
    assert model.LoopParameters().capacitance == pytest.approx(19.45e-12, rel=5e-3)


def test_full_scale_in_one_unit():
    p = model.LoopParameters()
    assert p.full_scale == pytest.approx(0.22, rel=1e-3)
    assert replace(p, dac1=2e-3).full_scale == pytest.approx(0.44, rel=1e-3)


def test_half_scale_tone_comes_out_at_half_scale():
    p = model.LoopParameters()
    tone = 250.3e6
    bits = model.simulate(p, tone, 0.5, 4096)
    t = np.arange(4096) * p.period
    level = measure.tone_dbfs(t[1024:], bits[1024:], tone)
    # the return-to-zero pulse loses 0.22 dB at this frequency, which the loop gives back
    assert level == pytest.approx(-6.02 + 0.22, abs=0.5)


def test_rc_variants_move_each_element_both_ways():
    p = model.LoopParameters()
    variants = model.rc_variants(p)
    assert sorted(round(v.rcor / p.rcor, 3) for v in variants) == [0.8, 1.0, 1.0, 1.2]
    assert sorted(round(v.ccor / p.ccor, 3) for v in variants) == [0.8, 1.0, 1.0, 1.2]


def test_pulse_must_straddle_the_next_edge():
    with pytest.raises(ValueError):
        model.simulate(model.LoopParameters(t_d=0.3e-9), 250.3e6, 0.5, 16)
