# =============================================================================
# test_blocks.py      fits that turn block benches into loop parameters
# =============================================================================
import numpy as np
import pytest

from bpdsm import blocks, measure
from bpdsm.measure import MeasureError

FREQS = np.logspace(6, np.log10(3e9), 200)


def _highpass(gain, tau, freqs=FREQS):
    s = 2j * np.pi * freqs
    return gain * s * tau / (1 + s * tau)


def _lowpass(gain, pole, freqs=FREQS):
    return gain / (1 + 1j * freqs / pole)


# -----------------------------------------------------------------------------
# High-pass and low-pass fits
# -----------------------------------------------------------------------------
def test_highpass_fit_finds_gain_and_tau():
    gain, tau = blocks.highpass_fit(FREQS, _highpass(0.86, 3.1e-9))
    assert gain == pytest.approx(0.86, rel=1e-6)
    assert tau == pytest.approx(3.1e-9, rel=1e-6)
    _, doubled = blocks.highpass_fit(FREQS, _highpass(0.86, 6.2e-9))
    assert doubled == pytest.approx(2 * tau, rel=1e-6)


def test_highpass_fit_refuses_a_lowpass_and_garbled_input():
    with pytest.raises(MeasureError):
        blocks.highpass_fit(FREQS, _lowpass(1.0, 50e6))
    garbled = _highpass(0.86, 3.1e-9)
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        blocks.highpass_fit(FREQS, garbled)
    with pytest.raises(MeasureError):
        blocks.highpass_fit(FREQS[:3], _highpass(0.86, 3.1e-9, FREQS[:3]))


def test_lowpass_fit_keeps_the_sign_of_the_gain():
    gain, pole = blocks.lowpass_fit(FREQS, _lowpass(-10.2, 3.5e9))
    assert gain == pytest.approx(-10.2, rel=1e-6)
    assert pole == pytest.approx(3.5e9, rel=1e-6)
    gain, pole = blocks.lowpass_fit(FREQS, _lowpass(1.97, 1.75e9))
    assert gain == pytest.approx(1.97, rel=1e-6)
    assert pole == pytest.approx(1.75e9, rel=1e-6)


def test_lowpass_fit_refuses_a_highpass():
    with pytest.raises(MeasureError):
        blocks.lowpass_fit(FREQS, _highpass(1.0, 1e-9))


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------
def test_band_density_refers_output_noise_to_the_input():
    freqs = np.linspace(240e6, 260e6, 81)
    gain = 3.0 * np.exp(1j * freqs / 1e8)
    density = blocks.band_density(freqs, 2e-8 * np.abs(gain), gain)
    assert density == pytest.approx(2e-8, rel=1e-9)
    with pytest.raises(MeasureError):
        blocks.band_density(freqs, np.ones(81), np.zeros(81))


def test_in_band_rms_integrates_inside_the_3_db_band_only():
    freqs = np.linspace(0, 20e9, 20001)
    gain = np.where(freqs <= 5e9, 100.0, 1.0)
    noise = 1e-9 * gain
    assert blocks.in_band_rms(freqs, noise, gain) == pytest.approx(1e-9 * np.sqrt(5e9), rel=1e-3)
    with pytest.raises(MeasureError):
        blocks.in_band_rms(freqs, noise[:-1], gain)


def test_jitter_adds_the_receiver_to_the_pins_in_power():
    total, own = blocks.jitter(1e-3, 1e9)
    assert own == pytest.approx(1e-12)
    assert total == pytest.approx(np.hypot(0.5e-12, 1e-12))
    with pytest.raises(MeasureError):
        blocks.jitter(1e-3, -1e9)


# -----------------------------------------------------------------------------
# DAC pulses and clock slope
# -----------------------------------------------------------------------------
def _pulse_train(delay, width, peak, edges, step=1e-12):
    t = np.arange(0, edges[-1] + 2e-9, step)
    current = np.zeros_like(t)
    for index, edge in enumerate(edges):
        sign = 1 if index % 2 == 0 else -1
        start, end = edge + delay, edge + delay + width
        # 20 ps linear edges, so half height falls at the nominal start and end
        rise = np.clip((t - start) / 20e-12 + 0.5, 0, 1)
        fall = np.clip((end - t) / 20e-12 + 0.5, 0, 1)
        current += sign * peak * np.minimum(rise, fall)
    return t, current


def test_pulses_find_delay_width_and_charge():
    edges = np.arange(10) * 1e-9 + 1e-9
    t, current = _pulse_train(0.55e-9, 0.49e-9, 1e-3, edges)
    found = blocks.pulses(t, current, edges, 1e-9)
    assert found[:, 0] == pytest.approx(0.55e-9, abs=1e-13)
    assert found[:, 1] == pytest.approx(0.49e-9, abs=1e-13)
    assert found[0, 2] == pytest.approx(0.49e-12, rel=1e-3)
    assert found[1, 2] == pytest.approx(-0.49e-12, rel=1e-3)
    t, current = _pulse_train(0.60e-9, 0.40e-9, 1e-3, edges)
    later = blocks.pulses(t, current, edges, 1e-9)
    assert later[:, 0].mean() > found[:, 0].mean()
    assert later[:, 1].mean() < found[:, 1].mean()


def test_pulses_refuse_a_missing_current():
    edges = np.arange(10) * 1e-9 + 1e-9
    t = np.arange(0, 13e-9, 1e-12)
    with pytest.raises(MeasureError):
        blocks.pulses(t, np.zeros_like(t), edges, 1e-9)
    with pytest.raises(MeasureError):
        blocks.pulses(t, np.zeros_like(t), edges[:3], 1e-9)


def test_crossing_slope_of_a_sine():
    t = np.linspace(0, 10e-9, 100001)
    slope = blocks.crossing_slope(t, 0.2 * np.sin(2 * np.pi * 1e9 * t + 0.3))
    assert slope == pytest.approx(2 * np.pi * 1e9 * 0.2, rel=1e-3)


# -----------------------------------------------------------------------------
# Coupling elements
# -----------------------------------------------------------------------------
def test_coupling_elements_reproduce_gain_and_tau():
    rcor, ccor, c_in = blocks.coupling_elements(0.86, 3.1e-9)
    assert ccor / (ccor + c_in) == pytest.approx(0.86)
    assert rcor * (ccor + c_in) == pytest.approx(3.1e-9)
    with pytest.raises(MeasureError):
        blocks.coupling_elements(1.2, 3.1e-9)


def test_on_grid_carries_a_response_and_refuses_another_grid():
    freqs = np.logspace(6, 9, 61)
    target = freqs * (1 + 3e-3 * np.sin(np.arange(61)))
    response = np.log(freqs) * (1 + 1j)
    moved = blocks.on_grid(target, freqs, response)
    assert moved.real == pytest.approx(np.log(target), rel=1e-9)
    assert moved.imag == pytest.approx(np.log(target), rel=1e-9)
    with pytest.raises(MeasureError):
        blocks.on_grid(freqs * 1.02, freqs, response)
    with pytest.raises(MeasureError):
        blocks.on_grid(freqs[:-1], freqs, response)


# -----------------------------------------------------------------------------
# Offset servo
# -----------------------------------------------------------------------------
def _servo(offset, hysteresis=0.8e-3, step=0.25e-3, delay=3, clocks=118):
    """The deck's servo about a latch that flips at offset +- hysteresis / 2 and sees the
    servo's level delay clocks late, as the summer input lags the test current."""
    t = np.arange(0, clocks * 1e-9, 5e-12)
    clock = np.sin(2 * np.pi * 1e9 * t - np.pi / 2)
    edges = measure.crossings(t, clock, rising=True)
    servo, history, state = 0.0, [0.0] * delay, -1.0
    seen_levels, states = [], []
    for edge in edges:
        seen = history[-delay]
        if seen > offset + hysteresis / 2:
            state = 1.0
        elif seen < offset - hysteresis / 2:
            state = -1.0
        seen_levels.append(seen)
        states.append(state)
        servo -= (0.5e-3 if edge < 56e-9 else step) * state
        history.append(servo)
    level = np.zeros_like(t)
    output = np.zeros_like(t)
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < edges.size else t[-1] + 1
        level[(t >= edge - 0.5e-9) & (t < following - 0.5e-9)] = seen_levels[index]
        output[(t >= edge + 0.1e-9) & (t < following + 0.1e-9)] = 0.2 * states[index]
    return t, clock, level, output


def test_servo_offset_reads_the_flip_point():
    for offset in (3.1e-3, -1.7e-3):
        for hysteresis in (0.4e-3, 0.8e-3):
            t, clock, level, output = _servo(offset, hysteresis)
            assert blocks.servo_offset(t, clock, level, output) == pytest.approx(offset, abs=0.15e-3)


def test_servo_offset_fails_without_a_flip_or_with_a_moving_level():
    # an offset beyond what the servo reaches leaves one decision
    t, clock, level, output = _servo(40e-3)
    with pytest.raises(measure.MeasureError):
        blocks.servo_offset(t, clock, level, output)
    # a level still ramping through the window
    t, clock, level, output = _servo(1e-3)
    ramp = level + 1e-4 * (t / 1e-9)
    with pytest.raises(measure.MeasureError):
        blocks.servo_offset(t, clock, ramp, output)
    with pytest.raises(measure.MeasureError):
        blocks.servo_offset(t, clock, level[:-10], output)


def test_held_average_takes_pulses_after_equal_data():
    # 1 mA for half a period is 0.5 mA average; the pulses after a change carry 10% less
    full, changed = 0.5e-12, 0.45e-12
    charges = [full, full, full, -changed, -full, -full, changed, full]
    assert blocks.held_average(charges, 1e-9) == pytest.approx(0.5e-3)
    assert blocks.held_average([-c for c in charges], 1e-9) == pytest.approx(0.5e-3)
    with pytest.raises(measure.MeasureError):
        blocks.held_average([full, -full, full, -full, full], 1e-9)
    with pytest.raises(measure.MeasureError):
        blocks.held_average(charges, 0.0)

