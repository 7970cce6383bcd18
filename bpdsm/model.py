# =============================================================================
# model.py      behavioural model of the bandpass loop
# =============================================================================
"""Continuous-time loop, solved exactly between clock edges.

Every current is differential, (ip - in), and the tank's differential capacitance C takes half
of it. Tank, with the coil and its loss in series:

    C dv/dt   = (u / r_eff + e[n] / r_eff - i1) / 2 - i_L - G_n v
    L di_L/dt = v - Rs i_L

Coupling high-pass into the summer input, and the summer as one pole:

    tau_c dv_c/dt = v - v_c,               tau_c = Rcor (Ccor + C_in)
    tau_s dy/dt   = A g_c (v - v_c) - r_direct i2 - y,     g_c = Ccor / (Ccor + C_in)

Decision at each rising edge nT, with the offset referred to the summer input:

    s[n] = y(nT) + A v_off,    d[n] = sign(s[n])

DAC1 gives i1 = d[n] dac1 from nT + t_d for its width, DAC2 gives i2 = d[n] dac2 on its own
edges (those of DAC1 unless set). A pulse may start anywhere in the period and last up to T,
so it may run past the next rising edge.

Tank placement. C and G put the pole of the whole filter (tank and high-pass, with the coil
zero cancelled) at w0 = 2 pi f0 with quality q:

    C = (1 + G Rs) / (w0^2 L),    G = (1 / (w0 q) - Rs / (w0^2 L)) / (L + Rs^2 / (w0^2 L) - Rs / (w0 q))

The |Z| peak and -3 dB width of the lossy tank then agree with f0 and q to within 2 ppm.

Input. The tone u at the pins carries amplitude times the full scale dac1 width / T r_eff.
The input noise e[n] is a voltage at the pins held for one period. Its variance
input_noise^2 / (2 T sinc^2(f0 T)) gives the held samples the density input_noise at f0.

Jitter. Each DAC edge is moved by its own Gaussian draw dt, which adds or removes d dac dt of
charge at that edge. Both DACs take the same clock, so their edges share each draw. The
matrices stay fixed and every segment remains an exact matrix exponential.

Compression. The pair's conductance falls by `compression` at 50 mV of tank envelope, in
proportion to the envelope squared, E^2 = v^2 + (L / C) i_L^2, read once per period:

    G_n = G + compression |G| E(nT)^2 / (50 mV)^2

The period map is interpolated linearly between G and the 50 mV conductance, which is exact
to first order in the change (about 1e-3 of the tank's decay per period at 50 mV).

Figures. Each of the tones in worst_sndr starts at its own fixed phase (its index times the
golden angle) and seed, so the worst tone spans the input phase and a run repeats exactly.
"""

import json
import math
from dataclasses import asdict, dataclass, fields, replace

import numpy as np
from scipy.linalg import expm

from .measure import sndr_db, tone_fit

SWING_REFERENCE = 50e-3
GOLDEN_ANGLE = math.pi * (3 - math.sqrt(5))


@dataclass
class LoopParameters:
    f0:          float        = 250e6     # |Z| peak of the whole tank, Hz
    q:           float        = 250.0     # effective Q of the whole tank
    inductance:  float        = 20e-9     # coil, H
    series_r:    float        = 6.28      # coil loss, ohm
    rcor:        float        = 2000.0    # coupling high-pass, ohm
    ccor:        float        = 1.5e-12   # coupling high-pass, F
    c_in:        float        = 0.09e-12  # summer input and wiring, F
    summer_gain: float        = 2.0       # pair A, V/V
    summer_pole: float        = 3e9       # Hz
    t_d:         float        = 0.52e-9   # sampling edge to DAC1 pulse start, s
    width:       float        = 0.5e-9    # DAC1 pulse width at half height, s
    period:      float        = 1e-9      # s
    dac1:        float        = 1e-3      # DAC1 peak of (ip - in), A
    dac2:        float        = 0.5e-3    # DAC2 peak of (ip - in), A
    r_direct:    float        = 4.85      # summer output per DAC2 (ip - in), ohm
    t_d2:        float | None = None      # DAC2 pulse start, s (None: as DAC1)
    width2:      float | None = None      # DAC2 pulse width, s (None: as DAC1)
    offset:      float        = 0.0       # at the summer input, V
    jitter:      float        = 0.0       # on every DAC edge, s rms
    input_noise: float        = 0.0       # at the pins, differential, V/sqrt(Hz)
    r_eff:       float        = 440.0     # input stage, (ip - in) units, ohm
    compression: float        = 0.0       # fall of the pair's conductance at 50 mV

    @property
    def tau_c(self):
        return self.rcor * (self.ccor + self.c_in)

    @property
    def hp_gain(self):
        return self.ccor / (self.ccor + self.c_in)

    @property
    def tau_s(self):
        return 1 / (2 * math.pi * self.summer_pole)

    @property
    def net_conductance(self):
        w0, ell, rs = 2 * math.pi * self.f0, self.inductance, self.series_r
        return ((1 / (w0 * self.q) - rs / (w0 ** 2 * ell))
                / (ell + rs ** 2 / (w0 ** 2 * ell) - rs / (w0 * self.q)))

    @property
    def capacitance(self):
        w0 = 2 * math.pi * self.f0
        return (1 + self.net_conductance * self.series_r) / (w0 ** 2 * self.inductance)

    @property
    def dac2_edges(self):
        t_d2 = self.t_d if self.t_d2 is None else self.t_d2
        width2 = self.width if self.width2 is None else self.width2
        return t_d2, width2

    @property
    def pulse_step(self):
        """Step of one DAC1 pulse at the summer input."""
        return self.hp_gain * self.dac1 * self.width / (2 * self.capacitance)

    @property
    def full_scale(self):
        """Peak differential input at the pins that balances the average DAC1 current."""
        return self.dac1 * self.width / self.period * self.r_eff

    @property
    def k(self):
        """Direct path at the next rising edge, in pulse steps at the summer output."""
        return -self.r_direct * self.dac2 * _direct_response(self) / (self.summer_gain * self.pulse_step)


def _direct_response(p):
    """One unit DAC2 pulse through the summer pole, read at the next rising edge."""
    start, width = p.dac2_edges

    def rise(t):
        return 1 - math.exp(-t / p.tau_s) if t > 0 else 0.0

    return rise(p.period - start) - rise(p.period - start - width)


def with_direct_path(p, k):
    """The same loop with r_direct set for a direct path of k pulse steps."""
    reach = p.dac2 * _direct_response(p)
    if reach <= 0:
        raise ValueError("DAC2 does not reach the next rising edge, so no r_direct gives this k")
    return replace(p, r_direct=-k * p.summer_gain * p.pulse_step / reach)


# -----------------------------------------------------------------------------
# Parameter files
# -----------------------------------------------------------------------------
OPTIONAL = ("t_d2", "width2")


def to_json(p, path):
    with open(path, "w") as handle:
        json.dump(asdict(p), handle, indent=2)
        handle.write("\n")


def from_json(path):
    with open(path) as handle:
        values = json.load(handle)
    if not isinstance(values, dict):
        raise ValueError(f"{path}: expected an object of loop parameters")
    names = {field.name for field in fields(LoopParameters)}
    missing, unknown = names - values.keys(), values.keys() - names
    if missing or unknown:
        raise ValueError(f"{path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
    for name, value in values.items():
        if value is None and name in OPTIONAL:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {name} = {value!r} is not a finite number")
    return LoopParameters(**values)


def check(p):
    """Refuse parameters the equations above cannot take."""
    for field in fields(p):
        value = getattr(p, field.name)
        if not (value is None and field.name in OPTIONAL) and not math.isfinite(value):
            raise ValueError(f"{field.name} = {value!r} is not a finite number")
    positive = ("f0", "q", "inductance", "series_r", "rcor", "ccor", "c_in", "summer_gain",
                "summer_pole", "period", "dac1", "r_eff", "width")
    for name in positive:
        if not getattr(p, name) > 0:
            raise ValueError(f"{name} must be positive")
    for name in ("dac2", "jitter", "input_noise", "compression"):
        if not getattr(p, name) >= 0:
            raise ValueError(f"{name} must not be negative")
    for label, (start, width) in (("DAC1", (p.t_d, p.width)), ("DAC2", p.dac2_edges)):
        if not 0 < start < p.period:
            raise ValueError(f"{label} pulse must start inside the period")
        if not 0 < width <= p.period:
            raise ValueError(f"{label} pulse width must lie in (0, T]")
    if not p.capacitance > 0:
        raise ValueError("no positive tank capacitance gives this f0 and q")


# -----------------------------------------------------------------------------
# Period map
# -----------------------------------------------------------------------------
# channels: previous decision, this decision, held noise at the pins, then the charge added
# at the DAC1 start, DAC1 end, DAC2 start and DAC2 end edges
CHANNELS = 7


def _system(p, f_in, conductance=None):
    c, ell = p.capacitance, p.inductance
    g = p.net_conductance if conductance is None else conductance
    w_in = 2 * math.pi * f_in
    # states: v, i_L, v_c, y, input cosine, input sine
    a = np.zeros((6, 6))
    a[0, :2] = [-g / c, -1 / c]
    a[0, 4] = 1 / (2 * p.r_eff * c)
    a[1, :2] = [1 / ell, -p.series_r / ell]
    a[2, 0], a[2, 2] = 1 / p.tau_c, -1 / p.tau_c
    a[3, 0] = p.summer_gain * p.hp_gain / p.tau_s
    a[3, 2] = -a[3, 0]
    a[3, 3] = -1 / p.tau_s
    a[4, 5], a[5, 4] = -w_in, w_in
    return a


def _pulses(start, width, period):
    """Parts of the period covered by the previous and by this decision's pulse."""
    end = start + width
    previous = (0.0, end - period) if end > period else None
    return previous, (start, min(end, period))


def _period_map(p, f_in, conductance=None):
    """M with x[n+1] = M [x[n], channels[n]] over one period."""
    a = _system(p, f_in, conductance)
    period = p.period

    # state change per coulomb of each DAC
    per_charge1 = np.zeros(6)
    per_charge1[0] = -1 / (2 * p.capacitance)
    per_charge2 = np.zeros(6)
    per_charge2[3] = -p.r_direct / p.tau_s
    dacs = [(p.dac1 * per_charge1, _pulses(p.t_d, p.width, period)),
            (p.dac2 * per_charge2, _pulses(*p.dac2_edges, period))]

    # segments between every pulse edge
    cuts = sorted({0.0, period, *(t for _, parts in dacs for part in parts if part for t in part)})
    phi, gamma = np.eye(6), np.zeros((6, 3))
    for low, high in zip(cuts[:-1], cuts[1:]):
        b = np.zeros((6, 3))
        b[0, 2] = 1 / (2 * p.r_eff * p.capacitance)
        for vector, parts in dacs:
            for column, part in enumerate(parts):
                if part and part[0] <= low and high <= part[1]:
                    b[:, column] += vector
        augmented = np.zeros((9, 9))
        augmented[:6, :6], augmented[:6, 6:] = a * (high - low), b * (high - low)
        block = expm(augmented)
        phi, gamma = block[:6, :6] @ phi, block[:6, :6] @ gamma + block[:6, 6:]

    # edge charges carried to the end of the period
    edges = []
    for per_charge, (start, width) in ((per_charge1, (p.t_d, p.width)), (per_charge2, p.dac2_edges)):
        end = start + width
        for t in (start, end - period if end >= period else end):
            edges.append(expm(a * (period - t)) @ per_charge)
    return np.hstack([phi, gamma, np.column_stack(edges)])


# -----------------------------------------------------------------------------
# Loop
# -----------------------------------------------------------------------------
def simulate(p, f_in, amplitude, samples, seed=1, phase=0.0, envelope=False):
    """Bitstream for a tone of the given amplitude (fraction of full scale) at the pins.

    With envelope, the tank envelope E(nT) is returned beside the bits.
    """
    check(p)
    base = _period_map(p, f_in)
    g = p.net_conductance
    change = _period_map(p, f_in, g + p.compression * abs(g)) - base if p.compression else None
    ratio = p.inductance / p.capacitance
    ends_late = [p.t_d + p.width >= p.period, sum(p.dac2_edges) >= p.period]

    rng = np.random.default_rng(seed)
    sigma = p.input_noise / math.sqrt(2 * p.period * np.sinc(p.f0 * p.period) ** 2)
    noise = sigma * rng.standard_normal(samples)
    starts, ends = p.jitter * rng.standard_normal((2, samples))

    x = np.zeros(6 + CHANNELS)
    level = amplitude * p.full_scale
    x[4], x[5] = level * math.cos(phase), level * math.sin(phase)
    bits = np.empty(samples)
    swing = np.empty(samples)
    previous, previous_end = 0.0, 0.0
    for n in range(samples):
        squared = x[0] ** 2 + ratio * x[1] ** 2
        swing[n] = squared
        decision = 1.0 if x[3] + p.summer_gain * p.offset > 0 else -1.0
        bits[n] = decision

        # charge of each edge's timing error
        start_charge = -decision * starts[n]
        end_charge = decision * ends[n]
        late1 = previous_end if ends_late[0] else end_charge
        late2 = previous_end if ends_late[1] else end_charge
        x[6:] = (previous, decision, noise[n],
                 start_charge * p.dac1, late1 * p.dac1, start_charge * p.dac2, late2 * p.dac2)
        if change is None:
            x[:6] = base @ x
        else:
            x[:6] = (base + (squared / SWING_REFERENCE ** 2) * change) @ x
        previous, previous_end = decision, end_charge
    if envelope:
        return bits, np.sqrt(swing)
    return bits


def ring_down(p, kick, periods):
    """Envelope E(nT) of the tank alone, DACs idle and no input, from a kick of the tank voltage."""
    check(p)
    base = _period_map(p, p.f0)[:, :6]
    g = p.net_conductance
    change = _period_map(p, p.f0, g + p.compression * abs(g))[:, :6] - base
    ratio = p.inductance / p.capacitance
    x = np.zeros(6)
    x[0] = kick
    swing = np.empty(periods)
    for n in range(periods):
        squared = x[0] ** 2 + ratio * x[1] ** 2
        swing[n] = squared
        x = (base + (squared / SWING_REFERENCE ** 2) * change) @ x
    return np.sqrt(swing)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
BAND = (248e6, 252e6)


def coherent_tones(count, samples, period=1e-9, band=BAND):
    """Tone frequencies on FFT bins spread across the band, clear of its edges."""
    bin_width = 1 / (samples * period)
    low, high = band[0] + 8 * bin_width, band[1] - 8 * bin_width
    return [round(f / bin_width) * bin_width for f in np.linspace(low, high, count)]


def worst_sndr(p, tones=12, samples=2 ** 14, amplitude=0.5):
    """Worst SNDR over the tones, and the list of (tone, SNDR)."""
    results = []
    for index, tone in enumerate(coherent_tones(tones, samples, p.period)):
        bits = simulate(p, tone, amplitude, samples, seed=index + 1, phase=index * GOLDEN_ANGLE)
        results.append((tone, sndr_db(bits, 1 / p.period, tone, BAND)))
    return min(value for _, value in results), results


# A loop in control keeps its tank within a few DAC1 steps (about 3 at the design values).
# One that has lost it climbs to tens of steps while its tone can still look right.
ENVELOPE_STEPS = 10


def tank_step(p):
    """Tank voltage step of one DAC1 pulse, differential."""
    return p.dac1 * p.width / (2 * p.capacitance)


def stable(p, tone=250.3e6, samples=4096, amplitude=0.5):
    """A loop is stable when its tank stays bounded and the tone comes out near its level.

    Bounded means that the tank envelope over the second half of the record stays
    under ENVELOPE_STEPS DAC1 steps.
    """
    bits, envelope = simulate(p, tone, amplitude, samples, envelope=True)
    if not np.all(np.isfinite(envelope)) or envelope[samples // 2:].max() > ENVELOPE_STEPS * tank_step(p):
        return False
    t = np.arange(samples) * p.period
    level, _ = tone_fit(t[samples // 2:], bits[samples // 2:], tone)
    return abs(20 * np.log10(max(level, 1e-9) / amplitude)) < 3.0


def rc_variants(p, spread=0.2):
    """The four loops with Rcor or Ccor moved by +-spread."""
    return [replace(p, **{name: getattr(p, name) * factor})
            for name in ("rcor", "ccor") for factor in (1 + spread, 1 - spread)]


def rc_sndr(p, spread=0.2, tones=12, samples=2 ** 14):
    """Worst SNDR of each Rcor and Ccor case, by name, and the worst of the four."""
    values = {}
    for variant in rc_variants(p, spread):
        name = ("rcor", variant.rcor / p.rcor) if variant.rcor != p.rcor else ("ccor", variant.ccor / p.ccor)
        values[f"{name[0]} x{name[1]:.1f}"], _ = worst_sndr(variant, tones, samples)
    return values, min(values.values())
