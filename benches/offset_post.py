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
DECISIONS = 195


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = spice.read_wrdata(folder / "offset_wave.txt", ["clk", "doutp", "doutn", "doutp2", "doutn2", "ramp"])
    t = data["scale"]
    edges, reads = loop.sample_instants(t, data["clk"], RAMP_START, DECISIONS)
    # the master samples at the rising edge, so that is where the input is read
    levels = np.interp(edges, t, data["ramp"])
    for name, (positive, negative) in [("offset_mv", ("doutp", "doutn")),
                                       ("offset_cmp_mv", ("doutp2", "doutn2"))]:
        bits = measure.bits_from_cml(t, data[positive], data[negative], reads)
        print(f"{name} = {1e3 * measure.flip_point(levels, bits):.4f}")


if __name__ == "__main__":
    bench.run_bench(main, "offset")
