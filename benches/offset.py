# =============================================================================
# offset.py      offset from the summer input to the decision, and the comparator's
# =============================================================================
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
