# =============================================================================
# bench.py      decks and block benches shared by the command benches
# =============================================================================
"""Deck assembly, trim search and full scale at one corner."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, spice, trim

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "bpdsm_core.spice"
PARTS = ROOT / "benches" / "parts.inc"
SEQUENCER = ROOT / "benches" / "sequencer.inc"

CORE_PINS = ("vdda vss vddl inp inn clkp clkn ibias tankp tankn dout_p dout_n "
             "bias_on res_on dac_run ctrim0 ctrim1 ctrim2 ctrim3 gtrim0 gtrim1 gtrim2").split()
CORE_LINE = "xcore " + " ".join(CORE_PINS) + " bpdsm_core"

PERIOD = 1e-9
LOOP_WAVES = ["valid", "dout_p", "dout_n", "clk", "tank", "idda", "iddl"]
CTRIM_SWEEP = (215e6, 285e6, 1401)
OPTIONS = ".option method=gear reltol=1e-4 klu"


class Corner:
    """The corner that signoff hands a command bench through its environment."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vddl = float(os.environ["SIGNOFF_VDDL"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except (KeyError, ValueError) as error:
            raise spice.SimulationError(f"corner environment incomplete: {error}") from None
        self.header = spice.header_lines()


def run_bench(main, name):
    """Run a command bench, exiting non-zero with a one-line reason when it fails."""
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def include(path):
    """Text of an include file, with $ROOT set to the project."""
    return Path(path).read_text().replace("$ROOT", str(ROOT))


def deck(corner, title, body, control, parameters=None, options=OPTIONS):
    """A whole deck: header, core, bench parts, the bench's own lines and control."""
    params = {"vin_amp": 0.0, "fin": 251e6, "t_en": 10e-9, "ck_amp": 0.1, "t_ramp": 20e-9, "on_start": 0,
              "c0": 0, "c1": 0, "c2": 0, "c3": 0, "g0": 0, "g1": 0, "g2": 0}
    params.update(parameters or {})
    lines = [f"* {title}", *corner.header, options, include(CORE),
             ".param " + " ".join(f"{k}={v:g}" for k, v in params.items()),
             *body, ".control", "set num_threads=1", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def trim_parameters(ctrim, gtrim):
    names = {f"c{i}": b for i, b in enumerate(trim.bits(ctrim, 4))}
    names.update({f"g{i}": b for i, b in enumerate(trim.bits(gtrim, 3))})
    return names


# -----------------------------------------------------------------------------
# Tank bench: the blocks on the tank, biased, trims at vdda level
# -----------------------------------------------------------------------------
# The DAC and clock receiver stay out: with them the operating point of the core
# does not converge. DAC1's collectors are a 30 fF estimate per side, the
# comparator input 50 fF per side.
BIAS_BLOCK = ["vdda vdda 0 {vdd}", "vbsup vbsup 0 {vdd}",
              "bbias vbsup ibias i = 50u * (temper + 273.15) / 300.15",
              "xbias ibias vdda ib_gm ib_res ib_sum ib_cmp ib_dac ib_clk vdda 0 bias"]
TANK = BIAS_BLOCK + [
    "lcoil_p tankp coil_p 10n", "rcoil_p coil_p vdda 3.14",
    "lcoil_n tankn coil_n 10n", "rcoil_n coil_n vdda 3.14",
    "rin_p in_ac_p 0 50", "rin_n in_ac_n 0 50", "cin_p in_ac_p inp 20p", "cin_n in_ac_n inn 20p",
    *[f"vct{i} ct{i} 0 {{c{i} * vdd}}" for i in range(4)],
    *[f"vgt{i} gt{i} 0 {{g{i} * vdd}}" for i in range(3)],
    "xgm  inp inn tankp tankn ib_gm vdda vdda 0 input_gm",
    "xres tankp tankn ib_res vdda ct0 ct1 ct2 ct3 gt0 gt1 gt2 vdda 0 resonator",
    "xhpf tankp tankn hp hn vb_sum 0 coupling_hpf",
    "xsum hp hn d2p d2n sp sn vb_sum ib_sum vdda vdda 0 summer",
    "cdac_p tankp 0 30f", "cdac_n tankn 0 30f", "ccmp_p sp 0 50f", "ccmp_n sn 0 50f",
    "cdac2_p d2p 0 20f", "cdac2_n d2n 0 20f"]


def _alter_trims(corner, ctrim, gtrim):
    lines = [f"alter vct{i} dc = {b * corner.vdd:g}" for i, b in enumerate(trim.bits(ctrim, 4))]
    lines += [f"alter vgt{i} dc = {b * corner.vdd:g}" for i, b in enumerate(trim.bits(gtrim, 3))]
    return lines


def tank_sweeps(corner, codes, tag, sweep):
    """Complex tank impedance for each (ctrim, gtrim) pair: code -> (freqs, Z)."""
    body = [*TANK, "itank tankn tankp dc 0 ac 1"]
    control = []
    start, stop, points = sweep
    for index, (ctrim, gtrim) in enumerate(codes):
        control += _alter_trims(corner, ctrim, gtrim)
        control += [f"ac lin {points} {start:g} {stop:g}",
                    "let zt = v(tankp) - v(tankn)",
                    f"wrdata {tag}_{index}.txt real(zt) imag(zt)", "destroy all"]
    text = deck(corner, f"tank sweep {tag}", body, ["set wr_singlescale"] + control)
    spice.run(text, corner.folder, tag)
    result = {}
    for index, code in enumerate(codes):
        data = spice.read_wrdata(corner.folder / f"{tag}_{index}.txt", ["re", "im"])
        result[code] = (data["scale"], data["re"] + 1j * data["im"])
    return result


def trim_search(corner, log=print):
    """ctrim for the smallest peak error, then gtrim nearest Q = 250, as in the trim rules."""
    nominal_gtrim = 3
    sweeps = tank_sweeps(corner, [(c, nominal_gtrim) for c in range(16)], "ctrim", CTRIM_SWEEP)
    peaks = {}
    for (ctrim, _), (freqs, impedance) in sweeps.items():
        magnitude = np.abs(impedance)
        peaks[ctrim] = freqs[int(np.argmax(magnitude))] / 1e6
        log(f"peak_ctrim{ctrim}_mhz = {peaks[ctrim]:.3f}")
    ctrim = trim.pick_ctrim(peaks)
    # 10 kHz steps resolve Q up to about 2000, and +-25 MHz reaches the -3 dB points of
    # a tank with |Q| down to 5
    centre = peaks[ctrim] * 1e6
    sweeps = tank_sweeps(corner, [(ctrim, g) for g in range(8)], "gtrim",
                         (centre - 25e6, centre + 25e6, 5001))
    q_by_code, peak_by_code = {}, {}
    for (_, gtrim), (freqs, impedance) in sweeps.items():
        peak_by_code[gtrim], q_by_code[gtrim] = measure.resonance(freqs, impedance)
        log(f"q_gtrim{gtrim} = {q_by_code[gtrim]:.1f}")
    gtrim = trim.pick_gtrim(q_by_code)
    return ctrim, gtrim, peak_by_code[gtrim] / 1e6, q_by_code[gtrim]


# -----------------------------------------------------------------------------
# Full scale: Reff of input_gm and the average DAC1 current, block benches
# -----------------------------------------------------------------------------
def input_reff(corner, frequency=251e6):
    """Reff = d(vinp - vinn) / d(ip - in) of input_gm at the tone frequency."""
    body = BIAS_BLOCK + [
        "xgm inp inn outp outn ib_gm vdda vdda 0 input_gm",
        "vsense_p vdda outp_s 0", "vsense_n vdda outn_s 0",
        "rload_p outp_s outp 0.01", "rload_n outn_s outn 0.01",
        "vac_p src_p 0 dc 0 ac 0.5", "vac_n src_n 0 dc 0 ac -0.5",
        "rs_p src_p ac_p 50", "rs_n src_n ac_n 50",
        "cc_p ac_p inp 20p", "cc_n ac_n inn 20p"]
    control = [f"ac lin 1 {frequency:g} {frequency:g}",
               "let vin = v(inp) - v(inn)",
               "let iout = i(vsense_p) - i(vsense_n)",
               "let reff = mag(vin / iout)",
               "print reff"]
    log = spice.run(deck(corner, "input_gm Reff", body, control), corner.folder, "reff")
    values = spice.measures(log)
    if "reff" not in values:
        raise spice.SimulationError("reff not printed")
    return values["reff"]


def dac_current(corner):
    """Average of DAC1 (ip - in) over one period with the data held high.

    The DAC's cold operating point does not converge, so the supplies ramp from zero.
    """
    body = [
        "vdda vdda 0 pwl(0 0 10n {vdd})", "vbsup vbsup 0 pwl(0 0 10n {vdd})",
        "von on 0 pwl(0 0 15n 0 15.1n {vdd})",
        "bbias vbsup ibias i = 50u * (temper + 273.15) / 300.15",
        "xbias ibias on ib_gm ib_res ib_sum ib_cmp ib_dac ib_clk vdda 0 bias",
        "vck_p ck_src_p 0 pulse(-0.1 0.1 0 50p 50p 450p 1n)",
        "vck_n ck_src_n 0 pulse(0.1 -0.1 0 50p 50p 450p 1n)",
        "rck_p ck_src_p ck_ac_p 50", "rck_n ck_src_n ck_ac_n 50",
        "cck_p ck_ac_p clkp 2p", "cck_n ck_ac_n clkn 2p",
        "xclk clkp clkn ckl_p ckl_n ckd_p ckd_n ib_clk on vdda 0 clock_rx",
        "vdp dp 0 pwl(0 0 10n {vdd})", "vdn dn 0 pwl(0 0 10n {vdd - 0.3})",
        "xdac dp dn ckd_p ckd_n on o1p o1n o2p o2n ib_dac on vdda 0 dac",
        "vs1p vdda o1p 0", "vs1n vdda o1n 0",
        "rt2p vdda o2p 600", "rt2n vdda o2n 600",
        "cl_p ckl_p 0 30f", "cl_n ckl_n 0 30f"]
    control = ["tran 1p 60n 0 5p", "set wr_singlescale",
               "wrdata idac.txt i(vs1p) i(vs1n)"]
    spice.run(deck(corner, "DAC1 average", body, control), corner.folder, "idac")
    data = spice.read_wrdata(corner.folder / "idac.txt", ["ip", "in"])
    return measure.dac_average(data["scale"], data["ip"], data["in"], PERIOD)
