# =============================================================================
# blocks.py      loop parameters from block benches at one corner
# =============================================================================
"""Block benches that feed the behavioural loop, and the fits that read them."""


import numpy as np

from . import loop, measure, model, spice, tank
from .bench import PERIOD, ROOT, deck, include, trim_parameters

CLOCK_JITTER_PINS = 0.5e-12
# Ccor of the schematic splits the measured high-pass time constant between Rcor and
# the summer input. Only tau and the gain enter the loop, so the split moves the
# +-20% cases alone.
CCOR_DESIGN = 1.366e-12
DAC_OPTIONS = ".option method=gear reltol=1e-4"
# DAC pulses read from 40 ns to 50 ns, nine pulses, with the dac bench's 4 ps step
# ceiling. A 5 ps ceiling and 51 ns moved the edges by less than 1 ps and the peaks
# by less than 0.3% against 60 ns at 2 ps (tt), at a quarter of the CPU time.
DAC_START = 40e-9
DAC_STOP = 50e-9
DAC_STEP = 4e-12
NOISE_BAND = (248e6, 252e6)
HIGHPASS_BAND = (1e6, 100e6)
SUMMER_BAND = (10e6, 1e9)
# The offset deck's servo reaches its final step of 0.25 mV a clock by about 60 ns, and
# its level is read over the 50 clocks from 66 ns.
OFFSET_DECK = ROOT / "benches" / "offset.sp"
SERVO_WINDOW = (66e-9, 50)
SERVO_DRIFT = 0.2e-3


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------
def _band(freqs, response, band, what):
    freqs = measure._vector(freqs, "freqs")
    response = np.asarray(response, dtype=complex)
    if response.shape != freqs.shape or not np.all(np.isfinite(response)):
        raise measure.MeasureError(f"{what}: response missing or garbled")
    inside = (freqs >= band[0]) & (freqs <= band[1])
    if inside.sum() < 5:
        raise measure.MeasureError(f"{what}: fewer than 5 points in the fit band")
    if np.any(response[inside] == 0):
        raise measure.MeasureError(f"{what}: zero response in the fit band")
    return 2 * np.pi * freqs[inside], response[inside]


def highpass_fit(freqs, response, band=HIGHPASS_BAND):
    """Gain g and time constant tau of g s tau / (1 + s tau).

    1/H = 1/g - j / (g w tau), so the real part gives g and the imaginary part,
    against 1/w, gives tau.
    """
    w, h = _band(freqs, response, band, "high-pass")
    inverse = 1 / h
    gain = 1 / np.mean(inverse.real)
    slope = np.sum(inverse.imag / w) / np.sum(1 / w ** 2)
    tau = -1 / (gain * slope)
    if gain <= 0 or tau <= 0:
        raise measure.MeasureError(f"not a high-pass: gain {gain:g}, tau {tau:g}")
    return float(gain), float(tau)


def lowpass_fit(freqs, response, band=SUMMER_BAND):
    """Signed gain A and pole of A / (1 + j f / f_pole)."""
    w, h = _band(freqs, response, band, "low-pass")
    inverse = 1 / h
    gain = 1 / np.mean(inverse.real)
    slope = np.sum(inverse.imag * gain * w) / np.sum(w ** 2)
    if slope <= 0:
        raise measure.MeasureError(f"not a low-pass: phase slope {slope:g}")
    return float(gain), float(1 / (2 * np.pi * slope))


def on_grid(target, freqs, response, tolerance=0.01):
    """A complex response carried to a frequency grid that matches its own point for point.

    The noise analysis steps a logarithmic grid a little differently from the AC
    analysis, by up to 0.3% at 20 GHz.
    """
    target = measure._vector(target, "target")
    freqs = measure._vector(freqs, "freqs")
    response = np.asarray(response, dtype=complex)
    if target.size != freqs.size or response.shape != freqs.shape:
        raise measure.MeasureError(f"grids of {target.size} and {freqs.size} points")
    if np.max(np.abs(target / freqs - 1)) > tolerance:
        raise measure.MeasureError("noise and gain grids differ")
    target, freqs = np.log(target), np.log(freqs)
    return np.interp(target, freqs, response.real) + 1j * np.interp(target, freqs, response.imag)


def band_density(freqs, output_noise, gain, band=NOISE_BAND):
    """Input-referred noise density, rms over the band, from output noise and gain."""
    freqs = measure._vector(freqs, "freqs")
    output_noise = measure._vector(output_noise, "output_noise", freqs.size)
    gain = np.abs(np.asarray(gain, dtype=complex))
    if gain.shape != freqs.shape or not np.all(gain > 0):
        raise measure.MeasureError("noise gain missing or zero")
    inside = (freqs >= band[0]) & (freqs <= band[1])
    if inside.sum() < 3:
        raise measure.MeasureError("fewer than 3 noise points in the band")
    return float(np.sqrt(np.mean((output_noise[inside] / gain[inside]) ** 2)))


def pulses(times, current, sampling_edges, period):
    """Delay, width and charge of each DAC pulse after a sampling edge.

    Each pulse is read in the period from a quarter period after its sampling edge,
    between the crossings of half its own peak.
    """
    times = measure._vector(times, "times")
    current = measure._vector(current, "current", times.size)
    found = []
    for edge in measure._vector(sampling_edges, "sampling_edges"):
        inside = (times >= edge + period / 4) & (times < edge + 1.25 * period)
        if inside.sum() < 10 or times[-1] < edge + 1.25 * period:
            continue
        t, i = times[inside], current[inside]
        magnitude = np.abs(i)
        peak = magnitude.max()
        if peak == 0:
            raise measure.MeasureError(f"no DAC pulse after {edge * 1e9:.3f} ns")
        start = measure.crossings(t, magnitude, rising=True, level=peak / 2)
        end = measure.crossings(t, magnitude, rising=False, level=peak / 2)
        if start.size != 1 or end.size != 1 or end[0] <= start[0]:
            raise measure.MeasureError(f"no single pulse after {edge * 1e9:.3f} ns")
        found.append((start[0] - edge, end[0] - start[0], np.trapezoid(i, t)))
    if len(found) < 8:
        raise measure.MeasureError(f"only {len(found)} DAC pulses to measure")
    return np.array(found)


def held_average(charges, period, least=3):
    """Average DAC current over a period with the data held, from signed pulse charges.

    A pulse whose sign is that of the pulse before it follows a held data value. In
    the return-to-zero half both outputs take equal halves, so the pulse's charge is
    the whole period's charge of (ip - in).
    """
    charges = measure._vector(charges, "charges")
    if period <= 0:
        raise measure.MeasureError("period must be positive")
    held = charges[1:][np.sign(charges[1:]) == np.sign(charges[:-1])]
    if held.size < least:
        raise measure.MeasureError(f"only {held.size} pulses after a held data value")
    return float(np.abs(held).mean() / period)


def crossing_slope(times, signal):
    """Mean magnitude of the slope where a signal crosses zero, both directions."""
    times = measure._vector(times, "times")
    signal = measure._vector(signal, "signal", times.size)
    slope = np.gradient(signal, times)
    edges = np.concatenate([measure.crossings(times, signal, True), measure.crossings(times, signal, False)])
    if edges.size < 4:
        raise measure.MeasureError("fewer than 4 crossings to read a slope")
    return float(np.mean(np.abs(np.interp(edges, times, slope))))


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------
def _complex_columns(path, names):
    data = spice.read_wrdata(path, [f"{n}_{part}" for n in names for part in ("re", "im")])
    return data["scale"], {n: data[f"{n}_re"] + 1j * data[f"{n}_im"] for n in names}


def _wrdata(name, vectors):
    return f"wrdata {name} " + " ".join(f"real({v}) imag({v})" for v in vectors)


def coupling_and_summer(corner, ctrim, gtrim):
    """High-pass, summer pair A and direct-path responses of the trimmed tank bench."""
    trims = trim_parameters(ctrim, gtrim)
    control = ["set wr_singlescale", "ac dec 50 1meg 3g",
               "let hpf = (v(hp) - v(hn)) / (v(tankp) - v(tankn))",
               "let pair_a = (v(sn) - v(sp)) / (v(hp) - v(hn))",
               _wrdata("coupling.txt", ["hpf", "pair_a"])]
    start = tank.start_point(corner, gtrim)
    tank.run_tank(corner, "coupling high-pass and summer", ["itank tankn tankp dc 0 ac 1"],
                  control, "coupling", trims, start)
    freqs, response = _complex_columns(corner.folder / "coupling.txt", ["hpf", "pair_a"])

    # DAC2 as (ip - in), sunk from d2p and d2n
    control = ["set wr_singlescale", "ac dec 50 1meg 3g", "let direct = v(sn) - v(sp)",
               _wrdata("direct.txt", ["direct"])]
    tank.run_tank(corner, "direct path", ["id2p d2p 0 dc 0 ac 0.5", "id2n d2n 0 dc 0 ac -0.5"],
                  control, "direct", trims, start)
    direct_freqs, direct = _complex_columns(corner.folder / "direct.txt", ["direct"])

    hp_gain, tau = highpass_fit(freqs, response["hpf"])
    summer_gain, summer_pole = lowpass_fit(freqs, response["pair_a"])
    r_direct, direct_pole = lowpass_fit(direct_freqs, direct["direct"])
    return {"hp_gain": hp_gain, "tau_c": tau, "summer_gain": summer_gain,
            "summer_pole": summer_pole, "r_direct": r_direct, "direct_pole": direct_pole}


def input_noise(corner, ctrim, gtrim):
    """Noise density at the pins, referred from the summer output in 248 to 252 MHz.

    The tank bench has no DAC and no clock, so this is the noise of input_gm, the
    resonator, the high-pass and the summer at their operating point. KLU is left
    out, because it breaks .noise.
    """
    control = ["set wr_singlescale", "ac lin 41 248meg 252meg",
               "let gain = (v(sn) - v(sp)) / (v(inp) - v(inn))", _wrdata("noise_gain.txt", ["gain"]),
               "noise v(sn, sp) iin lin 41 248meg 252meg", "setplot noise1",
               "wrdata noise_out.txt onoise_spectrum"]
    text = tank.tank_deck(corner, "input-referred noise", ["iin in_ac_n in_ac_p dc 0 ac 1"], control,
                          trim_parameters(ctrim, gtrim), _without_klu(corner),
                          tank.start_point(corner, gtrim))
    spice.run(text, corner.folder, "noise")
    freqs, gain = _complex_columns(corner.folder / "noise_gain.txt", ["gain"])
    noise = spice.read_wrdata(corner.folder / "noise_out.txt", ["onoise"])
    return band_density(noise["scale"], noise["onoise"], on_grid(noise["scale"], freqs, gain["gain"]))


def resistor_noise(corner):
    """Noise of one rppd and one rsil resistor over that of an ideal one (about 1)."""
    body = ["xrp a 0 0 rppd w=1e-6 l=10e-6 m=1 b=0", "irp 0 a dc 0 ac 1",
            "xrs b 0 0 rsil w=1e-6 l=10e-6 m=1 b=0", "irs 0 b dc 0 ac 1"]
    control = ["ac lin 1 1meg 1meg", "let r_rppd = mag(v(a))", "let r_rsil = mag(v(b))",
               "print r_rppd r_rsil"]
    for name, node, source in (("rppd", "a", "irp"), ("rsil", "b", "irs")):
        control += [f"noise v({node}) {source} lin 1 1meg 1meg",
                    f"let n_{name} = onoise_spectrum", f"print n_{name}"]
    values = spice.measures(spice.run(deck(corner, "resistor noise", body, control, options=_without_klu(corner)),
                                      corner.folder, "resistor_noise"))
    kelvin = corner.temp + 273.15
    ratios = {}
    for name in ("rppd", "rsil"):
        if f"r_{name}" not in values or f"n_{name}" not in values:
            raise spice.SimulationError(f"resistor noise of {name} not printed")
        ideal = np.sqrt(4 * 1.380649e-23 * kelvin * values[f"r_{name}"])
        ratios[name] = values[f"n_{name}"] / ideal
    return ratios


def _without_klu(corner):
    return getattr(corner, "options", DAC_OPTIONS).replace(" klu", "")


def dac_timing(corner, ctrim, gtrim):
    """DAC pulse edges and peaks, and the clock slope at the pins, comparator toggling.

    The comparator, the DACs and the clock receiver run on the dac bench's parts and
    loads, with the resonator at the trimmed codes.
    """
    params = {"cmp_dc": 0.0, "cmp_amp": 0.02, **trim_parameters(ctrim, gtrim)}
    control = ["save v(ckp) v(ckn) v(latp) v(latn) i(vs1p) i(vs1n) i(vs2p) i(vs2n)",
               f"tran 1p {DAC_STOP:g} 0 {DAC_STEP:g}", "let lat = v(latp) - v(latn)", "let ck = v(ckp) - v(ckn)",
               "let i1 = i(vs1p) - i(vs1n)", "let i2 = i(vs2p) - i(vs2n)", "set wr_singlescale",
               "wrdata dac_wave.txt lat ck i1 i2"]
    body = [include(ROOT / "benches" / "dac_parts.inc")]
    spice.run(deck(corner, "DAC pulses and loop delay", body, control, params, DAC_OPTIONS),
              corner.folder, "dac_timing")
    data = spice.read_wrdata(corner.folder / "dac_wave.txt", ["lat", "ck", "i1", "i2"])
    t = data["scale"]
    sampling = measure.crossings(t, data["lat"], rising=True)
    sampling = sampling[sampling > DAC_START]
    figures = {}
    for name, current in (("1", data["i1"]), ("2", data["i2"])):
        found = pulses(t, current, sampling, PERIOD)
        delay, width, charge = found[:, 0].mean(), found[:, 1].mean(), np.abs(found[:, 2]).mean()
        figures[f"t_d{name}"], figures[f"width{name}"] = float(delay), float(width)
        figures[f"dac{name}"] = float(charge / width)
        figures[f"idac{name}"] = held_average(found[:, 2], PERIOD)
    late = t > DAC_START
    figures["clock_slope"] = crossing_slope(t[late], data["ck"][late])
    return figures


def servo_offset(times, clock, level, output, start=SERVO_WINDOW[0], count=SERVO_WINDOW[1],
                 drift=SERVO_DRIFT):
    """Offset of a path held at its flip point by the offset deck's servo.

    The level is read at each rising clock edge after start, the decision at the slave
    output 0.75 T later. The servo turns the level at each change of the decision, so
    the level runs a limit cycle across the hysteresis, widened by the delay of the
    summer input, about the offset. The offset is the mean level over the whole cycles
    in the window, from one change of the decision to the last change of the same sense.
    At least two cycles are needed, and the means of the first and the last may differ by
    at most drift.
    """
    times = measure._vector(times, "times")
    edges, reads = loop.sample_instants(times, clock, start, count)
    levels = np.interp(edges, times, measure._vector(level, "level", times.size))
    decisions = np.sign(np.interp(reads, times, measure._vector(output, "output", times.size)))
    starts = (np.nonzero(np.diff(decisions))[0] + 1)[::2]
    if starts.size < 3:
        raise measure.MeasureError(f"the servo ran {max(starts.size - 1, 0)} whole cycles in {count} "
                                   "clocks: no flip point inside its range")
    first = levels[starts[0]:starts[1]].mean()
    last = levels[starts[-2]:starts[-1]].mean()
    if abs(first - last) > drift:
        raise measure.MeasureError("the servo level still moves over the reading window")
    return float(levels[starts[0]:starts[-1]].mean())


def offsets(corner):
    """Offsets of the summer path and of the bare comparator, in mV, from the servo deck."""
    text = include(OFFSET_DECK).splitlines()
    spice.run("\n".join([text[0], *corner.header, DAC_OPTIONS, *text[1:], ""]), corner.folder, "offset")
    data = spice.read_wrdata(corner.folder / "offset_wave.txt", ["clk", "in_s", "out_s", "in_c", "out_c"])
    t = data["scale"]
    return {"offset_mv": 1e3 * servo_offset(t, data["clk"], data["in_s"], data["out_s"]),
            "offset_cmp_mv": 1e3 * servo_offset(t, data["clk"], data["in_c"], data["out_c"])}


def in_band_rms(freqs, output_noise, gain):
    """Input-referred rms noise over the band where the gain is within 3 dB of its peak."""
    freqs = measure._vector(freqs, "freqs")
    output_noise = measure._vector(output_noise, "output_noise", freqs.size)
    gain = np.abs(np.asarray(gain, dtype=complex))
    if gain.shape != freqs.shape or not np.all(gain > 0):
        raise measure.MeasureError("noise gain missing or zero")
    inside = gain >= gain.max() / np.sqrt(2)
    if inside.sum() < 3:
        raise measure.MeasureError("fewer than 3 noise points inside the 3 dB band")
    density = (output_noise / gain) ** 2
    return float(np.sqrt(np.trapezoid(np.where(inside, density, 0.0), freqs)))


def clock_noise(corner):
    """Input-referred noise of the clock receiver at the pins, from .noise.

    The receiver sits at its balanced operating point, driven through the clock
    pins' 50 ohm and 2 pF. Its loads are estimates, 50 fF per side for the
    comparator's clock input and 80 fF for the DAC's, because with the DAC itself
    the operating point fails at fast_hot. The noise is referred to the pins and
    integrated over the receiver's 3 dB band, so that its limiting gain does not
    count.
    """
    body = [include(ROOT / "benches" / "bias_static.inc"),
            "vck_p ck_src_p 0 dc 0 ac 0.5", "vck_n ck_src_n 0 dc 0 ac -0.5",
            "rck_p ck_src_p ck_ac_p 50", "rck_n ck_src_n ck_ac_n 50",
            "cck_p ck_ac_p ckp 2p", "cck_n ck_ac_n ckn 2p",
            "xclk ckp ckn latp latn dacp dacn ib_clk vdda vdda 0 clock_rx",
            "clat_p latp 0 50f", "clat_n latn 0 50f",
            "cdck_p dacp 0 80f", "cdck_n dacn 0 80f",
            "cw_kdp dacp 0 20f", "cw_kdn dacn 0 20f"]
    control = ["set wr_singlescale", "ac dec 20 1meg 20g",
               "let gain = (v(dacp) - v(dacn)) / (v(ckp) - v(ckn))", _wrdata("clock_gain.txt", ["gain"]),
               "noise v(dacp, dacn) vck_p dec 20 1meg 20g", "setplot noise1",
               "wrdata clock_noise.txt onoise_spectrum"]
    spice.run(deck(corner, "clock receiver noise", body, control, options=DAC_OPTIONS),
              corner.folder, "clock_noise")
    freqs, gain = _complex_columns(corner.folder / "clock_gain.txt", ["gain"])
    noise = spice.read_wrdata(corner.folder / "clock_noise.txt", ["onoise"])
    return in_band_rms(noise["scale"], noise["onoise"], on_grid(noise["scale"], freqs, gain["gain"]))


def jitter(clock_noise_v, clock_slope):
    """Jitter at the DAC edges: the pins' 0.5 ps and the receiver's own, added in power."""
    if clock_slope <= 0 or clock_noise_v < 0:
        raise measure.MeasureError("jitter needs a positive slope and a noise figure")
    own = clock_noise_v / clock_slope
    return float(np.hypot(CLOCK_JITTER_PINS, own)), float(own)


def coupling_elements(hp_gain, tau_c, ccor=CCOR_DESIGN):
    """Rcor, Ccor and the summer input capacitance that give the measured gain and tau."""
    if not 0 < hp_gain <= 1 or tau_c <= 0:
        raise measure.MeasureError(f"high-pass gain {hp_gain:g} or tau {tau_c:g} out of range")
    c_in = ccor * (1 / hp_gain - 1)
    return tau_c / (ccor + c_in), ccor, c_in


# -----------------------------------------------------------------------------
# The loop's parameters
# -----------------------------------------------------------------------------
def loop_parameters(f_peak, q, paths, dac, reff, compression, offset=0.0,
                    jitter_rms=CLOCK_JITTER_PINS, noise=0.0):
    """Behavioural loop from block figures; offset is the summer input at the flip."""
    rcor, ccor, c_in = coupling_elements(paths["hp_gain"], paths["tau_c"])
    # The decision flips where the summer input is minus the model's offset, and the
    # model subtracts r_direct i2 where the bench reads the summer's response to i2.
    return model.LoopParameters(
        f0=f_peak, q=q, rcor=rcor, ccor=ccor, c_in=c_in,
        summer_gain=paths["summer_gain"], summer_pole=paths["summer_pole"],
        t_d=dac["t_d1"], width=dac["width1"], dac1=dac["dac1"],
        t_d2=dac["t_d2"], width2=dac["width2"], dac2=dac["dac2"], r_direct=-paths["r_direct"],
        offset=-offset, jitter=jitter_rms, input_noise=noise, r_eff=reff, compression=compression)
