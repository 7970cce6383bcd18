# =============================================================================
# dac_post.py      DAC settling from the dac deck's waveforms
# =============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bpdsm import bench, measure, spice  # noqa: E402

START = 40e-9      # ten pulses after the reset is released
HALF = 0.5e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = spice.read_wrdata(folder / "dac_wave.txt", ["ck", "i1", "i2"])
    t = data["scale"]
    times = {}
    # the pulse starts at the falling clock edge and returns to zero at the rising one
    falling = [e for e in measure.crossings(t, data["ck"], rising=False)
               if START < e and e + 2 * HALF < t[-1]]
    if len(falling) < 8:
        raise measure.MeasureError(f"only {len(falling)} pulses to measure")
    for dac in ("i1", "i2"):
        for edge in falling:
            pulse = measure.settle_time(t, data[dac], edge, HALF)
            times[f"{dac} start {edge * 1e9:.2f} ns"] = pulse
            level = data[dac][(t > edge + 0.9 * HALF) & (t < edge + HALF)].mean()
            times[f"{dac} return {edge * 1e9 + 0.5:.2f} ns"] = measure.settle_time(
                t, data[dac], edge + HALF, HALF, reference=level)
    for dac in ("i1", "i2"):
        name, value = measure.worst({k: v for k, v in times.items() if k.startswith(dac)})
        print(f"settle_{dac}_ps = {value * 1e12:.1f}")
    name, value = measure.worst(times)
    print(f"settle_ps = {value * 1e12:.1f}")
    print(f"worst edge: {name}")


if __name__ == "__main__":
    bench.run_bench(main, "dac")
