# =============================================================================
# tails.py      tail currents and npn base-collector bias while clocked
# =============================================================================
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from bpdsm import bench, measure, spice  # noqa: E402

PARTS = bench.ROOT / "benches" / "dac_parts.inc"
BLOCKS = ("comparator", "dac", "clock_rx", "input_gm", "resonator", "summer")
NMOS = "sg13_hv_nmos"
NPN = "npn13g2"
RESISTORS = ("rppd", "rsil")
MODELS = (NMOS, "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", NPN, *RESISTORS)
MID_GTRIM = {"g0": 1, "g1": 1, "g2": 0}
PARAMETERS = {"cmp_dc": 0.0, "cmp_amp": 0.02, "c0": 0, "c1": 0, "c2": 0, "c3": 1, **MID_GTRIM}
# The input stage's bias takes up to 85 ns after enable to pull its 20 pF
# couplings down, so the tails are read over the last 15 clocks of 106 ns.
STOP = 106e-9
WINDOW = (91e-9, STOP)
ENABLE = 6e-9
# Without KLU and with 2 ps steps: a 5 ps step lost the clock receiver's input
# pair at fast_hot (timestep too small).
OPTIONS = ".option method=gear reltol=1e-4"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------
def spice_number(text):
    """A SPICE value such as 20u, 0.45u, 1e-6 or 2meg, as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise measure.MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


@dataclass
class Device:
    path: str
    model: str
    nodes: list
    params: dict = field(default_factory=dict)
    parallel: list = field(default_factory=list)

    @property
    def size(self):
        """w / l times m, the unit of a mirror ratio, summed over parallel copies."""
        return sum(_size(device) for device in [self, *self.parallel])

    @property
    def paths(self):
        return [self.path, *(device.path for device in self.parallel)]


def _size(device):
    try:
        w, l = (spice_number(device.params[k]) for k in ("w", "l"))
    except KeyError as missing:
        raise measure.MeasureError(f"{device.path}: no {missing} given") from None
    return w / l * spice_number(device.params.get("m", "1"))


def merge_parallel(devices):
    """One device for each set of MOS in parallel, as an extracted layout splits a
    mirror into its drawn units."""
    merged, seen = [], {}
    for device in devices:
        key = (device.model, tuple(device.nodes[:4])) if device.model != NPN else None
        if key is not None and key in seen:
            seen[key].parallel.append(device)
        else:
            merged.append(device)
            if key is not None:
                seen[key] = device
    return merged


def bench_instances(text, cells):
    """Top-level instances of the listed cells in a deck: (name, cell, nodes)."""
    found = []
    for words in (line.split() for line in spice._logical_lines(text)):
        if words[0].lower().startswith("x") and words[-1].lower() in cells:
            found.append((words[0].lower(), words[-1].lower(), [w.lower() for w in words[1:-1]]))
    return found


def block_devices(netlist, cell, instance, nodes):
    """Kit devices of one placed block, with their instance parameters."""
    params = {}
    for words in spice.parse_subckts(netlist)[cell][1]:
        params[words[0].lower()] = dict(w.lower().split("=", 1) for w in words if "=" in w)
    devices = []
    for path, model, terminals in spice.devices(netlist, cell, MODELS, instance, nodes):
        # an extracted layout may name a MOS's terminals either way round
        if model == NMOS and terminals[0] == "0" and terminals[2] != "0":
            terminals = [terminals[2], terminals[1], terminals[0], *terminals[3:]]
        devices.append(Device(path, model, terminals, params[path.split(".")[-1]]))
    return merge_parallel(devices)


# -----------------------------------------------------------------------------
# Mirrors
# -----------------------------------------------------------------------------
@dataclass
class Branch:
    device: str
    output: str
    ratio: float
    switch_gate: str = None
    tail: bool = True


def mirror_branches(devices, line, ground="0"):
    """The line diode of a block and every branch mirrored from it.

    The diode may close through a cascode. A branch is an nmos whose gate is the
    diode's node, or a node fed from it through a pass device, with at most one series
    switch at its drain or source. The output of a branch is the node it sinks from,
    past its switch. A branch is a tail when its output is an npn emitter, directly or
    through one degeneration resistor or cascode, and a bias sink otherwise.
    """
    nmos = [d for d in devices if d.model == NMOS]
    diodes = [d for d in nmos if d.nodes[0] == d.nodes[1] == line and d.nodes[2] == ground]
    if not diodes:
        # a diode closed through a cascode: gate on the line, drain under a device
        # whose drain is the line
        diodes = [d for d in nmos if d.nodes[1] == line and d.nodes[2] == ground
                  and any(c.nodes[0] == line and c.nodes[2] == d.nodes[0] for c in nmos)]
    if len(diodes) != 1:
        raise measure.MeasureError(f"{len(diodes)} line diodes on {line}, expected one")
    diode = diodes[0]

    gates = {line}
    for device in nmos:
        drain, _, source = device.nodes[:3]
        for near, far in ((drain, source), (source, drain)):
            if near == line and far not in (ground, line):
                gates.add(far)

    emitters = {d.nodes[2] for d in devices if d.model == NPN}
    for resistor in (d for d in devices if d.model in RESISTORS):
        ends = resistor.nodes[:2]
        if any(end in emitters for end in ends):
            emitters.update(ends)
    # a cascode under the emitters passes them down to the mirror drains
    for device in nmos:
        if device.nodes[0] in emitters and device.nodes[1] not in gates:
            emitters.add(device.nodes[2])

    def channel_partners(node, own):
        return [d for d in devices if d is not own and node in d.nodes[:4]]

    branches = []
    for device in nmos:
        if device is diode or device.nodes[1] not in gates:
            continue
        drain, _, source = device.nodes[:3]
        output, switch = drain, None
        if source != ground:
            partners = [d for d in channel_partners(source, device)
                        if d.model == NMOS and ground in (d.nodes[0], d.nodes[2])
                        and source in (d.nodes[0], d.nodes[2])]
            if len(partners) != 1:
                raise measure.MeasureError(f"{device.path}: source {source} is neither ground nor one switch")
            switch = partners[0].nodes[1]
        else:
            partners = channel_partners(drain, device)
            if (len(partners) == 1 and partners[0].model == NMOS
                    and drain in (partners[0].nodes[0], partners[0].nodes[2])):
                switch_device = partners[0]
                output = switch_device.nodes[2] if switch_device.nodes[0] == drain else switch_device.nodes[0]
                switch = switch_device.nodes[1]
        branches.append(Branch(device.path, output, device.size / diode.size, switch,
                               output in emitters))
    if not branches:
        raise measure.MeasureError(f"no branch mirrored from {line}")
    return diode, branches


def tail_errors(branches, currents, line_current, switch_levels, threshold):
    """Error of each mirror output against line current times its ratio, in percent.

    Branches sinking from one node add up; a branch whose switch is off counts in
    neither the current nor the ratio. Returns the tails and the bias sinks apart.
    """
    if line_current <= 0:
        raise measure.MeasureError(f"line current {line_current:g} A, the line carries nothing")
    total, ratio, members = defaultdict(float), defaultdict(float), defaultdict(list)
    for branch in branches:
        members[branch.output].append(branch)
        if branch.switch_gate is not None and switch_levels[branch.switch_gate] < threshold:
            continue
        total[branch.output] += currents[branch.device]
        ratio[branch.output] += branch.ratio
    tails, sinks = {}, {}
    for output, group in members.items():
        if ratio[output] == 0:
            raise measure.MeasureError(f"every branch into {output} is switched off")
        name = "+".join(b.device for b in group)
        error = 100 * (total[output] / (line_current * ratio[output]) - 1)
        (tails if group[0].tail else sinks)[f"{name} ({output})"] = error
    return tails, sinks


def wake_time(times, current, final, start, period=bench.PERIOD, tolerance=0.01):
    """Time from start until the clock-period mean of a current stays within tolerance
    of its final value."""
    times = measure._vector(times, "times")
    current = measure._vector(current, "current", times.size)
    if final <= 0:
        raise measure.MeasureError("no final current to wake up to")
    grid = np.arange(times[0], times[-1], period / 100)
    mean = np.convolve(np.interp(grid, times, current), np.ones(100) / 100, mode="valid")
    grid = grid[99:]
    outside = np.nonzero((grid >= start) & (np.abs(mean - final) > tolerance * final))[0]
    if outside.size == 0:
        raise measure.MeasureError("the current is already settled at the start")
    if outside[-1] == grid.size - 1:
        raise measure.MeasureError("the current never settles")
    return float(grid[outside[-1] + 1] - start)


def worst_magnitude(values):
    """The entry of largest magnitude, as (name, signed value)."""
    name, _ = measure.worst({k: abs(v) for k, v in values.items()})
    return name, values[name]


# -----------------------------------------------------------------------------
# Probes
# -----------------------------------------------------------------------------
def _voltage(node):
    return "0" if node == "0" else f"v({node})"


def current_vector(path):
    return f"@n.{path}.n{NMOS}[ids]"


def device_current(device):
    """Drain current of a device and its parallel copies, and the vectors it needs."""
    vectors = [current_vector(path) for path in device.paths]
    return " + ".join(vectors), vectors


@dataclass
class Probes:
    lines: list = field(default_factory=list)
    saves: set = field(default_factory=set)
    labels: dict = field(default_factory=dict)

    def average(self, label, expression):
        self.lines += [f"let {label} = {expression}",
                       f"meas tran {label}_avg avg {label} from={WINDOW[0]:g} to={WINDOW[1]:g}"]
        self.labels[label] = expression

    def maximum(self, label, expression):
        self.lines += [f"let {label} = {expression}",
                       f"meas tran {label}_max max {label} from={WINDOW[0] - 5e-9:g} to={WINDOW[1]:g}"]
        self.labels[label] = expression


def block_probes(block, devices, line, probes):
    """Probe lines for one block: line diode, mirror branches, switches and npn."""
    diode, branches = mirror_branches(devices, line)
    plan = {"diode": f"i{len(probes.labels)}", "branches": branches, "currents": {},
            "switches": {}, "npn": {},
            "wake": max(branches, key=lambda b: (b.tail, b.ratio)).device}
    by_path = {device.path: device for device in devices}
    expression, vectors = device_current(diode)
    probes.saves.update(vectors)
    probes.average(plan["diode"], expression)
    for branch in branches:
        label = f"i{len(probes.labels)}"
        expression, vectors = device_current(by_path[branch.device])
        probes.saves.update(vectors)
        probes.average(label, expression)
        plan["currents"][branch.device] = label
        if branch.switch_gate is not None and branch.switch_gate not in plan["switches"]:
            label = f"g{len(probes.labels)}"
            probes.saves.add(_voltage(branch.switch_gate))
            probes.average(label, _voltage(branch.switch_gate))
            plan["switches"][branch.switch_gate] = label
    for device in devices:
        if device.model != NPN:
            continue
        collector, base = device.nodes[:2]
        label = f"b{len(probes.labels)}"
        probes.saves.update(_voltage(n) for n in (collector, base) if n != "0")
        probes.maximum(label, f"{_voltage(base)} - {_voltage(collector)}")
        plan["npn"][device.path] = label
    if not plan["npn"]:
        raise measure.MeasureError(f"no npn13G2 found in {block}")
    return plan


def _value(values, name):
    if name not in values:
        raise spice.SimulationError(f"measure {name} missing from the log")
    return values[name]


def block_figures(plan, values, supply):
    """Line current, tail and bias sink errors in percent, and base-collector voltages."""
    line = _value(values, f"{plan['diode']}_avg")
    currents = {d: _value(values, f"{label}_avg") for d, label in plan["currents"].items()}
    switches = {g: _value(values, f"{label}_avg") for g, label in plan["switches"].items()}
    tails, sinks = tail_errors(plan["branches"], currents, line, switches, supply / 2)
    vbc = {path: _value(values, f"{label}_max") for path, label in plan["npn"].items()}
    return line, tails, sinks, vbc


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def main():
    corner = bench.Corner()
    parts = bench.include(PARTS)
    netlist = "\n".join(Path(line.split()[1]).read_text()
                        for line in corner.header if line.startswith(".include"))
    instances = bench_instances(parts, BLOCKS)
    missing = set(BLOCKS) - {cell for _, cell, _ in instances}
    if missing:
        raise measure.MeasureError(f"blocks not placed in the bench: {sorted(missing)}")

    probes, plans = Probes(), {}
    subckts = spice.parse_subckts(netlist)
    for instance, cell, nodes in instances:
        ports = [p.lower() for p in subckts[cell][0]]
        line = nodes[ports.index("ib")]
        devices = block_devices(netlist, cell, instance, nodes)
        plans[cell] = block_probes(cell, devices, line, probes)

    # the wake-up of each block is read on the same (merged) current as its final value
    wake = [plan["currents"][plan["wake"]] for plan in plans.values()]
    control = ["save " + " ".join(sorted(probes.saves)),
               f"tran 1p {STOP:g} 0 2p", *probes.lines,
               "set wr_singlescale", "wrdata wake.txt " + " ".join(wake)]
    text = bench.deck(corner, "tails and npn bias while clocked", [parts], control, PARAMETERS, OPTIONS)
    values = spice.measures(spice.run(text, corner.folder, "tails"))
    waves = spice.read_wrdata(corner.folder / "wake.txt", list(plans))

    worst_error, worst_vbc = {}, {}
    for cell, plan in plans.items():
        line, tails, sinks, vbc = block_figures(plan, values, corner.vdd)
        name, error = worst_magnitude(tails)
        device, top = measure.worst(vbc)
        worst_error[name], worst_vbc[device] = error, top
        print(f"line_{cell}_ua = {line * 1e6:.2f}")
        print(f"tail_error_{cell}_pct = {abs(error):.2f}")
        print(f"npn_vbc_{cell}_v = {top:.4f}")
        final = _value(values, f"{plan['currents'][plan['wake']]}_avg")
        wake = wake_time(waves["scale"], waves[cell], final, ENABLE)
        print(f"wake_{cell}_ns = {wake * 1e9:.1f}")
        for branch, value in sorted(tails.items()):
            print(f"  tail {branch}: {value:+.2f}%")
        for branch, value in sorted(sinks.items()):
            print(f"  bias sink {branch}: {value:+.2f}%")
        print(f"  worst npn of {cell}: {device} at {top:.4f} V")
    name, error = worst_magnitude(worst_error)
    device, top = measure.worst(worst_vbc)
    print(f"tail_error_pct = {abs(error):.2f}")
    print(f"npn_vbc_max_v = {top:.4f}")
    print(f"worst tail: {name} {error:+.2f}%; worst npn: {device} {top:.4f} V")


if __name__ == "__main__":
    bench.run_bench(main, "tails")
