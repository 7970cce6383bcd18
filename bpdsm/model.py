# =============================================================================
# model.py      behavioural model of the bandpass loop
# =============================================================================
"""Continuous-time loop, solved exactly between clock edges.

Differential tank, coil in series with its loss:

    C dv/dt  = i_in - i_dac1 - i_L - G v
    L di_L/dt = v - Rs i_L

Coupling high-pass into the summer input capacitance C_in:

    tau_c = Rcor (Ccor + C_in),    dv_c/dt = (v - v_c) / tau_c,    y = Ccor / (Ccor + C_in) (v - v_c)

Summer and decision at the rising edge n T (offset referred to the summer input):

    s[n] = y(nT) + k Vp q[n-1] + v_off,    q[n] = sign(s[n])

DAC1 delivers q[n] I1 from nT + t_d to nT + t_d + T/2 (return to zero). The input tone
is carried as two more states, so every segment is an exact matrix exponential.
"""

from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm

from .measure import sndr_db, tone_fit


@dataclass
class LoopParameters:
    f0: float = 250e6            # tank peak
    q: float = 250.0             # effective tank Q
    inductance: float = 20e-9
    series_r: float = 6.28
    rcor: float = 2000.0
    ccor: float = 1.5e-12
    c_in: float = 0.09e-12       # summer input and wiring
    t_d: float = 0.52e-9         # rising edge to start of the DAC pulse
    width: float = 0.5e-9        # DAC pulse width
    period: float = 1e-9
    dac1: float = 1e-3           # DAC1 peak (ip - in)
    k: float = -0.1              # direct path, in units of one DAC1 pulse step Vp
    offset: float = 0.0          # summer-input-referred offset, V
    jitter: float = 0.0          # rms clock jitter, s
    noise: float = 0.0           # summer-input-referred noise, V rms per sample
    r_eff: float = 440.0         # input stage Reff, (ip - in) units

    @property
    def tau_c(self):
        return self.rcor * (self.ccor + self.c_in)

    @property
    def hp_gain(self):
        return self.ccor / (self.ccor + self.c_in)

    @property
    def capacitance(self):
        """Tank capacitance that puts the lossy tank's peak at f0."""
        w0 = 2 * np.pi * self.f0
        c_ideal = 1 / (w0 ** 2 * self.inductance)
        return c_ideal * (1 - self.series_r ** 2 * c_ideal / self.inductance)

    @property
    def net_conductance(self):
        """Parallel conductance left after the pair, for the wanted effective Q."""
        c = self.capacitance
        loss = self.series_r * c / self.inductance
        coil_q = 2 * np.pi * self.f0 * c / loss
        return loss * coil_q / self.q - loss

    @property
    def pulse_step(self):
        """Differential tank step Vp of one DAC1 pulse."""
        return self.dac1 * self.width / self.capacitance

    @property
    def full_scale(self):
        """Peak differential input that balances the average DAC1 current."""
        return self.dac1 * self.width / self.period * self.r_eff


def _system(p, f_in):
    c, ell, g = p.capacitance, p.inductance, p.net_conductance
    w_in = 2 * np.pi * f_in
    # states: v, i_L, v_c, input cosine, input sine
    a = np.zeros((5, 5))
    a[0, :2] = [-g / c, -1 / c]
    a[0, 3] = 1 / (p.r_eff * c)
    a[1, :2] = [1 / ell, -p.series_r / ell]
    a[2, 0], a[2, 2] = 1 / p.tau_c, -1 / p.tau_c
    a[3, 4], a[4, 3] = -w_in, w_in
    b = np.zeros((5, 1))
    b[0, 0] = -1 / c
    return a, b


def _step(a, b, duration):
    """Exact zero-order-hold step over a segment: x' = Ad x + Bd u."""
    augmented = np.zeros((6, 6))
    augmented[:5, :5], augmented[:5, 5:] = a * duration, b * duration
    block = expm(augmented)
    return block[:5, :5], block[:5, 5:]


def simulate(p, f_in, amplitude, samples, seed=1):
    """Bitstream of the loop for an input tone of the given amplitude (fraction of full scale)."""
    a, b = _system(p, f_in)
    rng = np.random.default_rng(seed)
    late = p.t_d + p.width - p.period
    if not 0 < late < p.period - p.width:
        raise ValueError("the DAC pulse must straddle the next rising edge")
    cached = {}

    def steps(jitter):
        key = round(jitter * 1e16)
        if key not in cached:
            cuts = [late, p.t_d + jitter - late, p.period - p.t_d - jitter]
            cached[key] = [_step(a, b, d) for d in cuts]
            if len(cached) > 4096:
                cached.clear()
        return cached[key]

    x = np.zeros((5, 1))
    x[3, 0] = amplitude * p.full_scale
    bits = np.empty(samples)
    previous = 1.0
    vp = p.pulse_step
    for n in range(samples):
        s = p.hp_gain * (x[0, 0] - x[2, 0]) + p.k * vp * previous + p.offset
        if p.noise:
            s += rng.normal(0.0, p.noise)
        decision = 1.0 if s > 0 else -1.0
        bits[n] = decision
        jitter = rng.normal(0.0, p.jitter) if p.jitter else 0.0
        (a1, b1), (a2, b2), (a3, b3) = steps(jitter)
        x = a1 @ x + b1 * (previous * p.dac1)
        x = a2 @ x
        x = a3 @ x + b3 * (decision * p.dac1)
        previous = decision
    return bits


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
        bits = simulate(p, tone, amplitude, samples, seed=index + 1)
        results.append((tone, sndr_db(bits, 1 / p.period, tone, BAND)))
    return min(value for _, value in results), results


def stable(p, tone=250.3e6, samples=4096, amplitude=0.5):
    """A loop is stable when its tank stays bounded and the tone comes out near its level."""
    bits = simulate(p, tone, amplitude, samples)
    t = np.arange(samples) * p.period
    level, _ = tone_fit(t[samples // 2:], bits[samples // 2:], tone)
    return abs(20 * np.log10(max(level, 1e-9) / amplitude)) < 3.0


def rc_variants(p, spread=0.2):
    """The four loops with Rcor or Ccor moved by +-spread."""
    return [replace(p, **{name: getattr(p, name) * factor})
            for name in ("rcor", "ccor") for factor in (1 + spread, 1 - spread)]
