# =============================================================================
# offset_post.py      offsets from the offset deck's input ramps
# =============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bpdsm import bench, loop, measure, spice  # noqa: E402

RAMP_START = 50e-9
TURN = 114e-9
DECISIONS = 63


def offsets(folder):
    """Offset and hysteresis of the summer path and of the bare comparator, in mV."""
    data = spice.read_wrdata(Path(folder) / "offset_wave.txt", ["clk", "doutp", "doutn", "doutp2", "doutn2", "ramp"])
    t = data["scale"]
    up_edges, up_reads = loop.sample_instants(t, data["clk"], RAMP_START, DECISIONS)
    down_edges, down_reads = loop.sample_instants(t, data["clk"], TURN, DECISIONS)
    # the master samples at the rising edge, so that is where the input is read
    up_levels = np.interp(up_edges, t, data["ramp"])
    down_levels = np.interp(down_edges, t, data["ramp"])[::-1]
    figures = {}
    for name, (positive, negative) in [("offset", ("doutp", "doutn")),
                                       ("offset_cmp", ("doutp2", "doutn2"))]:
        up = measure.flip_point(up_levels, measure.bits_from_cml(t, data[positive], data[negative], up_reads))
        down_bits = measure.bits_from_cml(t, data[positive], data[negative], down_reads)[::-1]
        down = measure.flip_point(down_levels, down_bits)
        figures[f"{name}_mv"] = 1e3 * (up + down) / 2
        figures[f"{name}_hysteresis_mv"] = 1e3 * (up - down)
    return figures


def main():
    for name, value in offsets(os.environ.get("SIGNOFF_DIR", ".")).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    bench.run_bench(main, "offset")
