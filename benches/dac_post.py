# =============================================================================
# dac_post.py      DAC settling, hold margin and loop delay
# =============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bpdsm import bench, measure, spice  # noqa: E402

START = 40e-9      # 34 ns after enable, the tails within 1% of final at tt
PERIOD = bench.PERIOD
HALF = PERIOD / 2
WAVES = ["ck", "lat", "dck", "q", "i1", "i2"]
# pulse heights: ten and two and a half times the 200 uA PTAT line
PEAK = {"i1": 2e-3, "i2": 0.5e-3}


def ptat_peaks(temp_c):
    scale = (temp_c + 273.15) / 300.15
    return {dac: peak * scale for dac, peak in PEAK.items()}


def pulse_times(t, current, idac, window):
    """Starts and ends of the pulses, where |i| crosses half of Idac."""
    magnitude = np.abs(current)
    starts = measure.crossings(t, magnitude, rising=True, level=idac / 2)
    ends = measure.crossings(t, magnitude, rising=False, level=idac / 2)
    inside = lambda edges: edges[(edges > window[0]) & (edges < window[1])]  # noqa: E731
    return inside(starts), inside(ends)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_TEMP is not set") from None
    data = spice.read_wrdata(folder / "dac_wave.txt", WAVES)
    t = data["scale"]
    idac = ptat_peaks(temp)

    # settling from the clock pins: each pulse starts at a falling edge
    falling = measure.crossings(t, data["ck"], rising=False)
    falling = falling[(falling > START) & (falling + 2 * HALF < t[-1])]
    if len(falling) < 8:
        raise measure.MeasureError(f"only {len(falling)} pulses to measure")
    times = {}
    for dac in ("i1", "i2"):
        pulses = measure.rz_pulse_settling(t, data[dac], falling, HALF, idac[dac])
        for edge, (start, finish) in pulses.items():
            times[f"{dac} start {edge * 1e9:.2f} ns"] = start
            times[f"{dac} return {(edge + HALF) * 1e9:.2f} ns"] = finish
        name, value = measure.worst({k: v for k, v in times.items() if k.startswith(dac)})
        print(f"settle_{dac}_ps = {value * 1e12:.1f}")
    name, value = measure.worst(times)
    print(f"settle_ps = {value * 1e12:.1f}")
    print(f"worst edge: {name}")

    # DAC1 current left in the return-to-zero half, read over its last 40%, for the model
    residue = {}
    for edge in falling:
        quiet = (t > edge + HALF + 0.6 * HALF) & (t < edge + 2 * HALF)
        residue[f"{edge * 1e9:.2f} ns"] = abs(data["i1"][quiet].mean()) / idac["i1"]
    name, value = measure.worst(residue)
    print(f"rz_residue_dac1_pct = {value * 100:.3f}")

    # timing against the latch clock edge that samples
    window = (falling[0], falling[-1] + 2 * HALF)
    sampling = measure.crossings(t, data["lat"], rising=True)
    delays, ends = {}, {}
    for dac in ("i1", "i2"):
        starts, ends[dac] = pulse_times(t, data[dac], idac[dac], window)
        delays[dac] = measure.loop_delays(sampling, starts, PERIOD)
    hold = measure.hold_margins(sampling, ends["i2"], PERIOD)
    print(f"hold_margin_ps = {hold.min() * 1e12:.1f}")
    print(f"loop_delay_ps = {delays['i1'].mean() * 1e12:.1f}")
    print(f"loop_delay_dac2_ps = {delays['i2'].mean() * 1e12:.1f}")

    # the slave must not change the data while either pulse is still on
    changes = np.sort(np.concatenate([measure.crossings(t, data["q"], rising=True),
                                      measure.crossings(t, data["q"], rising=False)]))
    changes = changes[(changes > window[0]) & (changes < window[1])]
    if changes.size == 0:
        raise measure.MeasureError("the comparator output never changes")
    all_ends = np.concatenate(list(ends.values()))
    margin = [change - _latest_near(all_ends, change, PERIOD / 4) for change in changes]
    print(f"data_margin_ps = {min(margin) * 1e12:.1f}")


def _latest_near(edges, instant, span):
    near = edges[np.abs(edges - instant) < span]
    if near.size == 0:
        raise measure.MeasureError(f"no pulse ends near the data change at {instant * 1e9:.3f} ns")
    return near.max()


if __name__ == "__main__":
    bench.run_bench(main, "dac")
