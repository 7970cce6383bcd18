# =============================================================================
# sequencer.py      Icarus bench and reset test of wake_seq
# =============================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bpdsm.logic import LogicError, bench_count  # noqa: E402

RTL = "rtl/wake_seq.sv"
MESSAGES = 20

# name, bench source, figure it prints
RUNS = [
    ("bench", "benches/wake_seq_tb.sv", "failures"),
    ("reset", "benches/wake_seq_reset_tb.sv", "unknown_outputs"),
]


def run(command, log):
    """Run a tool into its log, failing on a non-zero exit."""
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited {result.returncode}, see {log}")
    return Path(log).read_text()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/sequencer"))
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")

    figures = {}
    for name, source, figure in RUNS:
        image = folder / f"{name}.vvp"
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-Wall", "-o", str(image), RTL, source], folder / f"{name}_compile.log")
        text = run(["vvp", "-n", str(image)], folder / f"{name}.log")
        messages = [line for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
        for line in messages[:MESSAGES]:
            print(f"{name}: {line}")
        if len(messages) > MESSAGES:
            print(f"{name}: {len(messages) - MESSAGES} more in {folder / name}.log")
        figures[figure] = bench_count(text, figure)

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"sequencer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
