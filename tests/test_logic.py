# =============================================================================
# test_logic.py      sequencer bench readers and flow figures
# =============================================================================
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bpdsm import logic
from bpdsm.logic import LogicError

ROOT = Path(__file__).resolve().parent.parent


def timing_text(values):
    return "\n".join(f"timing {kind} {scene} {value}" for (kind, scene), value in values.items())


def timing_values(**changes):
    values = {("setup", "slow"): 5.0, ("setup", "fast"): 5.5, ("hold", "slow"): 0.44,
              ("hold", "fast"): 0.15, ("late", "slow"): 1.05, ("late", "fast"): 1.05,
              ("early", "slow"): 0.95, ("early", "fast"): 0.95}
    for key, value in changes.items():
        kind, scene = key.split("_")
        values[(kind, scene)] = value
    return values


# -----------------------------------------------------------------------------
# Bench counts
# -----------------------------------------------------------------------------
def test_count_read_from_its_own_line():
    text = "FAIL at 3.000 ns: valid raised\nchecks = 572\nfailures = 3\n"
    assert logic.bench_count(text, "failures") == 3
    assert logic.read_count("unknown_outputs = 0\n", "unknown_outputs") == 0


def test_count_needs_exactly_one_verdict():
    with pytest.raises(LogicError):
        logic.read_count("checks = 10\n", "failures")
    with pytest.raises(LogicError):
        logic.read_count("failures = 0\nfailures = 2\n", "failures")


def test_count_rejects_garbled_values():
    for value in ("-1", "x", "2.5", ""):
        with pytest.raises(LogicError):
            logic.read_count(f"failures = {value}\n", "failures")


def test_count_without_checks_fails():
    with pytest.raises(LogicError):
        logic.bench_count("checks = 0\nfailures = 0\n", "failures")
    with pytest.raises(LogicError):
        logic.bench_count("failures = 0\n", "failures")


# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------
def test_worst_slack_in_both_orders():
    values = logic.read_timing(timing_text(timing_values(setup_slow=1.25, setup_fast=2.5)))
    assert logic.worst_slack(values, "setup") == pytest.approx(1.25)
    values = logic.read_timing(timing_text(timing_values(setup_slow=2.5, setup_fast=1.25)))
    assert logic.worst_slack(values, "setup") == pytest.approx(1.25)
    values = logic.read_timing(timing_text(timing_values(hold_slow=-0.2, hold_fast=0.1)))
    assert logic.worst_slack(values, "hold") == pytest.approx(-0.2)
    values = logic.read_timing(timing_text(timing_values(hold_slow=0.1, hold_fast=-0.2)))
    assert logic.worst_slack(values, "hold") == pytest.approx(-0.2)


def test_timing_ignores_other_lines():
    text = "Startpoint: en\n  0.46 slack (MET)\n" + timing_text(timing_values())
    assert logic.read_timing(text)[("hold", "fast")] == pytest.approx(0.15)


def test_timing_missing_or_garbled_fails():
    values = timing_values()
    del values[("hold", "fast")]
    with pytest.raises(LogicError):
        logic.read_timing(timing_text(values))
    with pytest.raises(LogicError):
        logic.read_timing(timing_text(timing_values(setup_slow="nan")))
    with pytest.raises(LogicError):
        logic.read_timing(timing_text(timing_values(setup_slow="INF")))
    with pytest.raises(LogicError):
        logic.read_timing(timing_text(timing_values(setup_slow="5.0ns")))
    with pytest.raises(LogicError):
        logic.read_timing(timing_text(timing_values()) + "\ntiming setup typical 3.0")
    with pytest.raises(LogicError):
        logic.read_timing(timing_text(timing_values()) + "\ntiming setup slow 3.0")
    with pytest.raises(LogicError):
        logic.read_timing("")


def test_unconstrained_slack_fails():
    values = logic.read_timing(timing_text(timing_values(setup_fast=1e30)))
    with pytest.raises(LogicError):
        logic.worst_slack(values, "setup")


def test_derate_of_both_sides():
    assert logic.derate_pct(timing_values()) == pytest.approx(5.0)
    # the smaller side counts, in either scene
    assert logic.derate_pct(timing_values(late_fast=1.025)) == pytest.approx(2.5)
    assert logic.derate_pct(timing_values(early_slow=0.975)) == pytest.approx(2.5)
    assert logic.derate_pct(timing_values(late_slow=1.1, early_fast=0.9)) == pytest.approx(5.0)
    # no derate, or one that speeds the late paths up
    assert logic.derate_pct(timing_values(late_slow=1.0)) == pytest.approx(0.0)
    assert logic.derate_pct(timing_values(late_slow=0.95, early_slow=1.05)) == pytest.approx(-5.0)


def test_derate_rejects_misread_ratios():
    with pytest.raises(LogicError):
        logic.derate_pct(timing_values(late_slow=105.0))
    with pytest.raises(LogicError):
        logic.derate_pct(timing_values(early_fast=0.0))


# -----------------------------------------------------------------------------
# Route and DRC reports
# -----------------------------------------------------------------------------
def drc_report(items):
    entries = "".join(f"<item><category>'M1.b'</category><values><value>edge</value></values></item>"
                      for _ in range(items))
    return f'<?xml version="1.0"?><report-database><categories/><items>{entries}</items></report-database>'


def test_route_counts():
    assert logic.routed_violations(json.dumps({logic.ROUTE_METRIC: 7, "other": 1})) == 7
    assert logic.routed_violations(json.dumps({logic.ROUTE_METRIC: 0})) == 0
    assert logic.drc_items(drc_report(3)) == 3
    assert logic.drc_items(drc_report(0)) == 0


def test_route_reports_missing_or_garbled_fail():
    for text in ("", "{", json.dumps({}), json.dumps({logic.ROUTE_METRIC: -1}),
                 json.dumps({logic.ROUTE_METRIC: "0"}), json.dumps({logic.ROUTE_METRIC: True}), "[]"):
        with pytest.raises(LogicError):
            logic.routed_violations(text)
    for text in ("", "<report-database>", "<report-database></report-database>", "<other><items/></other>"):
        with pytest.raises(LogicError):
            logic.drc_items(text)


# -----------------------------------------------------------------------------
# Sequencer command: no verdict means failure
# -----------------------------------------------------------------------------
def run_sequencer(folder, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "out"))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(ROOT / "benches" / "sequencer.py")], cwd=folder,
                          env=environment, capture_output=True, text=True)


def project_copy(folder):
    (folder / "rtl").mkdir()
    (folder / "benches").mkdir()
    shutil.copy(ROOT / "rtl" / "wake_seq.sv", folder / "rtl")
    for bench in ("wake_seq_tb.sv", "wake_seq_reset_tb.sv"):
        shutil.copy(ROOT / "benches" / bench, folder / "benches")


def test_sequencer_without_icarus_fails(tmp_path):
    project_copy(tmp_path)
    result = run_sequencer(tmp_path, path=str(tmp_path))
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_sequencer_compile_error_fails(tmp_path):
    project_copy(tmp_path)
    (tmp_path / "rtl" / "wake_seq.sv").write_text("module wake_seq(\n")
    result = run_sequencer(tmp_path)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_sequencer_bench_without_verdict_fails(tmp_path):
    project_copy(tmp_path)
    (tmp_path / "benches" / "wake_seq_tb.sv").write_text("module wake_seq_tb;\ninitial $finish;\nendmodule\n")
    result = run_sequencer(tmp_path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
