# =============================================================================
# flow.py      OpenROAD flow of wake_seq, its timing and violations
# =============================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bpdsm import logic  # noqa: E402
from bpdsm.logic import LogicError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
STEP = "ihp-sg13g2/wake_seq/base"
DRC_DECK = "platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc"


def run(command, log):
    """Run a tool into its log, failing on a non-zero exit."""
    # Yosys's abc can hang where TERM is unset and TMPDIR is long, as in CI.
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=WORK, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited {result.returncode}, see {log}")
    return Path(log).read_text()


def read(path):
    if not path.is_file():
        raise LogicError(f"the flow wrote no {path}")
    return path.read_text()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise LogicError("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")

    # every run starts from the RTL
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"]
    run(make + ["finish"], WORK / "flow.log")

    # The deck's global density rules hold for the whole filled chip, not for a
    # block inside the macro, so they are switched off by the deck's own variable.
    results, reports, logs = (WORK / folder / STEP for folder in ("results", "reports", "logs"))
    drc_report = reports / "6_drc_block.lyrdb"
    run(["klayout", "-zz", "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={drc_report}",
         "-rd", "densityRules=false", "-r", f"{flow_home}/{DRC_DECK}"], WORK / "drc.log")

    timing = logic.read_timing(run(make + ["run", f"RUN_SCRIPT={ROOT / 'flow' / 'timing.tcl'}"],
                                   WORK / "timing.log"))
    routed = logic.routed_violations(read(logs / "5_2_route.json"))
    drc = logic.drc_items(read(drc_report))

    for scene in logic.SCENES:
        print(f"{scene}: setup slack {timing[('setup', scene)]:.4f} ns, hold slack {timing[('hold', scene)]:.4f} ns")
    print(f"detailed route violations {routed}, DRC items {drc}")
    print(f"setup_slack_ns = {logic.worst_slack(timing, 'setup'):.4f}")
    print(f"hold_slack_ns = {logic.worst_slack(timing, 'hold'):.4f}")
    print(f"derate_pct = {logic.derate_pct(timing):.2f}")
    print(f"route_violations = {routed + drc}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
