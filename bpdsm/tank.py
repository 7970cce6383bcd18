# =============================================================================
# tank.py      tank bench sweeps and the resonator trim search
# =============================================================================
"""Tank impedance sweeps, held-trim conditions and the choice of ctrim and gtrim."""

import re
from pathlib import Path

import numpy as np

from . import measure, spice, trim
from .bench import OPTIONS, ROOT, deck, include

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


# -----------------------------------------------------------------------------
# Tank bench: the blocks on the tank, biased, trims at vdda level
# -----------------------------------------------------------------------------
TANK = [include(ROOT / "benches" / "tank.inc")]


def _alter_trims(corner, ctrim, gtrim):
    lines = [f"alter vct{i} dc = {b * corner.vdd:g}" for i, b in enumerate(trim.bits(ctrim, 4))]
    lines += [f"alter vgt{i} dc = {b * corner.vdd:g}" for i, b in enumerate(trim.bits(gtrim, 3))]
    return lines


def tank_deck(corner, title, body, control, parameters=None, options=None):
    """A tank deck at a corner, with the held-condition start point where there is one."""
    extra = getattr(corner, "nodesets", [])
    options = options or getattr(corner, "options", OPTIONS)
    return deck(corner, title, [*TANK, *extra, *body], control, parameters, options)


def run_tank(corner, title, body, control, tag, parameters=None):
    """Run a tank deck, trying the corner's other solver settings where one fails.

    Operating points of this bench converge with one setting and not another, and
    which one changes with the trim codes, temperature and supply.
    """
    choices = getattr(corner, "run_options", None) or [getattr(corner, "options", OPTIONS)]
    failures = []
    for options in choices:
        try:
            return spice.run(tank_deck(corner, title, body, control, parameters, options),
                             corner.folder, tag)
        except spice.SimulationError as error:
            failures.append(f"{options}: {error}")
    raise spice.SimulationError(" | ".join(failures))


def tank_sweeps(corner, codes, tag, sweep):
    """Complex tank impedance for each (ctrim, gtrim) pair: code -> (freqs, Z)."""
    control = []
    start, stop, points = sweep
    for index, (ctrim, gtrim) in enumerate(codes):
        control += _alter_trims(corner, ctrim, gtrim)
        control += [f"ac lin {points} {start:g} {stop:g}",
                    "let zt = v(tankp) - v(tankn)",
                    f"wrdata {tag}_{index}.txt real(zt) imag(zt)", "destroy all"]
    run_tank(corner, f"tank sweep {tag}", ["itank tankn tankp dc 0 ac 1"],
             ["set wr_singlescale"] + control, tag)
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
    operating point is found by a DC sweep of temperature from 27 C and handed to
    the real run as .nodeset lines, because a cold operating point from scratch
    fails in the npn13G2 self-heating network. KLU is left out of those runs (with
    .nodeset it stops with "out of memory"), and the operating point may take 1000
    iterations before it falls back to gmin stepping, which fails at -40 C.
    """

    def __init__(self, corner, temp, vdd):
        self.name = f"{corner.name}_{self.label(temp, vdd)}"
        self.temp, self.vdd, self.vddl = float(temp), float(vdd), corner.vddl
        self.folder = Path(corner.folder) / self.name
        self.folder.mkdir(parents=True, exist_ok=True)
        header_path = Path(corner.header[0].split(None, 1)[1])
        self.header = [f".include {self._header(header_path, self.temp)}", *corner.header[1:]]
        self.options = OPTIONS.replace(" klu", "") + " itl1=1000"
        self.run_options = list(dict.fromkeys([self.options, *SETTLE_OPTIONS]))
        self.nodesets = []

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

        The 27 C point of the sweep converges with one solver setting and not another,
        and which one changes with the codes, so the settings are tried in turn.
        """
        start = self._header(Path(self.header[0].split(None, 1)[1]), 27.0, "_start")
        step = (self.temp - 27.0) / SETTLE_STEPS
        control = [*_alter_trims(self, ctrim, gtrim)]
        if step == 0:
            control += ["op"]
        else:
            control += [f"dc temp 27 {self.temp:g} {step:g}"]
        control += ["set filetype=ascii", "write settle.raw"]
        held_header = self.header
        self.header = [f".include {start}", *held_header[1:]]
        self.nodesets = []
        failures = []
        try:
            for options in SETTLE_OPTIONS:
                try:
                    spice.run(tank_deck(self, "tank start point", [], control, options=options),
                              self.folder, "settle")
                    break
                except spice.SimulationError as error:
                    failures.append(f"{options}: {error}")
            else:
                raise spice.SimulationError("no start point; " + " | ".join(failures))
        finally:
            self.header = held_header
        self.nodesets = nodesets(self.folder / "settle.raw")
        return self.nodesets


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


def nodesets(raw_path):
    """.nodeset lines for every circuit node at the last point of an ASCII raw file."""
    path = Path(raw_path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise spice.SimulationError(f"{path}: not an ASCII raw file ({error})") from None
    names = [lines[names_at + k].split()[1] for k in range(count)]
    values = " ".join(lines[values_at:]).split()[-count:]
    if len(values) != count:
        raise spice.SimulationError(f"{path}: {len(values)} values for {count} vectors")
    result = []
    for name, value in zip(names, values):
        # device-internal nodes (with #) cannot take a nodeset
        if name.startswith("v(") and "#" not in name:
            number = float(value.split(",")[0])
            if not np.isfinite(number):
                raise spice.SimulationError(f"{path}: {name} is not a number")
            result.append(f".nodeset {name}={number:.6g}")
    if not result:
        raise spice.SimulationError(f"{path}: no node voltages")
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
