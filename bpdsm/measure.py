# =============================================================================
# measure.py      waveform measurements of the modulator benches
# =============================================================================
"""Tone fit, SNDR, resonance, settling, ring-down and full-scale measurements."""

import numpy as np


class MeasureError(ValueError):
    """A measurement whose input is missing, garbled or out of its range."""


def _vector(values, name, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name}: expected a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds NaN or infinity")
    if length is not None and array.size != length:
        raise MeasureError(f"{name}: {array.size} points against {length}")
    return array


# -----------------------------------------------------------------------------
# Tone fit and SNDR
# -----------------------------------------------------------------------------
def tone_fit(times, samples, frequency):
    """Least-squares amplitude and phase of a tone of known frequency (with offset)."""
    times = _vector(times, "times")
    samples = _vector(samples, "samples", times.size)
    if frequency <= 0:
        raise MeasureError("tone frequency must be positive")
    if times.size < 4:
        raise MeasureError("too few samples for a tone fit")
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    (cos_part, sin_part, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(cos_part, sin_part)), float(np.arctan2(-sin_part, cos_part))


def tone_dbfs(times, bits, frequency):
    """Fitted tone of a +-1 bitstream in dB relative to full scale (amplitude 1)."""
    amplitude, _ = tone_fit(times, bits, frequency)
    if amplitude <= 0:
        raise MeasureError("no tone found")
    return 20 * np.log10(amplitude)


def sndr_db(bits, sample_rate, tone, band, tone_bins=3):
    """SNDR of a bitstream in a band around a tone, from a Blackman-windowed FFT."""
    bits = _vector(bits, "bits")
    low, high = band
    if not low < tone < high:
        raise MeasureError("the tone lies outside the band")
    if bits.size < 256:
        raise MeasureError("too few samples for an SNDR")
    window = np.blackman(bits.size)
    power = np.abs(np.fft.rfft((bits - bits.mean()) * window)) ** 2
    freqs = np.fft.rfftfreq(bits.size, 1 / sample_rate)
    in_band = (freqs >= low) & (freqs <= high)
    if in_band.sum() < 4 * tone_bins:
        raise MeasureError("the band holds too few FFT bins")
    centre = int(np.argmin(np.abs(freqs - tone)))
    signal_bins = np.zeros_like(in_band)
    signal_bins[max(centre - tone_bins, 0):centre + tone_bins + 1] = True
    # the signal bins take the band's mean noise density in place of their own
    density = power[in_band & ~signal_bins].mean()
    if density <= 0:
        raise MeasureError("no noise in the band")
    signal = power[signal_bins].sum() - density * signal_bins.sum()
    if signal <= 0:
        raise MeasureError("no tone above the noise")
    return float(10 * np.log10(signal / (density * in_band.sum())))


# -----------------------------------------------------------------------------
# Bitstream from the comparator outputs
# -----------------------------------------------------------------------------
def bits_from_cml(times, positive, negative, sample_times):
    """+-1 decisions of a differential CML output read at the given instants."""
    times = _vector(times, "times")
    difference = _vector(positive, "positive", times.size) - _vector(negative, "negative", times.size)
    sample_times = _vector(sample_times, "sample_times")
    if sample_times.min() < times[0] or sample_times.max() > times[-1]:
        raise MeasureError("sample instants outside the waveform")
    levels = np.interp(sample_times, times, difference)
    return np.where(levels > 0, 1.0, -1.0)


def crossings(times, signal, rising=True, level=0.0):
    """Interpolated times where a signal crosses a level in one direction."""
    times = _vector(times, "times")
    signal = _vector(signal, "signal", times.size) - level
    if rising:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return times[index] + fraction * (times[index + 1] - times[index])


# -----------------------------------------------------------------------------
# Resonance
# -----------------------------------------------------------------------------
def resonance(freqs, impedance):
    """Peak frequency and signed Q of a tank from its complex AC impedance.

    Q is the peak over the -3 dB width of |Z|. Its sign is that of the real part of Z at
    the peak: a tank whose net conductance is negative shows a phase near 180 degrees.
    """
    freqs = _vector(freqs, "freqs")
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != freqs.shape or not np.all(np.isfinite(impedance)):
        raise MeasureError("impedance: garbled or of another length than freqs")
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("freqs must rise")
    magnitude = np.abs(impedance)
    top = int(np.argmax(magnitude))
    if top in (0, freqs.size - 1):
        raise MeasureError("the peak lies at the edge of the sweep")
    # parabolic refinement of the peak
    y0, y1, y2 = magnitude[top - 1:top + 2]
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2) if (y0 - 2 * y1 + y2) != 0 else 0.0
    f_peak = freqs[top] + shift * (freqs[top + 1] - freqs[top - 1]) / 2
    half = magnitude[top] / np.sqrt(2)
    below = np.nonzero(magnitude[:top] < half)[0]
    above = np.nonzero(magnitude[top:] < half)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("the sweep does not reach the -3 dB points")
    i = below[-1]
    f_low = np.interp(half, [magnitude[i], magnitude[i + 1]], [freqs[i], freqs[i + 1]])
    j = top + above[0]
    f_high = np.interp(half, [magnitude[j], magnitude[j - 1]], [freqs[j], freqs[j - 1]])
    q = f_peak / (f_high - f_low)
    sign = 1.0 if impedance[top].real >= 0 else -1.0
    return float(f_peak), float(sign * q)


def ring_ratio(times, signal, kick_window=20e-9, tail_window=100e-9, least_kick=5e-3):
    """Amplitude in the last tail_window over the amplitude just after the kick, each about its mean."""
    times = _vector(times, "times")
    signal = _vector(signal, "signal", times.size)
    if times[-1] - times[0] < kick_window + tail_window:
        raise MeasureError("ring-down too short")
    # each window's own mean is removed, so that a DC offset of the tank is not read as ringing
    first = signal[times <= times[0] + kick_window]
    last = signal[times >= times[-1] - tail_window]
    start = np.abs(first - first.mean()).max()
    if start < least_kick:
        raise MeasureError(f"no kick: {start * 1e3:.2f} mV after the start")
    tail = np.abs(last - last.mean()).max()
    return float(tail / start)


def ring_ratio_from_q(frequency, q, span):
    """Ring ratio that a tank of signed Q reaches after span, from its envelope.

    A stable tank decays as exp(-pi f t / Q). A negative Q grows at the same rate,
    so its ratio exceeds 1. The exponent is capped at 50 so that a tank at the
    boundary still gives a number.
    """
    if not (np.isfinite(frequency) and np.isfinite(q) and frequency > 0 and q != 0 and span > 0):
        raise MeasureError(f"no ring ratio for f {frequency:g}, Q {q:g}, span {span:g}")
    return float(np.exp(min(50.0, -np.pi * frequency * span / q)))


# -----------------------------------------------------------------------------
# Settling and DAC timing
# -----------------------------------------------------------------------------
def _final(t, y, end, window, final_span):
    return y[t >= end - final_span * window].mean()


def settle_time(times, signal, edge, window, tolerance=0.02, final_span=0.1, reference=None):
    """Time from an edge until a signal stays within tolerance of its final value.

    The final value is the mean over the last final_span of the window. The band is
    tolerance times the size of that final value, or of reference where the signal
    returns to zero. A signal that never leaves its band has no step in the window,
    which fails.
    """
    times = _vector(times, "times")
    signal = _vector(signal, "signal", times.size)
    end = edge + window
    if edge < times[0] or end > times[-1]:
        raise MeasureError("settling window outside the waveform")
    inside = (times >= edge) & (times <= end)
    if inside.sum() < 10:
        raise MeasureError("too few points in the settling window")
    t, y = times[inside], signal[inside]
    final = _final(t, y, end, window, final_span)
    scale = abs(final) if reference is None else abs(reference)
    if scale == 0:
        raise MeasureError("no step size to settle against")
    band = tolerance * scale
    outside = np.nonzero(np.abs(y - final) > band)[0]
    if outside.size == 0:
        raise MeasureError(f"no step after {edge * 1e9:.3f} ns: the signal never leaves its band")
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError("never settles inside the window")
    # interpolate the last exit from the band
    y0, y1 = abs(y[last] - final), abs(y[last + 1] - final)
    fraction = (y0 - band) / (y0 - y1) if y0 != y1 else 0.0
    return float(t[last] + fraction * (t[last + 1] - t[last]) - edge)


def rz_pulse_settling(times, current, edges, half, idac, pulse_tolerance=0.1,
                      zero_tolerance=0.02, final_span=0.1):
    """Settling of return-to-zero pulses that start at the given edges.

    Each pulse must settle within 2% of its level, and the level must lie within
    pulse_tolerance of idac in magnitude. Each return-to-zero half must settle within
    zero_tolerance of idac around zero, and end there. Returns {edge: (start, return)}.
    """
    times = _vector(times, "times")
    current = _vector(current, "current", times.size)
    edges = _vector(edges, "edges")
    if idac <= 0:
        raise MeasureError("idac must be positive")
    result = {}
    for edge in edges:
        inside = (times >= edge) & (times <= edge + half)
        level = _final(times[inside], current[inside], edge + half, half, final_span)
        if abs(abs(level) - idac) > pulse_tolerance * idac:
            raise MeasureError(f"pulse at {edge * 1e9:.3f} ns reaches {abs(level) * 1e3:.4f} mA "
                               f"against {idac * 1e3:.4f} mA")
        start = settle_time(times, current, edge, half, final_span=final_span)
        finish = settle_time(times, current, edge + half, half, tolerance=zero_tolerance,
                             final_span=final_span, reference=idac)
        inside = (times >= edge + half) & (times <= edge + 2 * half)
        rest = _final(times[inside], current[inside], edge + 2 * half, half, final_span)
        if abs(rest) > zero_tolerance * idac:
            raise MeasureError(f"return-to-zero half after {edge * 1e9:.3f} ns ends at "
                               f"{rest * 1e3:.4f} mA, not zero")
        result[float(edge)] = (start, finish)
    if not result:
        raise MeasureError("no pulse to measure")
    return result


def _one_near(candidates, lower, upper, what):
    found = candidates[(candidates > lower) & (candidates < upper)]
    if found.size != 1:
        raise MeasureError(f"{found.size} {what} between {lower * 1e9:.3f} and {upper * 1e9:.3f} ns")
    return found[0]


def hold_margins(sampling_edges, pulse_ends, period):
    """Time from each sampling edge to the end of the pulse that spans it.

    Each pulse end is paired with the one sampling edge within a quarter period of it;
    a pulse that ends before the edge gives a negative margin.
    """
    sampling_edges = _vector(sampling_edges, "sampling_edges")
    pulse_ends = _vector(pulse_ends, "pulse_ends")
    return np.array([end - _one_near(sampling_edges, end - period / 4, end + period / 4,
                                     "sampling edges")
                     for end in pulse_ends])


def loop_delays(sampling_edges, pulse_starts, period):
    """Time from each sampling edge to the start of the DAC pulse that follows it."""
    sampling_edges = _vector(sampling_edges, "sampling_edges")
    pulse_starts = _vector(pulse_starts, "pulse_starts")
    return np.array([start - _one_near(sampling_edges, start - 0.75 * period,
                                       start - 0.25 * period, "sampling edges")
                     for start in pulse_starts])


# -----------------------------------------------------------------------------
# Offset
# -----------------------------------------------------------------------------
def full_scale(dac_current, effective_resistance):
    """Peak differential full-scale input: Idac times Reff, both in (ip - in) units."""
    if dac_current == 0 or effective_resistance <= 0:
        raise MeasureError("full scale needs a DAC current and a positive Reff")
    return abs(dac_current) * effective_resistance


def worst(values, larger_is_worse=True):
    """The worst entry of a name -> value mapping, as (name, value)."""
    if not values:
        raise MeasureError("nothing to pick the worst from")
    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name}: not a number")
    pick = max if larger_is_worse else min
    name = pick(values, key=values.get)
    return name, values[name]
