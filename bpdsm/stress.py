# =============================================================================
# stress.py      device census and voltage stress probes
# =============================================================================
"""Census of the core's kit devices and ngspice probes of their worst voltages."""

from collections import Counter

from . import spice
from .measure import MeasureError, worst

NPN = ("npn13g2",)
LV = ("sg13_lv_nmos", "sg13_lv_pmos")
HV = ("sg13_hv_nmos", "sg13_hv_pmos")
KIT = NPN + LV + HV + ("rppd", "rsil", "cap_cmim")


# -----------------------------------------------------------------------------
# Census
# -----------------------------------------------------------------------------
def census(text, top):
    """Leaf devices per cell below top: cell -> Counter of models.

    An instance whose target is neither a subcircuit of the netlist nor a kit device
    raises, so that a model the probes do not know is never skipped.
    """
    subckts = spice.parse_subckts(text)
    top = top.lower()
    if top not in subckts:
        raise spice.SimulationError(f"subcircuit {top} not found")
    counts = {}

    def walk(cell):
        if cell in counts:
            return
        counts[cell] = Counter()
        for words in subckts[cell][1]:
            if not words[0].lower().startswith("x"):
                continue
            args = [w for w in words[1:] if "=" not in w]
            target = args[-1].lower()
            if target in subckts:
                walk(target)
            elif target in KIT:
                counts[cell][target] += 1
            else:
                raise spice.SimulationError(f"{cell}.{words[0]}: unknown model or subcircuit {target}")

    walk(top)
    return counts


def totals(counts, text, top):
    """Leaf devices of every model in the whole of top, each cell counted once for
    every time it is placed."""
    subckts = spice.parse_subckts(text)
    total = Counter()

    def walk(cell):
        total.update(counts[cell])
        for words in subckts[cell][1]:
            args = [w for w in words[1:] if "=" not in w]
            if words[0].lower().startswith("x") and args[-1].lower() in subckts:
                walk(args[-1].lower())

    walk(top.lower())
    return total


# -----------------------------------------------------------------------------
# Probes
# -----------------------------------------------------------------------------
def _node(name):
    return "0" if name == "0" else f"v({name})"


def probes(text, top, instance, port_nodes, start=0.0):
    """ngspice lines measuring the collector-emitter voltage of every npn13G2 and
    every terminal pair of every sg13_lv device, from start to the end of the run.

    Returns (lines, labels, found), where labels maps a measure label to (path, kind)
    and found counts the devices walked per model.
    """
    found = Counter()
    lines, labels = [], {}
    for path, model, nodes in spice.devices(text, top, NPN + LV, instance, port_nodes):
        found[model] += 1
        if model in NPN:
            pairs, extremes = [(nodes[0], nodes[2], "vce")], ["max"]
        else:
            terminals = nodes[:4]
            pairs = [(a, b, "pair") for i, a in enumerate(terminals) for b in terminals[i + 1:]]
            extremes = ["max", "min"]
        for a, b, kind in pairs:
            if a == b:
                continue
            label = f"s{len(labels)}"
            labels[label] = (path, kind)
            lines.append(f"let {label} = {_node(a)} - {_node(b)}")
            for extreme in extremes:
                lines.append(f"meas tran {label}_{extreme} {extreme} {label} from={start:g}")
    if not any(found[m] for m in NPN):
        raise spice.SimulationError(f"no npn13G2 found in {top}")
    if not any(found[m] for m in LV):
        raise spice.SimulationError(f"no sg13_lv device found in {top}")
    return lines, labels, found


def transistors(total):
    """npn13G2 and MOS instances of a census total, the devices that set a run's cost."""
    return sum(count for model, count in total.items() if model in NPN + LV + HV)


def check_counts(found, total):
    """The probe walk must reach every npn13G2 and sg13_lv instance of the census."""
    for model in NPN + LV:
        if found.get(model, 0) != total.get(model, 0):
            raise spice.SimulationError(
                f"{model}: probes reach {found.get(model, 0)} of {total.get(model, 0)} instances")


def figures(values, labels):
    """Worst npn13G2 collector-emitter voltage and worst sg13_lv terminal pair, as
    ((path, volts), (path, volts))."""
    vce, lv = {}, {}
    for label, (path, kind) in labels.items():
        top = values.get(f"{label}_max")
        if top is None:
            raise MeasureError(f"stress measure {label} of {path} missing")
        if kind == "vce":
            vce[f"{path} {label}"] = top
        else:
            bottom = values.get(f"{label}_min")
            if bottom is None:
                raise MeasureError(f"stress measure {label} of {path} missing")
            lv[f"{path} {label}"] = max(abs(top), abs(bottom))
    if not vce or not lv:
        raise MeasureError("stress probes hold no npn13G2 or no sg13_lv figure")
    return worst(vce), worst(lv)
