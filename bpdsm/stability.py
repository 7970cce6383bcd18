# =============================================================================
# stability.py      loop gain, margins and settling of local loops
# =============================================================================
"""Loop gain of a broken local loop, its margins, and the settling of a bias node."""

import numpy as np

from .measure import MeasureError


class NoCrossing(MeasureError):
    """A loop whose gain never reaches 0 dB: it does not regulate and has no margin."""

    def __init__(self, message, low_frequency_db):
        super().__init__(message)
        self.low_frequency_db = low_frequency_db


def _real(values, name, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name}: expected a 1-D array of at least two points")
    if length is not None and array.size != length:
        raise MeasureError(f"{name}: {array.size} points against {length}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds NaN or infinity")
    return array


def _spectrum(values, name, length):
    array = np.asarray(values, dtype=complex)
    if array.ndim != 1 or array.size != length:
        raise MeasureError(f"{name}: expected {length} points")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds NaN or infinity")
    return array


# -----------------------------------------------------------------------------
# Double injection
# -----------------------------------------------------------------------------
def middlebrook(v_drive, v_load, i_series):
    """Loop gain from Middlebrook's double injection at one break.

    The break holds a series source from the driving side (v_drive) to the load side
    (v_load), and a unit current injected into the driving side. v_drive and v_load are
    node voltages of the voltage-injection run; i_series is the current into the
    load-side terminal of the series source in the current-injection run. A loop with
    negative feedback reads positive at low frequency.
    """
    v_drive = np.asarray(v_drive, dtype=complex)
    count = v_drive.size
    v_drive = _spectrum(v_drive, "v_drive", count)
    v_load = _spectrum(v_load, "v_load", count)
    i_series = _spectrum(i_series, "i_series", count)
    if np.any(v_load == 0) or np.any(i_series == 0):
        raise MeasureError("the injection reached no node: zero response at the break")

    voltage_ratio = -v_drive / v_load
    # current into the load side is -i_series, the rest of the unit current goes back
    current_ratio = (1 + i_series) / -i_series
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("double injection is singular at some frequency")
    return (voltage_ratio * current_ratio - 1) / denominator


# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------
def _interpolate(x, y, index, target):
    """x where y crosses target between samples index and index + 1 (log x)."""
    y0, y1 = y[index], y[index + 1]
    fraction = (target - y0) / (y1 - y0)
    log_x = np.log10(x[index]) + fraction * (np.log10(x[index + 1]) - np.log10(x[index]))
    return 10 ** log_x


def margins(freqs, loop):
    """Unity-gain crossings with their phase margins, gain margin and low-frequency gain.

    Returns a dictionary: crossings (list of (frequency, phase margin in degrees)),
    phase_margin_deg (worst of them), gain_margin_db (smallest over the -180 degree
    crossings, None when the phase never gets there) and low_frequency_db (at the first
    frequency). A loop whose gain never reaches 0 dB has no phase margin and raises, as
    does a loop that is positive feedback at low frequency.
    """
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size < 3 or not np.all(np.isfinite(freqs)):
        raise MeasureError("freqs: expected at least three finite points")
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise MeasureError("freqs must be positive and rise")
    loop = _spectrum(loop, "loop", freqs.size)
    if np.any(loop == 0):
        raise MeasureError("loop gain is zero at some frequency")

    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # a regulating loop starts near 0 degrees, not near +-180
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain phase {phase[0]:.0f} deg at {freqs[0]:g} Hz: "
                           "positive feedback or a wrong break sign")
    phase -= 360 * np.round(phase[0] / 360)

    crossings = []
    for index in np.nonzero(np.sign(gain_db[:-1]) != np.sign(gain_db[1:]))[0]:
        if gain_db[index] == 0 and index > 0:
            continue
        frequency = _interpolate(freqs, gain_db, index, 0.0)
        fraction = np.log10(frequency / freqs[index]) / np.log10(freqs[index + 1] / freqs[index])
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((float(frequency), float(180 + angle)))
    if not crossings:
        raise NoCrossing(f"loop gain never reaches 0 dB ({gain_db.min():.1f} to "
                         f"{gain_db.max():.1f} dB): the loop does not regulate", float(gain_db[0]))

    gain_margins = []
    for turn in (-180, -540, -900):
        shifted = phase - turn
        for index in np.nonzero(np.sign(shifted[:-1]) != np.sign(shifted[1:]))[0]:
            frequency = _interpolate(freqs, shifted, index, 0.0)
            gain_margins.append(float(-np.interp(np.log10(frequency), np.log10(freqs), gain_db)))

    return {
        "crossings": crossings,
        "phase_margin_deg": min(margin for _, margin in crossings),
        "gain_margin_db": min(gain_margins) if gain_margins else None,
        "low_frequency_db": float(gain_db[0]),
    }


# -----------------------------------------------------------------------------
# Settling of a bias node
# -----------------------------------------------------------------------------
def settled_after(times, signal, start, tolerance, final_window):
    """Time from start until a signal stays within tolerance (absolute) of its final value.

    The final value is the mean over the last final_window. Its two halves must agree
    within a fifth of the tolerance, so a node still moving at the end fails.
    """
    times = _real(times, "times")
    signal = _real(signal, "signal", times.size)
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times must rise")
    if tolerance <= 0 or final_window <= 0:
        raise MeasureError("tolerance and final window must be positive")
    if not times[0] <= start < times[-1] - final_window:
        raise MeasureError("start lies outside the waveform or inside its final window")

    tail = times >= times[-1] - final_window
    middle = times[-1] - final_window / 2
    first, second = signal[tail & (times < middle)], signal[tail & (times >= middle)]
    if first.size < 2 or second.size < 2:
        raise MeasureError("too few points in the final window")
    if abs(first.mean() - second.mean()) > tolerance / 5:
        raise MeasureError(f"not settled: the final window moves by "
                           f"{abs(first.mean() - second.mean()) * 1e3:.2f} mV")
    final = signal[tail].mean()

    after = times >= start
    outside = np.nonzero(after & (np.abs(signal - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError("never settles inside the waveform")
    # interpolate the last exit from the band
    y0, y1 = abs(signal[last] - final), abs(signal[last + 1] - final)
    fraction = (y0 - tolerance) / (y0 - y1) if y0 != y1 else 0.0
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


# -----------------------------------------------------------------------------
# Crossed corner headers
# -----------------------------------------------------------------------------
PASSIVE_LIBRARIES = {"cornerres.lib": "res", "cornercap.lib": "cap", "cornerhbt.lib": "hbt"}
OPPOSITE = {"bcs": "wcs", "wcs": "bcs"}


def _passive_lines(text):
    """Index, file, prefix and extreme of the resistor, capacitor and HBT .lib lines."""
    found = {}
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if len(words) != 3 or words[0].lower() != ".lib":
            continue
        kind = PASSIVE_LIBRARIES.get(words[1].replace("\\", "/").rsplit("/", 1)[-1].lower())
        if kind is None:
            continue
        if kind in found:
            raise MeasureError(f"the header selects the {kind} library twice")
        parts = words[2].lower().split("_")
        if parts[0] != kind or len(parts) not in (2, 3) or parts[1] not in ("typ", "bcs", "wcs") \
                or parts[2:] not in ([], ["mismatch"]):
            raise MeasureError(f"unknown {kind} section {words[2]!r} in the header")
        found[kind] = (index, words[1], parts)
    missing = sorted(set(PASSIVE_LIBRARIES.values()) - set(found))
    if missing:
        raise MeasureError(f"the header selects no {', '.join(missing)} library")
    return found


def passive_corner(text):
    """The extreme (typ, bcs or wcs) shared by a header's resistors, capacitors and HBTs."""
    extremes = {parts[1] for _, _, parts in _passive_lines(text).values()}
    if len(extremes) != 1:
        raise MeasureError(f"the header mixes passive corners: {', '.join(sorted(extremes))}")
    return extremes.pop()


def crossed_header(text):
    """A corner header with its resistor, capacitor and HBT sections moved to the
    opposite extreme (bcs to wcs and back), MOS, supply and temperature kept."""
    extreme = passive_corner(text)
    if extreme not in OPPOSITE:
        raise MeasureError(f"a {extreme} header has no opposite passive corner")
    lines = text.splitlines()
    for kind, (index, path, parts) in _passive_lines(text).items():
        section = "_".join([kind, OPPOSITE[extreme], *parts[2:]])
        lines[index] = f".lib {path} {section}"
    return "\n".join(lines) + "\n"
