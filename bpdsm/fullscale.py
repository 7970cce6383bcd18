# =============================================================================
# fullscale.py      input_gm Reff at the pins, block bench
# =============================================================================
"""Reff of the input stage, which with the average DAC1 current sets the full scale."""

from . import spice
from .bench import ROOT, deck, include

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
