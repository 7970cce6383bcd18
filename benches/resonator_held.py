# =============================================================================
# resonator_held.py      trims found at 27 C and 2.5 V, held at the limits
# =============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bpdsm import bench, measure, tank, trim  # noqa: E402

import resonator  # noqa: E402

TRIM_CONDITION, CROSSINGS = tank.TRIM_CONDITION, tank.HELD_CROSSINGS
# The held ring ratio comes from the AC Q, over the span of the resonator bench's
# ring-down between its kick and its last 100 ns. That bench keeps the one 2 us
# ring-down of the trimmed tank as a transient.
RING_SPAN = resonator.RING_TIME - 100e-9


def describe(name):
    temp, vdd = next((t, v) for t, v in CROSSINGS if crossing_name(t, v) == name)
    return f"{temp:g} C and {vdd:g} V"


def crossing_name(temp, vdd):
    return tank.HeldCorner.label(temp, vdd)


def main():
    corner = bench.Corner()
    trimmed = tank.settled(corner, *TRIM_CONDITION)
    result = tank.trim_search(trimmed, log=lambda line: None)
    print(f"ctrim = {result.ctrim}")
    print(f"gtrim = {result.gtrim}")
    print(f"f_peak_trim_mhz = {result.f_peak_mhz:.3f}")
    print(f"q_trim = {result.q_eff:.1f}")

    figures = {}
    for temp, vdd in CROSSINGS:
        _, f_peak, q = tank.held(corner, result, temp, vdd)
        ratio = measure.ring_ratio_from_q(f_peak, q, RING_SPAN)
        name = crossing_name(temp, vdd)
        figures[name] = {"q": q, "ring_ratio": ratio,
                         "peak_error_pct": (f_peak / 1e6 / trim.TARGET_MHZ - 1) * 100}
        print(f"q_{name} = {q:.1f}")
        print(f"f_peak_{name}_mhz = {f_peak / 1e6:.3f}")
        print(f"ring_ratio_{name} = {ratio:.4f}")

    q_at, peak_at, ring_at = trim.worst_held(figures)
    print(f"held_q = {figures[q_at]['q']:.1f}")
    print(f"held_peak_error_pct = {figures[peak_at]['peak_error_pct']:.3f}")
    print(f"held_ring_ratio = {figures[ring_at]['ring_ratio']:.4f}")
    print(f"worst held Q at {describe(q_at)}, peak at {describe(peak_at)}, "
          f"ring at {describe(ring_at)}")


if __name__ == "__main__":
    bench.run_bench(main, "resonator_held")
