# =============================================================================
# trim.py      resonator trim search
# =============================================================================
"""Choice of the ctrim and gtrim codes from measured peaks and signed Q."""

import numpy as np

from .measure import MeasureError

TARGET_MHZ = 250.0
TARGET_Q = 250.0


def pick_ctrim(peaks_mhz, target=TARGET_MHZ):
    """The ctrim code whose peak lies nearest the target frequency."""
    _check_codes(peaks_mhz, 16, "ctrim")
    errors = {code: abs(peak - target) for code, peak in peaks_mhz.items()}
    return min(errors, key=lambda code: (errors[code], code))


def pick_gtrim(q_by_code, target=TARGET_Q):
    """The gtrim code whose signed Q lies nearest the target; unstable codes never win.

    Where every code oscillates, the least unstable one (largest |Q|) is returned, so
    that the bench reports its negative Q instead of stopping.
    """
    _check_codes(q_by_code, 8, "gtrim")
    stable = {code: q for code, q in q_by_code.items() if q > 0}
    if not stable:
        return max(q_by_code, key=lambda code: (abs(q_by_code[code]), -code))
    return min(stable, key=lambda code: (abs(stable[code] - target), code))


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
