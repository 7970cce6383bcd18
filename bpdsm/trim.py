# =============================================================================
# trim.py      resonator trim search
# =============================================================================
"""Choice of the ctrim and gtrim codes from measured peaks and signed Q."""

import numpy as np

from . import measure
from .measure import MeasureError

TARGET_MHZ = 250.0
# The held crossings move 1/Q by -0.00017 to +0.0035 (tt, codes held), so the trimmed
# 1/Q must lie within 0.00267 to 0.009 (Q 111 to 374). Half a gtrim step is up to
# 0.002, which leaves 0.0047 to 0.007 for the target. The loop prefers a high Q, so
# the target takes the high end, Q = 200.
Q_WINDOW = (80.0, 400.0)
TARGET_Q = 200.0


def pick_ctrim(peaks_mhz, target=TARGET_MHZ):
    """The ctrim code whose peak lies nearest the target frequency."""
    _check_codes(peaks_mhz, 16, "ctrim")
    errors = {code: abs(peak - target) for code, peak in peaks_mhz.items()}
    return min(errors, key=lambda code: (errors[code], code))


def pick_gtrim(q_by_code, target=TARGET_Q):
    """The gtrim code whose net conductance (1/Q) lies nearest that of the target Q.

    Unstable codes (negative Q) never win. Where every code oscillates, the least
    unstable one (largest |Q|) is returned, so that the bench reports its negative Q
    instead of stopping.
    """
    _check_codes(q_by_code, 8, "gtrim")
    if target <= 0:
        raise MeasureError("the Q target must be positive")
    stable = {code: q for code, q in q_by_code.items() if q > 0}
    if not stable:
        return max(q_by_code, key=lambda code: (abs(q_by_code[code]), -code))
    return min(stable, key=lambda code: (abs(1.0 / stable[code] - 1.0 / target), code))


def refined_peak(freqs, impedance):
    """Frequency of the |Z| maximum, refined by a parabola through the top three points."""
    freqs = np.asarray(freqs, dtype=float)
    magnitude = np.abs(np.asarray(impedance, dtype=complex))
    if freqs.ndim != 1 or freqs.size < 3 or magnitude.shape != freqs.shape:
        raise MeasureError("peak: garbled sweep")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(magnitude))):
        raise MeasureError("peak: sweep holds NaN or infinity")
    steps = np.diff(freqs)
    if np.any(steps <= 0) or not np.allclose(steps, steps[0], rtol=1e-6):
        raise MeasureError("peak: the sweep must rise in equal steps")
    top = int(np.argmax(magnitude))
    if top in (0, freqs.size - 1):
        raise MeasureError("peak: the maximum lies at the edge of the sweep")
    low, middle, high = magnitude[top - 1:top + 2]
    curvature = low - 2 * middle + high
    shift = 0.5 * (low - high) / curvature if curvature != 0 else 0.0
    return float(freqs[top] + shift * steps[0])


def q_margin(q, window=Q_WINDOW):
    """Distance of a signed Q inside the window, in net conductance (1/Q); negative outside."""
    if not np.isfinite(q) or q == 0:
        raise MeasureError(f"Q of {q}")
    low, high = window
    conductance = 1.0 / q
    return min(conductance - 1.0 / high, 1.0 / low - conductance)


def worst_held(figures):
    """Names of the conditions whose Q, peak error and ring ratio come nearest their limits.

    figures maps a condition to its q, peak_error_pct and ring_ratio.
    """
    if not figures:
        raise MeasureError("no held conditions")
    try:
        q = {name: -q_margin(values["q"]) for name, values in figures.items()}
        peak = {name: abs(values["peak_error_pct"]) for name, values in figures.items()}
        ring = {name: values["ring_ratio"] for name, values in figures.items()}
    except KeyError as error:
        raise MeasureError(f"held figures lack {error}") from None
    return measure.worst(q)[0], measure.worst(peak)[0], measure.worst(ring)[0]


def bits(code, width):
    """Binary digits of a code, least significant first."""
    if not 0 <= code < 2 ** width:
        raise MeasureError(f"code {code} does not fit {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def _check_codes(table, count, name):
    if sorted(table) != list(range(count)):
        raise MeasureError(f"{name}: expected codes 0 to {count - 1}, got {sorted(table)}")
    for code, value in table.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} code {code}: not a number")
