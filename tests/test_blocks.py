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
# Offset bisection
# -----------------------------------------------------------------------------
def _bisection_log(summer_flip, bare_flip, steps=blocks.OFFSET_STEPS):
    """Trial lines of a latch that decides +1 above its flip, bisected as the deck does."""
    lines = []
    spans = {"summer": blocks.OFFSET_SPAN, "bare": blocks.BARE_SPAN}
    flips = {"summer": summer_flip, "bare": bare_flip}
    bounds = {path: [-span / 2, span / 2] for path, span in spans.items()}
    for k in range(steps):
        for path in ("summer", "bare"):
            low, high = bounds[path]
            mid = (low + high) / 2
            output = 0.3 if mid > flips[path] else -0.3
            lines.append(f"trial {path} {k} {mid:.9e} {output:g}")
            bounds[path] = [low, mid] if output > 0 else [mid, high]
    return "\n".join(lines) + "\n"


def test_trials_and_flip_of_each_path():
    found = blocks.trials(_bisection_log(3.1e-3, -11.3e-3))
    summer = measure.bisected_flip(*found["summer"])
    bare = measure.bisected_flip(*found["bare"])
    # 32 mV and 48 mV halved 10 times
    assert summer[0] == pytest.approx(3.1e-3, abs=31e-6) and summer[1] == pytest.approx(32e-3 / 1024)
    assert bare[0] == pytest.approx(-11.3e-3, abs=47e-6) and bare[1] == pytest.approx(48e-3 / 1024)
    # the paths are not swapped
    found = blocks.trials(_bisection_log(-11.3e-3, 3.1e-3))
    assert measure.bisected_flip(*found["summer"])[0] == pytest.approx(-11.3e-3, abs=31e-6)


def test_flip_outside_the_span_or_garbled_fails():
    found = blocks.trials(_bisection_log(20e-3, 0.0))
    with pytest.raises(measure.MeasureError):
        measure.bisected_flip(*found["summer"])
    with pytest.raises(measure.MeasureError):
        blocks.trials("trial summer 0 1.0e-3 abc\n")
    assert blocks.trials("no trials here\n") == {}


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

