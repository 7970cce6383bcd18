# =============================================================================
# stability.py      local loop gain, input bias and start-up
# =============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from bpdsm import bench, fullscale, measure, spice, stability  # noqa: E402

DESIGN_DROP = 0.85       # input common mode below vdda, V
SWING = 0.05             # input swing per side added to the base-collector check, V
SETTLE_BAND = 0.01       # wake-up and start-up band around the final common mode, V
T_ENABLE = 5e-9
T_RAMP = 20e-9
T_STOP = 300e-9
SWEEP = "dec 40 1e3 1e10"

# The pins take up to 20 pF of coupling behind 50 ohm, so each loop is broken with the
# largest, a middle and a nearly open coupling, and the worst case counts.
COUPLINGS = [("c20p", "20p"), ("c5p", "5p"), ("c0p5", "0.5p")]

# Every local loop that regulates something, broken where it enters a MOS gate. The
# diode-connected mirrors are one-device loops with no second pole and are not listed.
LOOPS = [
    # name, cell, instance, gate net
    ("input_bias", "input_gm", "xm14", "vb"),
]


# -----------------------------------------------------------------------------
# Testbench parts
# -----------------------------------------------------------------------------
def loads(vdda, coupling="20p"):
    """Coil on the outputs, 50 ohm sources behind the coupling, sources at vdda in DC."""
    return [
        "lcoil_p tankp coil_p 10n", f"rcoil_p coil_p {vdda} 3.14",
        "lcoil_n tankn coil_n 10n", f"rcoil_n coil_n {vdda} 3.14",
        f"rin_p {vdda} in_ac_p 50", f"rin_n {vdda} in_ac_n 50",
        f"cin_p in_ac_p inp {coupling}", f"cin_n in_ac_n inn {coupling}",
    ]


def supplies(waveform):
    """vdda and the PTAT source's own supply, both with one waveform."""
    return [f"vdda vdda 0 {waveform}", f"vbsup vbsup 0 {waveform}"]


def bias_block(on):
    return [
        "bbias vbsup ibias i = 50u * (temper + 273.15) / 300.15",
        f"xbias ibias {on} ib_gm ib_res ib_sum ib_cmp ib_dac ib_clk vdda 0 bias",
    ]


def deck(corner, title, body, control, header=None):
    lines = [f"* {title}", *(header or corner.header), bench.OPTIONS, *body,
             ".control", "set num_threads=1", *control, ".endc", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Loop break
# -----------------------------------------------------------------------------
def subckt_text(netlist, cell):
    """Logical lines of one subcircuit of a netlist, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        if not inside:
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
        if words[0].lower() == ".ends":
            return lines
    raise spice.SimulationError(f"subcircuit {cell} not found in the netlist")


def broken_copy(netlist, cell, instance, net):
    """A copy of cell whose instance takes its gate from a new port net_load.

    The copy gets two more ports, net and net_load, so that the deck can place the
    injection sources between them.
    """
    lines = subckt_text(netlist, cell)
    name = f"{cell}_{instance}_break"
    header = lines[0].split()
    body, found = [], 0
    for line in lines[1:]:
        words = line.split()
        if words[0].lower() == instance:
            # MOS nodes: drain, gate, source, bulk
            if words[2].lower() != net:
                raise spice.SimulationError(f"{instance} of {cell} has its gate on {words[2]}, not {net}")
            words[2] = f"{net}_load"
            found += 1
            line = " ".join(words)
        body.append(line)
    if found != 1:
        raise spice.SimulationError(f"instance {instance} not found once in {cell}")
    return name, [" ".join([header[0], name, *header[2:], net, f"{net}_load"]), *body]


# -----------------------------------------------------------------------------
# Operating point and loop gain
# -----------------------------------------------------------------------------
def operating_point_and_loop(corner, netlist, loop, coupling, header=None, prefix=""):
    name, cell, instance, net = loop
    subckt, lines = broken_copy(netlist, cell, instance, net)
    name = f"{prefix}{name}_{coupling[0]}"
    body = [*lines, *supplies("{vdd}"), *bias_block("vdda"), *loads("vdda", coupling[1]),
            f"xgm inp inn tankp tankn ib_gm vdda vdda 0 {net} {net}_load {subckt}",
            f"vinj {net}_load {net} dc 0 ac 1", f"iinj 0 {net} dc 0 ac 0"]
    tail = "@n.xgm.xm1.nsg13_hv_nmos[ids]"
    control = [
        "op",
        f"let cm_error_mv = ((v(inp) + v(inn)) / 2 - v(vdda) + {DESIGN_DROP}) * 1000",
        f"let tail_ua = {tail} * 1e6",
        f"let vbc_swing_v = max(v(inp) - v(xgm.xp), v(inn) - v(xgm.xn)) + {SWING}",
        "print cm_error_mv tail_ua vbc_swing_v",
        f"ac {SWEEP}", "set wr_singlescale",
        f"wrdata {name}_voltage.txt v({net}) v({net}_load)",
        "alter vinj ac = 0", "alter iinj ac = 1",
        f"ac {SWEEP}",
        f"wrdata {name}_current.txt i(vinj)",
    ]
    log = spice.run(deck(corner, f"{name} loop, double injection", body, control, header),
                    corner.folder, name)
    values = spice.measures(log)
    missing = {"cm_error_mv", "tail_ua", "vbc_swing_v"} - set(values)
    if missing:
        raise spice.SimulationError(f"{name}: {', '.join(sorted(missing))} not printed")

    voltage = spice.read_wrdata(corner.folder / f"{name}_voltage.txt", ["dr", "di", "lr", "li"])
    current = spice.read_wrdata(corner.folder / f"{name}_current.txt", ["ir", "ii"])
    if not np.allclose(voltage["scale"], current["scale"]):
        raise measure.MeasureError(f"{name}: the two sweeps differ in frequency")
    loop_gain = stability.middlebrook(voltage["dr"] + 1j * voltage["di"],
                                      voltage["lr"] + 1j * voltage["li"],
                                      current["ir"] + 1j * current["ii"])
    return values, voltage["scale"], loop_gain


# -----------------------------------------------------------------------------
# Wake-up and start-up transients
# -----------------------------------------------------------------------------
def settling(corner, title, tag, sources, on, start):
    """Input common mode from a transient, with the time it needs to settle after start."""
    body = [*sources, *bias_block(on), *loads("vdda"),
            f"xgm inp inn tankp tankn ib_gm {on} vdda 0 input_gm"]
    control = ["save v(inp) v(inn) v(vdda)", f"tran 50p {T_STOP:g} 0 0.5n", "set wr_singlescale",
               "let cm_drop = v(vdda) - (v(inp) + v(inn)) / 2", f"wrdata {tag}.txt cm_drop"]
    spice.run(deck(corner, title, body, control), corner.folder, tag)
    data = spice.read_wrdata(corner.folder / f"{tag}.txt", ["cm_drop"])
    time = stability.settled_after(data["scale"], data["cm_drop"], start, SETTLE_BAND, 50e-9)
    return time, (DESIGN_DROP - data["cm_drop"][-1]) * 1e3


def wake_up(corner):
    sources = [*supplies("{vdd}"), f"von on 0 pwl(0 0 {T_ENABLE:g} 0 {T_ENABLE + 100e-12:g} {{vdd}})"]
    return settling(corner, "input_gm wake-up from power-down", "wake", sources, "on", T_ENABLE)


def start_up(corner):
    sources = supplies(f"pwl(0 0 {T_RAMP:g} {{vdd}})")
    return settling(corner, "input_gm start-up from a supply ramp", "ramp", sources, "vdda", T_RAMP)


# -----------------------------------------------------------------------------
# Loop figures at one header
# -----------------------------------------------------------------------------
def loop_figures(corner, netlist, header=None, prefix=""):
    """Operating point of the first break, and the phase margin and low-frequency gain
    of every loop and coupling. A loop that never reaches 0 dB gets None as margin."""
    operating_point, margins, gains = None, {}, {}
    for loop in LOOPS:
        for coupling in COUPLINGS:
            name = f"{prefix}{loop[0]}_{coupling[0]}"
            values, freqs, loop_gain = operating_point_and_loop(corner, netlist, loop, coupling,
                                                                header, prefix)
            if operating_point is None:
                operating_point = values
            try:
                found = stability.margins(freqs, loop_gain)
            except stability.NoCrossing as error:
                # no phase margin is printed for this corner, so the stability row fails
                print(f"{name}: {error}")
                print(f"{name}_loop_gain_lf_db = {error.low_frequency_db:.1f}")
                margins[name] = None
                gains[name] = error.low_frequency_db
                continue
            for index, (frequency, margin) in enumerate(found["crossings"], 1):
                print(f"{name}_crossing{index}_mhz = {frequency / 1e6:.2f}")
                print(f"{name}_crossing{index}_pm_deg = {margin:.1f}")
            if found["gain_margin_db"] is None:
                print(f"{name}: the phase never reaches -180 degrees below 10 GHz, no gain margin")
            else:
                print(f"{name}_gain_margin_db = {found['gain_margin_db']:.1f}")
            print(f"{name}_loop_gain_lf_db = {found['low_frequency_db']:.1f}")
            margins[name] = found["phase_margin_deg"]
            gains[name] = found["low_frequency_db"]
    return operating_point, margins, gains


def print_worst(margins, gains, suffix=""):
    _, gain = measure.worst(gains, larger_is_worse=False)
    print(f"loop_gain_lf{suffix}_db = {gain:.1f}")
    idle = [name for name, margin in margins.items() if margin is None]
    if idle:
        print(f"no phase_margin{suffix}_deg: {', '.join(idle)} never reaches 0 dB")
        return
    name, margin = measure.worst(margins, larger_is_worse=False)
    print(f"phase_margin{suffix}_deg = {margin:.1f}")
    print(f"worst loop and coupling{suffix.replace('_', ' ')}: {name}")


# -----------------------------------------------------------------------------
# Crossed passives
# -----------------------------------------------------------------------------
def crossing(corner, netlist):
    """Input bias with the corner's resistors, capacitors and HBTs moved to the opposite
    extreme, MOS, supply and temperature kept. The typical corner has no crossing."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    extreme = stability.passive_corner(text)
    if extreme == "typ":
        print("crossing: the typical corner has no opposite passive corner, not run")
        return
    path = corner.folder / "crossed_header.spice"
    path.write_text(stability.crossed_header(text))
    header = [f".include {path}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    print(f"crossing: {corner.name} with {stability.OPPOSITE[extreme]} resistors, "
          f"capacitors and HBTs")
    values, margins, gains = loop_figures(corner, netlist, header, "crossed_")
    print(f"cm_error_crossed_mv = {values['cm_error_mv']:.1f}")
    print(f"vbc_swing_crossed_v = {values['vbc_swing_v']:.3f}")
    print_worst(margins, gains, "_crossed")


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def main():
    corner = bench.Corner()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    ptat = (corner.temp + 273.15) / 300.15

    operating_point, margins, gains = loop_figures(corner, netlist)
    print(f"cm_error_mv = {operating_point['cm_error_mv']:.1f}")
    print(f"tail_error_pct = {(operating_point['tail_ua'] / (600 * ptat) - 1) * 100:.2f}")
    print(f"vbc_swing_v = {operating_point['vbc_swing_v']:.3f}")
    print(f"reff_ohm = {fullscale.input_reff(corner)[0]:.1f}")
    print_worst(margins, gains)

    # both transients must end on the operating point found above
    wake_ns, wake_error = wake_up(corner)
    print(f"wake_ns = {wake_ns * 1e9:.1f}")
    print(f"wake_cm_error_mv = {wake_error:.1f}")
    ramp_ns, ramp_error = start_up(corner)
    print(f"startup_ns = {ramp_ns * 1e9:.1f}")
    print(f"startup_cm_error_mv = {ramp_error:.1f}")
    for label, error in (("wake-up", wake_error), ("start-up", ramp_error)):
        if abs(error - operating_point["cm_error_mv"]) > SETTLE_BAND * 1e3:
            raise measure.MeasureError(f"{label} ends {error:.1f} mV from design, the operating "
                                       f"point is at {operating_point['cm_error_mv']:.1f} mV")
        print(f"{label} reaches the operating point within {SETTLE_BAND * 1e3:g} mV")

    crossing(corner, netlist)


if __name__ == "__main__":
    bench.run_bench(main, "stability")
