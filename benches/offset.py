# =============================================================================
# offset.py      offset from the summer input to the decision, and the comparator's
# =============================================================================
# Runs the slow input ramps of offset.sp at the corner (or mismatch sample) that
# signoff hands it, through the same function as the model bench, and prints the
# offsets and hysteresis of the summer path and of the bare comparator.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bpdsm import bench, blocks  # noqa: E402


def main():
    corner = bench.Corner()
    for name, value in blocks.offsets(corner).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    bench.run_bench(main, "offset")
