# =============================================================================
# bench.py      corner, decks and runs shared by the command benches
# =============================================================================
"""Corner, deck assembly and bench runs shared by the command benches."""

import os
import sys
from pathlib import Path

from . import measure, spice, trim

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "bpdsm_core.spice"
PARTS = ROOT / "benches" / "parts.inc"
SEQUENCER = ROOT / "benches" / "sequencer.inc"

CORE_PINS = ("vdda vss vddl inp inn clkp clkn ibias tankp tankn dout_p dout_n "
             "bias_on res_on dac_run ctrim0 ctrim1 ctrim2 ctrim3 gtrim0 gtrim1 gtrim2").split()
CORE_LINE = "xcore " + " ".join(CORE_PINS) + " bpdsm_core"

PERIOD = 1e-9
OPTIONS = ".option method=gear reltol=1e-4 klu"


class Corner:
    """The corner that signoff hands a command bench through its environment."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vddl = float(os.environ["SIGNOFF_VDDL"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            # set only in a fixed-seed mismatch sample
            self.sample = os.environ.get("SIGNOFF_SEED", "") != ""
        except (KeyError, ValueError) as error:
            raise spice.SimulationError(f"corner environment incomplete: {error}") from None
        self.header = spice.header_lines()


def run_bench(main, name):
    """Run a command bench, exiting non-zero with a one-line reason when it fails."""
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def include(path):
    """Text of an include file, with $ROOT set and its project includes inlined.

    Inlining keeps each deck one file in its run folder, as signoff's own decks are.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            lines.append(include(ROOT / words[1][len("$ROOT/"):]))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def deck(corner, title, body, control, parameters=None, options=OPTIONS):
    """A whole deck: header, core, bench parts, the bench's own lines and control."""
    params = {"vin_amp": 0.0, "fin": 251e6, "t_en": 10e-9, "ck_amp": 0.1, "t_ramp": 20e-9, "on_start": 0, "logic": 1,
              "c0": 0, "c1": 0, "c2": 0, "c3": 0, "g0": 0, "g1": 0, "g2": 0}
    params.update(parameters or {})
    lines = [f"* {title}", *corner.header, options, include(CORE),
             ".param " + " ".join(f"{k}={v:g}" for k, v in params.items()),
             *body, ".control", "set num_threads=1", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def trim_parameters(ctrim, gtrim):
    names = {f"c{i}": b for i, b in enumerate(trim.bits(ctrim, 4))}
    names.update({f"g{i}": b for i, b in enumerate(trim.bits(gtrim, 3))})
    return names
