# =============================================================================
# logic.py      readers of the sequencer benches and its flow
# =============================================================================
"""Counts printed by the Icarus benches, and timing and violations of the routed sequencer."""

import json
import math
import re
import xml.etree.ElementTree as ElementTree

SCENES = ("slow", "fast")
TIMING_KINDS = ("setup", "hold", "late", "early")
ROUTE_METRIC = "detailedroute__route__drc_errors"

# a ratio of derated to plain delay outside this range is a misread path
RATIO_RANGE = (0.5, 2.0)
# OpenSTA reports an unconstrained slack as about 1e30
SLACK_LIMIT_NS = 1e3


class LogicError(ValueError):
    """A log or report of the sequencer that is missing, garbled or incomplete."""


# -----------------------------------------------------------------------------
# Icarus benches
# -----------------------------------------------------------------------------
def read_count(text, name):
    """The one non-negative integer that a bench prints as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)} = (.*?)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"{name}: {len(values)} lines instead of one")
    if not values[0].isdigit():
        raise LogicError(f"{name}: '{values[0]}' is not a count")
    return int(values[0])


def bench_count(text, name):
    """A bench's count, which stands only if the bench also reports that it checked something."""
    if read_count(text, "checks") == 0:
        raise LogicError("the bench made no check")
    return read_count(text, name)


# -----------------------------------------------------------------------------
# Timing of the routed block
# -----------------------------------------------------------------------------
def read_timing(text):
    """Lines 'timing KIND SCENE VALUE' into {(kind, scene): value}, every pair present once."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 4 or fields[0] != "timing":
            continue
        kind, scene, value = fields[1:]
        if kind not in TIMING_KINDS or scene not in SCENES:
            raise LogicError(f"unknown timing line '{line.strip()}'")
        if (kind, scene) in values:
            raise LogicError(f"{kind} at {scene} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise LogicError(f"'{value}' is not a number") from None
        if not math.isfinite(number):
            raise LogicError(f"{kind} at {scene} reads {value}")
        values[(kind, scene)] = number
    missing = [f"{kind} at {scene}" for kind in TIMING_KINDS for scene in SCENES
               if (kind, scene) not in values]
    if missing:
        raise LogicError("timing without " + ", ".join(missing))
    return values


def worst_slack(values, kind):
    """Worst slack of one kind (setup or hold) over both scenes, in ns."""
    if kind not in ("setup", "hold"):
        raise LogicError(f"no slack of kind {kind}")
    slacks = [values[(kind, scene)] for scene in SCENES]
    if any(abs(slack) > SLACK_LIMIT_NS for slack in slacks):
        raise LogicError(f"{kind} slack of an unconstrained path")
    return min(slacks)


def derate_pct(values):
    """Smallest of the late and early derates over both scenes, in percent."""
    ratios = [values[(side, scene)] for side in ("late", "early") for scene in SCENES]
    if not all(RATIO_RANGE[0] < ratio < RATIO_RANGE[1] for ratio in ratios):
        raise LogicError(f"derate ratios {ratios} are not path delay ratios")
    late = min(values[("late", scene)] - 1 for scene in SCENES)
    early = min(1 - values[("early", scene)] for scene in SCENES)
    # the arrivals come with six decimals, so the ratio is good to about 1e-5
    return round(100 * min(late, early), 2)


# -----------------------------------------------------------------------------
# Routing and DRC reports
# -----------------------------------------------------------------------------
def routed_violations(metrics_text):
    """Detailed-route violations left after the last iteration, from the route step's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise LogicError(f"route metrics: {error}") from None
    value = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise LogicError(f"route metrics without a count {ROUTE_METRIC}")
    return value


def drc_items(report_text):
    """Items of a KLayout report database, each a rule violation."""
    try:
        root = ElementTree.fromstring(report_text)
    except ElementTree.ParseError as error:
        raise LogicError(f"DRC report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise LogicError("DRC report without an item list")
    return len(items.findall("item"))
