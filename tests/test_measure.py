# =============================================================================
# test_measure.py      known answers for the waveform measurements
# =============================================================================
import numpy as np
import pytest

from bpdsm import blocks, measure
from bpdsm.measure import MeasureError


# -----------------------------------------------------------------------------
# Tone fit and SNDR
# -----------------------------------------------------------------------------
def test_tone_fit_amplitude_and_phase():
    t = np.arange(300) * 1e-9
    x = 0.5 * np.cos(2 * np.pi * 251e6 * t + 0.3) + 0.1
    amplitude, phase = measure.tone_fit(t, x, 251e6)
    assert amplitude == pytest.approx(0.5, rel=1e-6)
    assert phase == pytest.approx(0.3, abs=1e-6)


def test_tone_dbfs_of_half_scale_bitstream():
    t = np.arange(300) * 1e-9
    assert measure.tone_dbfs(t, 0.5 * np.sin(2 * np.pi * 251e6 * t), 251e6) == pytest.approx(-6.02, abs=0.01)
    assert measure.tone_dbfs(t, np.sin(2 * np.pi * 251e6 * t), 251e6) == pytest.approx(0.0, abs=0.01)


def test_tone_fit_rejects_garbled_input():
    t = np.arange(10) * 1e-9
    with pytest.raises(MeasureError):
        measure.tone_fit(t, np.ones(9), 1e8)
    with pytest.raises(MeasureError):
        measure.tone_fit(t, np.full(10, np.nan), 1e8)
    with pytest.raises(MeasureError):
        measure.tone_fit([], [], 1e8)


def test_sndr_of_sine_in_white_noise():
    n, fs, sigma = 2 ** 14, 1e9, 0.01
    tone = 250e6 + 20 * fs / n
    t = np.arange(n) / fs
    band = (248e6, 252e6)
    # the whole band's noise counts, the tone's own bins included
    expected = 10 * np.log10((0.5 ** 2 / 2) / (sigma ** 2 * (band[1] - band[0]) / (fs / 2)))
    clean, doubled = [], []
    for seed in range(32):
        rng = np.random.default_rng(seed)
        clean.append(measure.sndr_db(0.5 * np.sin(2 * np.pi * tone * t) + rng.normal(0, sigma, n), fs, tone, band))
        doubled.append(measure.sndr_db(0.5 * np.sin(2 * np.pi * tone * t) + rng.normal(0, 2 * sigma, n), fs, tone,
                                       band))
    # dropping the seven tone bins of the 65 in the band would read 0.5 dB high
    assert np.mean(clean) == pytest.approx(expected, abs=0.2)
    assert np.mean(doubled) == pytest.approx(expected - 6.02, abs=0.2)


def test_sndr_needs_a_tone_above_the_noise():
    rng = np.random.default_rng(3)
    with pytest.raises(MeasureError):
        measure.sndr_db(rng.normal(0, 1, 2 ** 12), 1e9, 250e6, (248e6, 252e6))


def test_sndr_rejects_tone_outside_band():
    with pytest.raises(MeasureError):
        measure.sndr_db(np.ones(1024), 1e9, 260e6, (248e6, 252e6))


# -----------------------------------------------------------------------------
# Bits and crossings
# -----------------------------------------------------------------------------
def test_bits_follow_the_differential_sign():
    t = np.linspace(0, 4e-9, 401)
    p = np.where(t < 2e-9, 2.5, 2.2)
    n = np.where(t < 2e-9, 2.2, 2.5)
    bits = measure.bits_from_cml(t, p, n, [1e-9, 3e-9])
    assert list(bits) == [1.0, -1.0]
    assert list(measure.bits_from_cml(t, n, p, [1e-9, 3e-9])) == [-1.0, 1.0]
    with pytest.raises(MeasureError):
        measure.bits_from_cml(t, p, n, [5e-9])


def test_crossings_tell_rising_from_falling():
    t = np.linspace(0, 1.9e-9, 1901)
    x = np.sin(2 * np.pi * 1e9 * t)
    assert measure.crossings(t, x, rising=True) == pytest.approx([1e-9], abs=2e-12)
    assert measure.crossings(t, x, rising=False) == pytest.approx([0.5e-9, 1.5e-9], abs=2e-12)


# -----------------------------------------------------------------------------
# Resonance and ring-down
# -----------------------------------------------------------------------------
def _tank(freqs, f0, q, sign=1.0):
    c = 20e-12
    w0 = 2 * np.pi * f0
    inductance = 1 / (w0 ** 2 * c)
    conductance = sign * w0 * c / q
    w = 2 * np.pi * freqs
    return 1 / (conductance + 1j * w * c + 1 / (1j * w * inductance))


def test_resonance_known_tank():
    f = np.linspace(240e6, 260e6, 20001)
    f_peak, q = measure.resonance(f, _tank(f, 250e6, 250))
    assert f_peak == pytest.approx(250e6, rel=1e-4)
    assert q == pytest.approx(250, rel=0.01)
    f_peak, q = measure.resonance(f, _tank(f, 251e6, 125))
    assert q == pytest.approx(125, rel=0.01)


def test_resonance_sign_of_an_unstable_tank():
    f = np.linspace(240e6, 260e6, 20001)
    _, q = measure.resonance(f, _tank(f, 250e6, 250, sign=-1.0))
    assert q == pytest.approx(-250, rel=0.01)


def test_resonance_peak_at_sweep_edge_fails():
    f = np.linspace(255e6, 260e6, 501)
    with pytest.raises(MeasureError):
        measure.resonance(f, _tank(f, 250e6, 250))
    with pytest.raises(MeasureError):
        measure.resonance(f[::-1], _tank(f[::-1], 250e6, 250))


def test_ring_ratio_of_decaying_tone():
    t = np.linspace(0, 2e-6, 400001)
    tau = 1e-6
    x = 0.015 * np.exp(-t / tau) * np.cos(2 * np.pi * 250e6 * t)
    ratio = measure.ring_ratio(t, x)
    assert ratio == pytest.approx(np.exp(-1.9e-6 / tau), rel=0.02)
    growing = 0.015 * np.exp(t / (4 * tau)) * np.cos(2 * np.pi * 250e6 * t)
    assert measure.ring_ratio(t, growing) > 1


def test_ring_ratio_ignores_a_dc_offset():
    t = np.linspace(0, 2e-6, 400001)
    tau = 0.2e-6
    x = 0.015 * np.exp(-t / tau) * np.cos(2 * np.pi * 250e6 * t)
    expected = np.exp(-1.9e-6 / tau)
    # 0.5 mV of DC would read as 0.033 without the mean removed
    assert measure.ring_ratio(t, x + 0.5e-3) == pytest.approx(expected, rel=0.05)
    assert measure.ring_ratio(t, x - 0.5e-3) == pytest.approx(expected, rel=0.05)


def test_ring_ratio_from_q_matches_the_decaying_tone():
    # Q = pi f tau, so the tone of the ring-down test above has Q = 785.4
    q = np.pi * 250e6 * 1e-6
    assert measure.ring_ratio_from_q(250e6, q, 1.9e-6) == pytest.approx(np.exp(-1.9), rel=1e-9)
    assert measure.ring_ratio_from_q(250e6, -q, 1.9e-6) == pytest.approx(np.exp(1.9), rel=1e-9)
    # Q 96, as at a held crossing, is quiet; Q 3000 is not
    assert measure.ring_ratio_from_q(250e6, 96, 1.9e-6) < 1e-6
    assert measure.ring_ratio_from_q(250e6, 3000, 1.9e-6) > 0.5
    for bad in ((250e6, 0.0, 1.9e-6), (0.0, 100.0, 1.9e-6), (250e6, float("nan"), 1.9e-6)):
        with pytest.raises(MeasureError):
            measure.ring_ratio_from_q(*bad)


def test_ring_ratio_without_kick_fails():
    t = np.linspace(0, 2e-6, 20001)
    with pytest.raises(MeasureError):
        measure.ring_ratio(t, 1e-4 * np.cos(2 * np.pi * 250e6 * t))


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------
def test_settle_time_of_first_order_step():
    t = np.linspace(0, 2e-9, 20001)
    edge, tau = 0.5e-9, 30e-12
    y = np.where(t < edge, 0.0, 1e-3 * (1 - np.exp(-(t - edge) / tau)))
    settle = measure.settle_time(t, y, edge, 0.5e-9)
    assert settle == pytest.approx(tau * np.log(50), rel=0.02)
    # a negative step settles the same way
    assert measure.settle_time(t, -y, edge, 0.5e-9) == pytest.approx(settle, rel=1e-6)
    # the wrong edge, 100 ps early, reads 100 ps longer
    assert measure.settle_time(t, y, edge - 0.1e-9, 0.6e-9) == pytest.approx(settle + 0.1e-9, rel=0.02)


def test_settle_time_of_return_to_zero():
    t = np.linspace(0, 2e-9, 20001)
    edge, tau = 0.5e-9, 30e-12
    y = np.where(t < edge, 1e-3, 1e-3 * np.exp(-(t - edge) / tau))
    settle = measure.settle_time(t, y, edge, 0.5e-9, reference=1e-3)
    assert settle == pytest.approx(tau * np.log(50), rel=0.02)
    with pytest.raises(MeasureError):
        measure.settle_time(t, y - y, edge, 0.5e-9)


def test_settle_time_of_flat_window_fails():
    t = np.linspace(0, 2e-9, 20001)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.full(t.size, 1e-3), 0.5e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.zeros(t.size), 0.5e-9, 0.5e-9, reference=1e-3)


def test_settle_time_outside_waveform_fails():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.ones(101), 0.8e-9, 0.5e-9)


def _rz_dac(t, bits, idac, tau=30e-12, period=1e-9, rz=True, delay=0.5e-9):
    """First-order RZ (or NRZ) DAC current: the pulse of bit k starts at k T + delay."""
    target = np.zeros_like(t)
    for k, bit in enumerate(bits):
        start = k * period + delay
        stop = start + (period if not rz else period / 2)
        target[(t >= start) & (t < stop)] = bit * idac
    # first-order response, one step per sample
    step = t[1] - t[0]
    out = np.zeros_like(t)
    for i in range(1, t.size):
        out[i] = out[i - 1] + (target[i - 1] - out[i - 1]) * step / tau
    return out


def test_rz_pulse_settling_known_answer():
    t = np.arange(0, 8e-9, 0.5e-12)
    idac, tau = 1e-3, 30e-12
    i = _rz_dac(t, [1, 1, -1, 1, -1, -1, 1, 1], idac, tau)
    edges = np.arange(1, 6) * 1e-9 + 0.5e-9
    result = measure.rz_pulse_settling(t, i, edges, 0.5e-9, idac)
    for start, finish in result.values():
        assert start == pytest.approx(tau * np.log(50), rel=0.03)
        assert finish == pytest.approx(tau * np.log(50), rel=0.03)
    # twice the time constant reads twice the time
    slow = _rz_dac(t, [1, 1, -1, 1, -1, -1, 1, 1], idac, 2 * tau)
    start, _ = measure.rz_pulse_settling(t, slow, edges, 0.5e-9, idac)[edges[0]]
    assert start == pytest.approx(2 * tau * np.log(50), rel=0.03)


def test_rz_pulse_settling_rejects_a_flat_current():
    t = np.arange(0, 8e-9, 0.5e-12)
    edges = np.arange(1, 6) * 1e-9 + 0.5e-9
    with pytest.raises(MeasureError):
        measure.rz_pulse_settling(t, np.zeros_like(t), edges, 0.5e-9, 1e-3)
    with pytest.raises(MeasureError):
        measure.rz_pulse_settling(t, np.full(t.size, 1e-3), edges, 0.5e-9, 1e-3)


def test_rz_pulse_settling_rejects_non_return_to_zero():
    t = np.arange(0, 8e-9, 0.5e-12)
    edges = np.arange(1, 6) * 1e-9 + 0.5e-9
    # repeated ones never leave the band at the return edge
    nrz = _rz_dac(t, [1] * 8, 1e-3, rz=False)
    with pytest.raises(MeasureError):
        measure.rz_pulse_settling(t, nrz, edges, 0.5e-9, 1e-3)
    # alternating bits settle, but the second half does not end at zero
    nrz = _rz_dac(t, [1, -1] * 4, 1e-3, rz=False)
    with pytest.raises(MeasureError):
        measure.rz_pulse_settling(t, nrz, edges, 0.5e-9, 1e-3)


def test_rz_pulse_settling_rejects_swapped_clock_and_wrong_height():
    t = np.arange(0, 8e-9, 0.5e-12)
    edges = np.arange(1, 6) * 1e-9 + 0.5e-9
    # pulses in the first half of the period: the measured half is the zero one
    swapped = _rz_dac(t, [1, 1, -1, 1, -1, -1, 1, 1], 1e-3, delay=0.0)
    with pytest.raises(MeasureError):
        measure.rz_pulse_settling(t, swapped, edges, 0.5e-9, 1e-3)
    # a pulse 15% short of Idac, and Idac set twice too large
    good = _rz_dac(t, [1, 1, -1, 1, -1, -1, 1, 1], 1e-3)
    with pytest.raises(MeasureError):
        measure.rz_pulse_settling(t, 0.85 * good, edges, 0.5e-9, 1e-3)
    with pytest.raises(MeasureError):
        measure.rz_pulse_settling(t, good, edges, 0.5e-9, 2e-3)


def test_hold_margins_and_loop_delays():
    sampling = np.arange(10) * 1e-9
    ends = sampling[1:] + 25e-12
    starts = sampling[:-1] + 0.545e-9
    assert measure.hold_margins(sampling, ends, 1e-9) == pytest.approx(np.full(9, 25e-12))
    # a pulse that ends before the edge gives a negative margin
    assert measure.hold_margins(sampling, ends - 40e-12, 1e-9) == pytest.approx(np.full(9, -15e-12))
    assert measure.loop_delays(sampling, starts, 1e-9) == pytest.approx(np.full(9, 0.545e-9))
    # an end far from every sampling edge fails
    with pytest.raises(MeasureError):
        measure.hold_margins(sampling, [4.5e-9], 1e-9)
    with pytest.raises(MeasureError):
        measure.loop_delays([], starts, 1e-9)


# -----------------------------------------------------------------------------
# Full scale and worst pick
# -----------------------------------------------------------------------------
def test_full_scale_of_rz_dac():
    # 1 mA for half of each period, held, averages 0.5 mA in (ip - in)
    idac = blocks.held_average([0.5e-12] * 4, 1e-9)
    assert idac == pytest.approx(0.5e-3, rel=0.01)
    # Reff of 440 ohm in (ip - in) units gives 0.22 V, not the 0.44 V of a per-side count
    assert measure.full_scale(idac, 440.0) == pytest.approx(0.22, rel=0.01)
    assert measure.full_scale(-idac, 440.0) == pytest.approx(0.22, rel=0.01)
    with pytest.raises(MeasureError):
        measure.full_scale(0.0, 440.0)


def test_worst_in_both_orders():
    assert measure.worst({"a": 1.2, "b": 1.4}) == ("b", 1.4)
    assert measure.worst({"b": 1.4, "a": 1.2}) == ("b", 1.4)
    assert measure.worst({"a": 1.2, "b": 1.4}, larger_is_worse=False) == ("a", 1.2)
    assert measure.worst({"b": 1.4, "a": 1.2}, larger_is_worse=False) == ("a", 1.2)
    with pytest.raises(MeasureError):
        measure.worst({})
    with pytest.raises(MeasureError):
        measure.worst({"a": float("nan")})
