# =============================================================================
# test_model.py      known answers for the behavioural loop
# =============================================================================
import json
import math
from dataclasses import replace

import numpy as np
import pytest

from bpdsm import measure, model

DESIGN = model.LoopParameters()
SIGNAL_BAND = model.BAND[1] - model.BAND[0]


def _ideal_tank(p):
    """Very high Q and a high-pass that cancels the coil zero exactly."""
    exact = p.inductance / p.series_r / (p.ccor + p.c_in)
    return replace(p, q=1e5, rcor=exact)


def _mean_sndr(p, tones=6):
    return float(np.mean([value for _, value in model.worst_sndr(p, tones)[1]]))


def _together(first_db, second_db):
    return -10 * np.log10(10 ** (-first_db / 10) + 10 ** (-second_db / 10))


# -----------------------------------------------------------------------------
# Independent discrete-time loop
# -----------------------------------------------------------------------------
def _discrete_loop(u):
    """1-bit loop with NTF 1 + z^-2: w[n] = u[n] + e[n - 2], e = v - w."""
    v, w = np.zeros(u.size), np.zeros(u.size)
    for n in range(u.size):
        w[n] = u[n] + (v[n - 2] - w[n - 2] if n >= 2 else 0.0)
        v[n] = 1.0 if w[n] > 0 else -1.0
    return v


def _discrete_worst(samples=2 ** 14):
    n = np.arange(samples)
    results = []
    for index, tone in enumerate(model.coherent_tones(12, samples)):
        u = 0.5 * np.cos(2 * np.pi * tone * n * 1e-9 + index * model.GOLDEN_ANGLE)
        results.append(measure.sndr_db(_discrete_loop(u), 1e9, tone, model.BAND))
    return min(results)


@pytest.fixture(scope="module")
def discrete_worst():
    return _discrete_worst()


def test_discrete_loop_reaches_its_linear_estimate(discrete_worst):
    # linear estimate for a step of 2 at -6 dBFS is 53.5 dB
    assert 53.0 < discrete_worst < 55.5


def test_impulse_dac_matches_the_discrete_loop(discrete_worst):
    # a short pulse right after sampling samples the tank as the discrete loop does
    p = replace(_ideal_tank(DESIGN), t_d=0.01e-9, width=0.02e-9, summer_pole=1e12, r_direct=0.0)
    assert model.worst_sndr(p)[0] == pytest.approx(discrete_worst, abs=1.5)


def test_design_timing_keeps_the_zeros_with_extra_poles(discrete_worst):
    # the pulse centred 0.77 T after sampling adds NTF poles that a one-sample direct
    # path cannot remove, which costs about 2 dB; twice the direct path costs 5 dB
    ideal = _ideal_tank(DESIGN)
    worst = model.worst_sndr(ideal)[0]
    assert discrete_worst - 3.0 < worst < discrete_worst + 0.5
    assert model.worst_sndr(model.with_direct_path(ideal, 2 * ideal.k))[0] < worst - 1.5


# -----------------------------------------------------------------------------
# Tank
# -----------------------------------------------------------------------------
def _tank_impedance(p, freqs):
    a = model._system(p, p.f0)[:2, :2]
    b = np.array([1 / (2 * p.capacitance), 0.0])
    return np.array([np.linalg.solve(2j * np.pi * f * np.eye(2) - a, b)[0] for f in freqs])


@pytest.mark.parametrize("q", [250, 135, 80])
def test_tank_peak_and_q_are_those_given(q):
    p = replace(DESIGN, q=q, f0=249.3e6)
    freqs = np.linspace(0.99 * p.f0, 1.01 * p.f0, 40001)
    f_peak, q_eff = measure.resonance(freqs, _tank_impedance(p, freqs))
    assert f_peak == pytest.approx(p.f0, rel=2e-6)
    assert q_eff == pytest.approx(q, rel=1e-3)


@pytest.mark.parametrize("q", [250, 80])
def test_whole_filter_pole_at_the_peak(q):
    p = replace(DESIGN, q=q)
    poles = np.linalg.eigvals(model._system(p, p.f0)[:3, :3])
    pole = max(poles, key=lambda s: s.imag)
    assert abs(pole) / (2 * np.pi) == pytest.approx(p.f0, rel=1e-6)
    assert abs(pole) / (2 * abs(pole.real)) == pytest.approx(q, rel=1e-3)
    assert min(abs(s.real) for s in poles if s.imag == 0) == pytest.approx(1 / p.tau_c, rel=1e-9)


def test_lossy_coil_needs_19p5_pf():
    assert DESIGN.capacitance == pytest.approx(19.50e-12, rel=2e-3)


def test_tank_swings_35_mv_with_design_values():
    # the loop bench reads 34.8 mV peak over 300 clocks at tt; twice the drive gives about 70
    _, envelope = model.simulate(DESIGN, 251e6, 0.5, 4000, envelope=True)
    peaks = envelope[1000:].reshape(10, 300).max(axis=1)
    assert 31e-3 < np.median(peaks) < 41e-3


def test_one_pulse_step():
    # 1 mA for 0.5 ns into half of 19.5 pF, through the high-pass gain
    assert DESIGN.pulse_step == pytest.approx(0.943 * 12.82e-3, rel=2e-3)


def test_compression_quadratic_in_the_envelope():
    p = replace(DESIGN, compression=0.004)
    plain = model.ring_down(replace(p, compression=0.0), 50e-3, 5)
    expected = 0.004 * abs(p.net_conductance) / (2 * p.capacitance)
    for kick, share in ((50e-3, 1.0), (25e-3, 0.25)):
        envelope = model.ring_down(p, kick, 5)
        extra = (np.log(plain[0] / plain[4]) - np.log(envelope[0] / envelope[4])) / (-4 * p.period)
        assert extra == pytest.approx(share * expected, rel=0.03)
    # a small swing keeps the small-signal decay
    assert model.ring_down(p, 1e-3, 41)[40] == pytest.approx(model.ring_down(DESIGN, 1e-3, 41)[40], rel=1e-3)


# -----------------------------------------------------------------------------
# Full scale, timing and the direct path
# -----------------------------------------------------------------------------
def test_full_scale_in_one_unit():
    assert DESIGN.full_scale == pytest.approx(0.22, rel=1e-3)
    assert replace(DESIGN, dac1=2e-3).full_scale == pytest.approx(0.44, rel=1e-3)


def test_half_scale_tone_comes_out_at_half_scale():
    tone = 250.3e6
    bits = model.simulate(DESIGN, tone, 0.5, 4096)
    t = np.arange(4096) * DESIGN.period
    level = measure.tone_dbfs(t[1024:], bits[1024:], tone)
    # the return-to-zero pulse loses 0.22 dB at this frequency, which the loop gives back
    assert level == pytest.approx(-6.02 + 0.22, abs=0.25)


@pytest.mark.parametrize("start, width", [(0.30, 0.50), (0.60, 0.25), (0.52, 0.50), (0.40, 1.00)])
def test_pulse_inside_or_across_the_next_edge(start, width):
    p = replace(DESIGN, t_d=start * 1e-9, width=width * 1e-9)
    tone = 250.3e6
    bits = model.simulate(p, tone, 0.5, 4096)
    t = np.arange(4096) * p.period
    level = measure.tone_dbfs(t[1024:], bits[1024:], tone)
    assert level == pytest.approx(-6.02 - 20 * np.log10(np.sinc(tone * p.width)), abs=0.25)


def test_delays_across_the_period_run():
    for start in (0.3, 0.45, 0.5, 0.65, 0.9):
        bits = model.simulate(replace(DESIGN, t_d=start * 1e-9, width=0.25e-9), 250.3e6, 0.5, 256)
        assert np.all(np.isin(bits, (-1.0, 1.0)))


@pytest.mark.parametrize("change", [{"t_d": 0.0}, {"t_d": 1e-9}, {"width": 1.01e-9},
                                    {"width": 0.0}, {"t_d2": -0.1e-9}, {"jitter": -1e-12}])
def test_impossible_timing_is_refused(change):
    with pytest.raises(ValueError):
        model.simulate(replace(DESIGN, **change), 250.3e6, 0.5, 16)


def test_direct_path_through_the_summer_pole():
    assert DESIGN.k == pytest.approx(-0.1, abs=2e-3)
    # pole at 0.8 GHz: tau_s 0.199 ns, and 0.48 ns from the pulse start to the edge
    slow = replace(DESIGN, summer_pole=0.8e9)
    assert slow.k / DESIGN.k == pytest.approx((1 - math.exp(-0.48 / 0.19894)) / (1 - math.exp(-0.48 / 0.05305)),
                                              rel=1e-3)
    assert model.with_direct_path(slow, -0.25).k == pytest.approx(-0.25, rel=1e-9)
    ends_early = replace(DESIGN, t_d2=0.3e-9, width2=0.5e-9)
    # a DAC2 pulse that ends 0.2 ns before the edge has decayed by then
    ratio = math.exp(-0.2 / 0.05305) * (1 - math.exp(-0.5 / 0.05305)) / (1 - math.exp(-0.48 / 0.05305))
    assert ends_early.k / DESIGN.k == pytest.approx(ratio, rel=1e-3)


def test_summer_pole_is_a_state_of_the_loop():
    poles = np.linalg.eigvals(model._system(DESIGN, DESIGN.f0))
    assert min(abs(poles + 2 * np.pi * DESIGN.summer_pole)) < 1e-6 * 2 * np.pi * DESIGN.summer_pole
    # a summer three times slower shows as loop delay and costs SNDR
    slow = model.with_direct_path(replace(DESIGN, summer_pole=1e9), DESIGN.k)
    assert model.worst_sndr(slow, 6)[0] < model.worst_sndr(DESIGN, 6)[0] - 3.0


# -----------------------------------------------------------------------------
# Offset, jitter and noise
# -----------------------------------------------------------------------------
def test_offset_cost_with_an_ideal_summer():
    # 5 mV at the summer input costs about 5 dB on the worst tone (49.7 to 45.0 dB); read
    # against twice the tank swing it would cost under 1 dB on the mean of the tones
    fast = model.with_direct_path(replace(DESIGN, summer_pole=1e12), -0.1)
    clean_worst, clean = model.worst_sndr(fast)
    offset_worst, offset = model.worst_sndr(replace(fast, offset=5e-3))
    assert 3.5 < clean_worst - offset_worst < 6.5
    assert np.mean([v for _, v in clean]) - np.mean([v for _, v in offset]) > 2.5


def test_jitter_runs_and_costs_its_share():
    clean = _mean_sndr(DESIGN)
    # a little jitter dithers the idle tones of the clean loop, so it may move a tone by a dB
    assert _mean_sndr(replace(DESIGN, jitter=0.5e-12)) == pytest.approx(clean, abs=2.0)
    # charge d I dt at each of two edges a pulse: SNR = width^2 / (32 T sigma^2 B)
    sigma = 20e-12
    jitter_snr = 10 * np.log10(DESIGN.width ** 2 / (32 * DESIGN.period * sigma ** 2 * SIGNAL_BAND))
    assert _mean_sndr(replace(DESIGN, jitter=sigma)) == pytest.approx(_together(clean, jitter_snr), abs=1.0)


def test_input_noise_enters_at_the_tank():
    clean = _mean_sndr(DESIGN)
    # white noise at the pins for an input SNR of 40 dB in the band
    noise_snr = 40.0
    density = math.sqrt((0.5 * DESIGN.full_scale) ** 2 / 2 / 10 ** (noise_snr / 10) / SIGNAL_BAND)
    noisy = _mean_sndr(replace(DESIGN, input_noise=density))
    assert noisy == pytest.approx(_together(clean, noise_snr), abs=1.0)
    # twice the density costs another 6 dB
    assert _mean_sndr(replace(DESIGN, input_noise=2 * density)) == pytest.approx(noisy - 6.0, abs=1.0)


# -----------------------------------------------------------------------------
# Figures and parameter files
# -----------------------------------------------------------------------------
def test_worst_sndr_repeats_exactly():
    first, results = model.worst_sndr(DESIGN, 3, 2 ** 12)
    assert model.worst_sndr(DESIGN, 3, 2 ** 12) == (first, results)
    assert first == min(value for _, value in results)


def test_rc_variants_move_each_element_both_ways():
    variants = model.rc_variants(DESIGN)
    assert sorted(round(v.rcor / DESIGN.rcor, 3) for v in variants) == [0.8, 1.0, 1.0, 1.2]
    assert sorted(round(v.ccor / DESIGN.ccor, 3) for v in variants) == [0.8, 1.0, 1.0, 1.2]


def test_stable_bounds_the_tank_envelope():
    assert model.stable(DESIGN)
    # a pulse at 0.8 T loses control: its tank climbs to about 100 steps while the
    # tone still comes out within 3 dB
    late = replace(DESIGN, t_d=0.8e-9)
    assert not model.stable(late)
    _, envelope = model.simulate(late, 250.3e6, 0.5, 4096, envelope=True)
    assert envelope[2048:].max() > 50 * model.tank_step(late)
    # a DAC twice as strong keeps the same bound in its own steps
    assert model.stable(replace(DESIGN, dac1=2 * DESIGN.dac1, dac2=2 * DESIGN.dac2))


def test_rc_variant_sndr_reports_each_case_and_the_worst():
    values, worst = model.rc_sndr(DESIGN, tones=3, samples=2 ** 12)
    assert len(values) == 4 and worst == min(values.values())
    names = sorted(values)
    assert names == ["ccor x0.8", "ccor x1.2", "rcor x0.8", "rcor x1.2"]


def test_json_round_trip(tmp_path):
    p = replace(DESIGN, f0=249.2e6, q=131.0, t_d2=0.51e-9, jitter=0.7e-12, compression=0.004)
    model.to_json(p, tmp_path / "loop.json")
    assert model.from_json(tmp_path / "loop.json") == p
    model.to_json(DESIGN, tmp_path / "design.json")
    assert model.from_json(tmp_path / "design.json") == DESIGN


def test_missing_or_garbled_json_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.from_json(tmp_path / "absent.json")
    path = tmp_path / "loop.json"
    path.write_text('{"f0": 250e6, "q":')
    with pytest.raises(ValueError):
        model.from_json(path)
    values = json.loads(json.dumps(vars(DESIGN)))
    for broken in ({k: v for k, v in values.items() if k != "q"}, {**values, "gain": 2.0},
                   {**values, "q": "high"}, {**values, "offset": None}, {**values, "f0": float("nan")}):
        path.write_text(json.dumps(broken))
        with pytest.raises(ValueError):
            model.from_json(path)
