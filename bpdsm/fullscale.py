# =============================================================================
# fullscale.py      input_gm Reff and DAC1 current, block benches
# =============================================================================
"""Full scale at one corner: Reff of the input stage and the average DAC1 current."""

from . import measure, spice
from .bench import PERIOD, ROOT, deck, include

BIAS_BLOCK = [include(ROOT / "benches" / "bias_static.inc")]


def input_reff(corner, frequency=251e6):
    """Reff = d(vinp - vinn) / d(ip - in) of input_gm at the tone frequency, and the
    divider |vinp - vinn| / |vsource| from the 50 ohm sources and 20 pF couplings.

    Both are read at the pins, where full scale and the test tone are defined.
    """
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
               "let divider = mag(vin)",
               "print reff divider"]
    log = spice.run(deck(corner, "input_gm Reff", body, control), corner.folder, "reff")
    values = spice.measures(log)
    for name in ("reff", "divider"):
        if name not in values:
            raise spice.SimulationError(f"{name} not printed")
    if not 0 < values["divider"] <= 1:
        raise spice.SimulationError(f"input divider {values['divider']:g} out of range")
    return values["reff"], values["divider"]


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
