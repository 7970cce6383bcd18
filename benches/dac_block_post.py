# =============================================================================
# dac_block_post.py      DAC pulse settling on the drawn cell alone
# =============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bpdsm import bench, measure, spice  # noqa: E402

START = 36e-9      # 30 ns after enable, the tails within 2% of final at tt
HALF = 1e-9        # the deck clocks at 500 MHz
PULSES = 4         # two of each sign
# pulse heights: ten and two and a half times the 200 uA PTAT line
PEAK = {"i1": 2e-3, "i2": 0.5e-3}

# The switches follow the clock slope, so the current moves before the clock
# crossing. Each window therefore opens LEAD ahead of its crossing, which keeps
# the next edge out of it, and LEAD is taken off the result.
LEAD = 0.1e-9


def settling(times, clock, currents, peaks):
    """Worst settling after the clock crossings, from the crossing: (name, seconds)."""
    times = np.asarray(times, dtype=float)
    falling = measure.crossings(times, clock, rising=False)
    falling = falling[(falling > START) & (falling + 2 * HALF < times[-1])]
    if len(falling) < PULSES:
        raise measure.MeasureError(f"only {len(falling)} pulses to measure")
    found = {}
    for dac, peak in peaks.items():
        pulses = measure.rz_pulse_settling(times, currents[dac], falling - LEAD, HALF, peak)
        for edge, (start, finish) in pulses.items():
            found[f"{dac} start {(edge + LEAD) * 1e9:.2f} ns"] = start - LEAD
            found[f"{dac} return {(edge + LEAD + HALF) * 1e9:.2f} ns"] = finish - LEAD
    return measure.worst(found)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_TEMP is not set") from None
    data = spice.read_wrdata(folder / "dac_block_wave.txt", ["ck", "i1", "i2"])
    scale = (temp + 273.15) / 300.15
    name, value = settling(data["scale"], data["ck"], data, {dac: peak * scale for dac, peak in PEAK.items()})
    print(f"settle_ps = {value * 1e12:.1f}")
    print(f"worst edge: {name}")


if __name__ == "__main__":
    bench.run_bench(main, "dac_block")
