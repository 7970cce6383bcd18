# =============================================================================
# fullscale.py      input_gm Reff and DAC1 current, block benches
# =============================================================================
"""Full scale at one corner: Reff of the input stage and the average DAC1 current."""

from . import measure, spice
from .bench import PERIOD, ROOT, deck, include

BIAS_BLOCK = [include(ROOT / "benches" / "bias_static.inc")]
# the options and time step of the dac bench, which carry the clock receiver through
# every corner
DAC_OPTIONS = ".option method=gear reltol=1e-4"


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

    The comparator holds its decision on a fixed input and drives the DAC, on the same
    clock, loads and supply ramp as the dac bench.
    """
    held = {"cmp_dc": 0.02, "cmp_amp": 0.0, "c3": 1, "g0": 1, "g1": 1}
    body = [include(ROOT / "benches" / "dac_parts.inc")]
    control = ["save i(vs1p) i(vs1n)", "tran 1p 60n 0 2p", "set wr_singlescale",
               "wrdata idac.txt i(vs1p) i(vs1n)"]
    spice.run(deck(corner, "DAC1 average", body, control, held, DAC_OPTIONS), corner.folder, "idac")
    data = spice.read_wrdata(corner.folder / "idac.txt", ["ip", "in"])
    return measure.dac_average(data["scale"], data["ip"], data["in"], PERIOD)
