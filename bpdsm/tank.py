# =============================================================================
# tank.py      tank bench sweeps and the resonator trim search
# =============================================================================
"""Tank impedance sweeps, held-trim conditions and the choice of ctrim and gtrim."""

import re
from pathlib import Path

import numpy as np

from . import measure, spice, trim
from .bench import OPTIONS, ROOT, deck, include, trim_parameters

CTRIM_SWEEP = (215e6, 285e6, 1401)
FIRST_GTRIM = 3
MID_CTRIM = 7
# 10 kHz steps resolve Q up to about 2000, and +-25 MHz reaches the -3 dB points of
# a tank with |Q| down to 5
GTRIM_SPAN = 25e6
GTRIM_POINTS = 5001
SETTLE_STEPS = 12
SETTLE_OPTIONS = (OPTIONS, OPTIONS + " itl1=1000", OPTIONS.replace(" klu", ""),
                  OPTIONS.replace(" klu", "") + " itl1=1000")
# start-up transient from 0 V, and the nodes still moving over its last window
RAMP_STOP = 300e-9
RAMP_WINDOW = 10e-9
RAMP_MOVING = 1e-3
RAMPED = ("vdda", "vbsup", "vct0", "vct1", "vct2", "vct3", "vgt0", "vgt1", "vgt2")


# -----------------------------------------------------------------------------
# Tank bench: the blocks on the tank, biased, trims at vdda level
# -----------------------------------------------------------------------------
TANK = [include(ROOT / "benches" / "tank.inc")]


def ramped(text, names=RAMPED):
    """Bench text with the named DC sources rising from 0 V over t_ramp instead."""
    for name in names:
        text, count = re.subn(rf"(?m)^({re.escape(name)}\s+\S+\s+0\s+)(\{{[^{{}}\n]+\}})[ \t]*$",
                              r"\1pwl(0 0 {t_ramp} \2)", text)
        if count != 1:
            raise spice.SimulationError(f"tank bench: {count} DC lines for {name}, expected one")
    return text


def _alter_trims(corner, ctrim, gtrim):
    lines = [f"alter vct{i} dc = {b * corner.vdd:g}" for i, b in enumerate(trim.bits(ctrim, 4))]
    lines += [f"alter vgt{i} dc = {b * corner.vdd:g}" for i, b in enumerate(trim.bits(gtrim, 3))]
    return lines


def tank_deck(corner, title, body, control, parameters=None, options=None, start=None,
              parts=TANK):
    """A tank deck at a corner, from the given .nodeset lines or else the corner's own."""
    start = getattr(corner, "nodesets", []) if start is None else start
    options = options or getattr(corner, "options", OPTIONS)
    return deck(corner, title, [*parts, *start, *body], control, parameters, options)


def run_tank(corner, title, body, control, tag, parameters=None, start=None, choices=None,
             parts=TANK):
    """Run a tank deck, trying the corner's other solver settings where one fails.

    Operating points of this bench converge with one setting and not another, and
    which one changes with the trim codes, temperature and supply.
    """
    choices = choices or getattr(corner, "run_options", None) or [getattr(corner, "options", OPTIONS)]
    failures = []
    for options in choices:
        try:
            return spice.run(tank_deck(corner, title, body, control, parameters, options, start,
                                       parts), corner.folder, tag)
        except spice.SimulationError as error:
            failures.append(f"{options}: {error}")
    raise spice.SimulationError(" | ".join(failures))


def start_point(corner, gtrim):
    """.nodeset lines for a run at a gtrim code, or None for the corner's own."""
    return corner.start_point(gtrim) if hasattr(corner, "start_point") else None


def by_gtrim(codes):
    """Positions and (ctrim, gtrim) codes grouped by gtrim code, in order of first use."""
    groups = {}
    for index, code in enumerate(codes):
        ctrim, gtrim = code
        if not (0 <= ctrim < 16 and 0 <= gtrim < 8):
            raise spice.SimulationError(f"no trim code ctrim {ctrim}, gtrim {gtrim}")
        groups.setdefault(gtrim, []).append((index, code))
    return groups


def tank_sweeps(corner, codes, tag, sweep):
    """Complex tank impedance for each (ctrim, gtrim) pair: code -> (freqs, Z).

    The codes of one gtrim code share a deck and a start point. ctrim switches only
    the capacitor banks, whose nodes sit at vss in DC, but each gtrim code moves the
    pair's tail current, and an operating point started from another gtrim code's
    point can end with NaN in the npn13G2 self-heating nodes.
    """
    low, high, points = sweep
    for gtrim, group in by_gtrim(codes).items():
        control = ["set wr_singlescale"]
        for index, (ctrim, _) in group:
            control += _alter_trims(corner, ctrim, gtrim)
            control += [f"ac lin {points} {low:g} {high:g}",
                        "let zt = v(tankp) - v(tankn)",
                        f"wrdata {tag}_{index}.txt real(zt) imag(zt)", "destroy all"]
        run_tank(corner, f"tank sweep {tag}", ["itank tankn tankp dc 0 ac 1"], control,
                 f"{tag}_g{gtrim}", start=start_point(corner, gtrim))
    result = {}
    for index, code in enumerate(codes):
        data = spice.read_wrdata(corner.folder / f"{tag}_{index}.txt", ["re", "im"])
        result[code] = (data["scale"], data["re"] + 1j * data["im"])
    return result


# -----------------------------------------------------------------------------
# Held conditions: the corner's process at another temperature and supply
# -----------------------------------------------------------------------------
class HeldCorner:
    """A corner's process and models at another temperature and analog supply.

    The corner header is copied with its .temp and vdd lines replaced. The tank's
    operating point is found at 27 C from a start-up transient and carried to the
    held temperature by a DC sweep, and it is handed to the real run as .nodeset
    lines. KLU is left out of runs with .nodeset (it stops with "out of memory"),
    and the operating point may take 1000 iterations before it falls back to gmin
    stepping, which fails at -40 C.
    """

    def __init__(self, corner, temp, vdd):
        self.name = f"{corner.name}_{self.label(temp, vdd)}"
        self.temp, self.vdd, self.vddl = float(temp), float(vdd), corner.vddl
        self.sample = getattr(corner, "sample", False)
        self.folder = Path(corner.folder) / self.name
        self.folder.mkdir(parents=True, exist_ok=True)
        header_path = Path(corner.header[0].split(None, 1)[1])
        self.header = [f".include {self._header(header_path, self.temp)}", *corner.header[1:]]
        self.options = OPTIONS.replace(" klu", "") + " itl1=1000"
        self.run_options = list(dict.fromkeys([self.options, *SETTLE_OPTIONS]))
        self.nodesets = []
        self.starts = {}

    @staticmethod
    def label(temp, vdd):
        """Folder and figure label of a condition, such as m40c_2v75."""
        return f"{_label(temp, 'c')}_{_label(vdd, 'v')}"

    def _header(self, path, temp, suffix=""):
        text = path.read_text()
        for pattern, line in ((r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}"),
                              (r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={self.vdd:g}")):
            text, count = re.subn(pattern, line, text)
            if count != 1:
                raise spice.SimulationError(f"{path}: expected one line for {line.split()[0]}")
        target = self.folder / f"header{suffix}.spice"
        target.write_text(text)
        return target

    def settle(self, ctrim, gtrim):
        """Start point at the held condition for the given codes, as .nodeset lines.

        It becomes the corner's own start point and the one for its gtrim code.
        """
        self.nodesets = self.starts[gtrim] = self._find(ctrim, gtrim)
        return self.nodesets

    def start_point(self, gtrim):
        """Start point for runs at a gtrim code, found once at the middle ctrim code."""
        if gtrim not in self.starts:
            self.starts[gtrim] = self._find(MID_CTRIM, gtrim)
        return self.starts[gtrim]

    def _find(self, ctrim, gtrim):
        # An operating point from zero at full supply ends with NaN in the npn13G2
        # self-heating nodes in some mismatch samples, so a start-up transient gives the
        # first guess. Nodes still moving at its end (mainly the ctrim banks, charged by
        # the ramp) are left out, because a .nodeset there stops the operating point too.
        start = self._header(Path(self.header[0].split(None, 1)[1]), 27.0, "_start")
        codes = trim_parameters(ctrim, gtrim)
        step = (self.temp - 27.0) / SETTLE_STEPS
        analysis = "op" if step == 0 else f"dc temp 27 {self.temp:g} {step:g}"
        held_header = self.header
        self.header = [f".include {start}", *held_header[1:]]
        try:
            self._first_point("ramp", f"tran 1n {RAMP_STOP:g} {RAMP_STOP - RAMP_WINDOW:g} 1n",
                              codes, [], SETTLE_OPTIONS, [ramped(text) for text in TANK])
            guess = nodesets(self.folder / "ramp.raw", RAMP_MOVING)
            self._first_point("settle", analysis, codes, guess, self.run_options, TANK)
        finally:
            self.header = held_header
        return nodesets(self.folder / "settle.raw")

    def _first_point(self, tag, analysis, codes, start, choices, parts):
        control = [analysis, "set filetype=ascii", f"write {tag}.raw"]
        try:
            run_tank(self, f"tank start point, {tag}", [], control, tag, codes, start, choices,
                     parts)
        except spice.SimulationError as error:
            raise spice.SimulationError(f"no start point; {error}") from None


TRIM_CONDITION = (27.0, 2.5)
HELD_CROSSINGS = [(-40.0, 2.25), (-40.0, 2.75), (85.0, 2.25), (85.0, 2.75)]


def held(corner, result, temp, vdd):
    """A trim search's codes held at another temperature and supply: the condition, peak and Q."""
    condition = HeldCorner(corner, temp, vdd)
    condition.settle(result.ctrim, result.gtrim)
    f_peak, q = gtrim_table(condition, result.ctrim, result.f_peak_mhz * 1e6, "held",
                            [result.gtrim])[result.gtrim]
    return condition, f_peak, q


def settled(corner, temp=None, vdd=None):
    """The corner (or its process at another temperature and supply) with a start point.

    Every tank deck then starts from .nodeset lines, which also keeps the operating
    point of each new trim code from falling into gmin stepping.
    """
    held = HeldCorner(corner, corner.temp if temp is None else temp,
                      corner.vdd if vdd is None else vdd)
    held.settle(MID_CTRIM, FIRST_GTRIM)
    return held


def _label(value, unit):
    text = f"{abs(value):g}".replace(".", unit)
    text = text if unit in text else text + unit
    return ("m" if value < 0 else "") + text


def raw_points(raw_path):
    """Vector names and the points (one row each) of an ASCII raw file of real values."""
    path = Path(raw_path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        names = [lines[names_at + k].split()[1] for k in range(count)]
        words = " ".join(lines[values_at:]).split()
        if count < 1 or points < 1 or len(words) != points * (count + 1):
            raise ValueError(f"{len(words)} words for {points} points of {count} vectors")
        table = np.array(words, dtype=object).reshape(points, count + 1)[:, 1:]
        values = np.array([[float(w.split(",")[0]) for w in row] for row in table])
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SimulationError(f"{path}: not an ASCII raw file ({error})") from None
    return names, values


def nodesets(raw_path, moving=None):
    """.nodeset lines for the circuit nodes at the last point of an ASCII raw file.

    With moving given, a node whose voltage changes by more than that between the
    first and the last point is left out.
    """
    names, values = raw_points(raw_path)
    result = []
    for name, column in zip(names, values.T):
        # device-internal nodes (with #) cannot take a nodeset
        if not name.startswith("v(") or "#" in name:
            continue
        if not np.all(np.isfinite(column)):
            raise spice.SimulationError(f"{raw_path}: {name} is not a number")
        if moving is None or abs(column[-1] - column[0]) <= moving:
            result.append(f".nodeset {name}={column[-1]:.6g}")
    if not result:
        raise spice.SimulationError(f"{raw_path}: no node voltages")
    return result


# -----------------------------------------------------------------------------
# Trim search
# -----------------------------------------------------------------------------
def ctrim_peaks(corner, gtrim, tag):
    """Refined |Z| peak in MHz of every ctrim code at one gtrim code."""
    sweeps = tank_sweeps(corner, [(c, gtrim) for c in range(16)], tag, CTRIM_SWEEP)
    return {ctrim: trim.refined_peak(freqs, impedance) / 1e6
            for (ctrim, _), (freqs, impedance) in sweeps.items()}


def gtrim_table(corner, ctrim, centre, tag="gtrim", codes=range(8)):
    """Peak in Hz and signed Q of gtrim codes at one ctrim code."""
    sweeps = tank_sweeps(corner, [(ctrim, g) for g in codes], tag,
                         (centre - GTRIM_SPAN, centre + GTRIM_SPAN, GTRIM_POINTS))
    return {gtrim: measure.resonance(freqs, impedance)
            for (_, gtrim), (freqs, impedance) in sweeps.items()}


class TrimResult:
    """Codes and figures of one trim search."""

    def __init__(self, **fields):
        self.__dict__.update(fields)

    def __iter__(self):
        return iter((self.ctrim, self.gtrim, self.f_peak_mhz, self.q_eff))


def trim_search(corner, log=print):
    """ctrim, then gtrim aimed at the conductance target, then ctrim again at that gtrim.

    The |Z| peak moves with the net conductance, so the second ctrim pass uses the
    peaks measured at the final gtrim code. A corner without a start point gets one.
    """
    if not getattr(corner, "nodesets", None):
        corner = settled(corner)
    first_peaks = ctrim_peaks(corner, FIRST_GTRIM, "ctrim")
    for code, peak in first_peaks.items():
        log(f"peak_ctrim{code}_mhz = {peak:.3f}")
    first_ctrim = trim.pick_ctrim(first_peaks)

    table = gtrim_table(corner, first_ctrim, first_peaks[first_ctrim] * 1e6)
    q_by_code = {code: q for code, (_, q) in table.items()}
    for code, q in q_by_code.items():
        log(f"q_gtrim{code} = {q:.1f}")
    gtrim = trim.pick_gtrim(q_by_code)

    final_peaks = ctrim_peaks(corner, gtrim, "ctrim_final")
    ctrim = trim.pick_ctrim(final_peaks)
    before = table[gtrim][0] / 1e6
    f_peak, q_eff = gtrim_table(corner, ctrim, final_peaks[ctrim] * 1e6, "final", [gtrim])[gtrim]
    return TrimResult(ctrim=ctrim, gtrim=gtrim, f_peak_mhz=f_peak / 1e6, q_eff=q_eff,
                      first_ctrim=first_ctrim, peak_before_mhz=before, q_by_code=q_by_code)


# -----------------------------------------------------------------------------
# Large-signal pair conductance from a ring-down
# -----------------------------------------------------------------------------
def ring_frequency(times, signal):
    """Mean frequency of a ringing signal from its rising zero crossings."""
    edges = measure.crossings(times, signal - np.mean(signal), rising=True)
    if edges.size < 3:
        raise measure.MeasureError("too few cycles to find the ring frequency")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def window_fit(times, voltage, current, frequency, start, span):
    """Amplitude of the voltage and in-phase conductance current/voltage over one window."""
    inside = (times >= start) & (times <= start + span)
    if inside.sum() < 16:
        raise measure.MeasureError(f"window at {start * 1e9:.1f} ns holds too few points")
    v_amp, v_phase = measure.tone_fit(times[inside], voltage[inside], frequency)
    i_amp, i_phase = measure.tone_fit(times[inside], current[inside], frequency)
    if v_amp <= 0:
        raise measure.MeasureError("no voltage in the window")
    return v_amp, i_amp / v_amp * np.cos(i_phase - v_phase)


def compression(times, voltage, current, level=0.05, cycles=2, small_ratio=0.25):
    """Q and pair conductance compression at a differential tank amplitude.

    The ring-down must pass through level and end below small_ratio of it. Returns
    (ring frequency, Q at level, Q at the end, fractional drop of the in-phase
    conductance at level against the end).
    """
    times = measure._vector(times, "times")
    voltage = measure._vector(voltage, "voltage", times.size)
    current = measure._vector(current, "current", times.size)
    frequency = ring_frequency(times, voltage)
    span = cycles / frequency
    starts = np.arange(times[0] + span, times[-1] - span, span / 2)
    fits = [window_fit(times, voltage, current, frequency, s, span) for s in starts]
    amplitude = np.array([a for a, _ in fits])
    conductance = np.array([g for _, g in fits])
    if amplitude[0] < level or np.any(np.diff(amplitude) >= 0):
        raise measure.MeasureError("the ring does not decay steadily from above the level")
    if amplitude[-1] > small_ratio * level:
        raise measure.MeasureError(f"the ring ends at {amplitude[-1] * 1e3:.1f} mV, too large")
    centres = starts + span / 2
    # envelope decay rate from neighbouring windows, Q = pi f / rate
    rate = -np.gradient(np.log(amplitude), centres)
    at = int(np.argmin(np.abs(amplitude - level)))
    q_level = np.pi * frequency / rate[at]
    q_small = np.pi * frequency / np.mean(rate[-3:])
    drop = 1.0 - conductance[at] / np.mean(conductance[-3:])
    return frequency, float(q_level), float(q_small), float(drop)
