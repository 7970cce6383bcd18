# =============================================================================
# loop.py      whole-loop waveform analysis
# =============================================================================
"""Valid time, sampling instants, settle check, pin level and power of a loop run."""

import numpy as np

from . import measure
from .measure import MeasureError

PERIOD = 1e-9
# the slave output is read 0.75 T after the rising clock edge that samples
READ_DELAY = 0.75 * PERIOD

# power-up of the loop bench: both supplies ramp together, enable waits for the
# power-down settle check over two windows
RAMP = 20e-9
ENABLE = 120e-9
SETTLE_WINDOW = 10e-9
STOP = 585e-9
BANK = [f"xcore.xres.{side}{bit}" for bit in range(4) for side in "ab"]
WAVES = ["valid", "dout_p", "dout_n", "clk", "tank", "pins", "pins_cm", "idda", "iddl", *BANK]


def valid_time(times, valid, vddl):
    """First rise of valid through half the logic supply."""
    edges = measure.crossings(times, valid, rising=True, level=vddl / 2)
    if edges.size == 0:
        raise MeasureError("valid never rose")
    return float(edges[0])


def sample_instants(times, clock, start, count, delay=READ_DELAY):
    """Instants at which count decisions are read, delay after each rising clock edge
    that follows start."""
    edges = measure.crossings(times, clock, rising=True)
    edges = edges[edges > start][:count]
    if edges.size < count or edges[-1] + delay > times[-1]:
        raise MeasureError(f"only {edges.size} clocks after {start * 1e9:.1f} ns in the run")
    return edges, edges + delay


def window_mean(times, signal, start, stop):
    """Time average of a signal between start and stop."""
    times = measure._vector(times, "times")
    signal = measure._vector(signal, "signal", times.size)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError("averaging window outside the waveform")
    inside = (times >= start) & (times <= stop)
    if inside.sum() < 2:
        raise MeasureError("too few points in the averaging window")
    return float(np.trapezoid(signal[inside], times[inside]) / (times[inside][-1] - times[inside][0]))


def settled(times, signal, stop, window, tolerance, name):
    """Means over two windows that end at stop must agree within tolerance.

    Returns the later mean. Raises where the signal still moves.
    """
    early = window_mean(times, signal, stop - 2 * window, stop - window)
    late = window_mean(times, signal, stop - window, stop)
    if abs(late - early) > tolerance:
        raise MeasureError(f"{name} not settled: {early:.6g} then {late:.6g}")
    return late


def power(times, idda, iddl, vdd, vddl, start, stop):
    """Average power from both supplies between start and stop."""
    return vdd * window_mean(times, idda, start, stop) + vddl * window_mean(times, iddl, start, stop)


def pin_level_dbfs(times, pins, frequency, full_scale):
    """Fitted tone at the input pins, in dB relative to the full-scale peak."""
    if full_scale <= 0:
        raise MeasureError("full scale must be positive")
    amplitude, _ = measure.tone_fit(times, pins, frequency)
    if amplitude <= 0:
        raise MeasureError("no tone at the pins")
    return float(20 * np.log10(amplitude / full_scale))
