# =============================================================================
# dac.tcl      layout of the DAC1 and DAC2 current switches
# =============================================================================

# Paths are taken from the working folder, so Magic must start in the project root.
set root  [pwd]
set build $root/build/gds
set kit   $::env(PDK_ROOT)/ihp-sg13g2
file mkdir $build/pcells
set ::env(KLAYOUT_PATH) $kit/libs.tech/klayout

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
# Every x is moved east by shift, which is set for the column right of the
# switch rows.
set shift 0.0

proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$x1 + $::shift}]
    set x2 [expr {$x2 + $::shift}]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# contact or via centred on x y
proc via {layer x y {w 0.4} {h 0.4}} {
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

proc place {cell name x y} {
    set x [expr {$x + $::shift}]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# one kit PCell, written to its own GDS as a plain cell
set pcell_code {
import json, os, sys
import klayout.db as db
tech = os.environ["KLAYOUT_PATH"] + "/python"
sys.path[:0] = [tech, tech + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib
name, kind, params, out = sys.argv[1:5]
layout = db.Layout()
layout.technology_name = "sg13g2"
variant = layout.create_cell(kind, "SG13_dev", json.loads(params))
cell = layout.create_cell(name)
cell.copy_tree(variant)
cell.write(out)
}

proc pcell {name kind params} {
    global build pcell_code
    exec $::env(PYTHON_EXE) -c $pcell_code $name $kind $params $build/pcells/$name.gds
    gds read $build/pcells/$name.gds
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# Kit cells keep their own layers, so they are read as they are.
gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

pcell dac_tail1  nmosHV {{"w": "200u", "l": "2u", "ng": 4}}
pcell dac_tail2  nmosHV {{"w": "100u", "l": "2u", "ng": 2}}
pcell dac_diode  nmosHV {{"w": "40u", "l": "2u", "ng": 1}}
pcell dac_sink   nmosHV {{"w": "20u", "l": "2u", "ng": 1}}
pcell dac_half   nmosHV {{"w": "5u", "l": "2u", "ng": 1}}
pcell dac_run    nmosHV {{"w": "4u", "l": "0.45u", "ng": 1}}
pcell dac_small  nmosHV {{"w": "1u", "l": "0.45u", "ng": 1}}
pcell dac_smallp pmosHV {{"w": "1u", "l": "0.45u", "ng": 1}}
pcell dac_rreset rppd   {{"w": "1u", "l": "46u", "b": 0}}
pcell dac_rdelay rppd   {{"w": "1u", "l": "2.05u", "b": 0}}
pcell dac_cdelay cmim   {{"w": "3.1u", "l": "3.1u"}}

load dac
snap internal

# -----------------------------------------------------------------------------
# Switch rows
# -----------------------------------------------------------------------------
# Columns are 7.2 um apart. In the upper row each DAC has its split pair
# outside and its data pair inside, mirrored about the DAC's own centre, so the
# two halves of each pair see alike surroundings and wiring. The clock pair
# of each DAC sits beneath its data pair. DAC1's clock pair has two emitters a
# side, drawn as two cells each in the order S D D S, and DAC2 starts one
# column further east to make room for them.
set pitch 7.2
set low   -7.6
set east  7.2
proc column {i} { return [expr {$i * $::pitch}] }

foreach {i name} {0 QS1P 1 QD1P 2 QD1N 3 QS1N 5 QS2P 6 QD2P 7 QD2N 8 QS2N} {
    place npn13G2 $name [column $i] 0
}
foreach {i name} {0 QR1 1 QC1S 2 QC1D 3 QC1DB 4 QC1SB 5 QR2 6 QC2S 7 QC2D} {
    place npn13G2 $name [column $i] $low
}

# collectors up to the output buses
foreach i {0 1 2 3 5 6 7 8} {
    set x [column $i]
    rect metal1 [expr {$x - 0.3}] 1.01 [expr {$x + 0.3}] 5.0
    via  via1 $x 4.5 0.4 0.8
}
foreach {name first} {o1p 0 o1n 2 o2p 5 o2n 7} {
    pin $name metal2 [expr {[column $first] - 0.6}] 3.9 [expr {[column [expr {$first + 1}]] + 0.6}] 5.1
}

# data pair emitters joined between the pair
foreach first {1 6} {
    rect metal2 [column $first] -0.5 [column [expr {$first + 1}]] 0.5
}

# bases of the upper row to the vdda, dp and dn lines. The lines lie with dp and
# dn either side of vdda, and ckdp and ckdn either side of vrst, so that each
# pair couples alike to its neighbours.
set lines {dp -1.75 vdda -2.65 dn -3.55 ckdp -9.35 vrst -10.25 ckdn -11.15}
proc line {name} { return [dict get $::lines $name] }
foreach {i net} {0 vdda 1 dp 2 dn 3 vdda 5 vdda 6 dp 7 dn 8 vdda} {
    set x [column $i]
    rect metal1 [expr {$x - 0.9}] [expr {[line $net] - 0.25}] [expr {$x - 0.5}] -1.02
    via  via1 [expr {$x - 0.7}] [line $net]
}
rect metal2 -1.0 [expr {[line vdda] - 0.25}] [expr {57.0 + $east}] [expr {[line vdda] + 0.25}]
label vdda c metal2
port make
pin dp metal2 [expr {[column 1] - 1.0}] [expr {[line dp] - 0.25}] [expr {[column 6] - 0.4}] [expr {[line dp] + 0.25}]
pin dn metal2 [expr {[column 2] - 1.0}] [expr {[line dn] - 0.25}] [expr {[column 7] - 0.4}] [expr {[line dn] + 0.25}]

# collectors of the lower row up to metal3; QC1DB joins QC1D on metal2
foreach i {0 1 2 3 4 5 6 7} {
    set x [expr {[column $i] + 0.65}]
    rect metal1 [expr {$x - 0.3}] [expr {$low + 1.01}] [expr {$x + 0.3}] [expr {$low + 2.0}]
    via  via1 $x [expr {$low + 1.65}]
    rect metal2 [expr {$x - 0.25}] [expr {$low + 1.4}] [expr {$x + 0.25}] [expr {$low + 2.6}]
    if {$i != 3} { via via2 $x [expr {$low + 2.3}] }
}
rect metal2 [expr {[column 2] + 0.4}] [expr {$low + 2.05}] [expr {[column 3] + 0.9}] [expr {$low + 2.55}]

# split pair emitters: metal3 down each side, metal4 across below the row
foreach first {0 5} {
    set xs [expr {[column $first] + 0.65}]
    set xc [expr {[column [expr {$first + 1}]] + 0.65}]
    set xd [expr {[column [expr {$first + 2}]] + 0.65}]
    set xn [expr {[column [expr {$first + 3}]] + 0.65}]
    foreach x [list $xs $xn] { via via2 $x 0 }
    rect metal3 [expr {$xs - 0.25}] [expr {$low + 2.0}] [expr {$xs + 0.25}] 0.3
    rect metal3 [expr {$xn - 0.25}] -4.8 [expr {$xn + 0.25}] 0.3
    rect metal3 [expr {$xc - 0.25}] [expr {$low + 2.0}] [expr {$xc + 0.25}] -4.3
    rect metal4 [expr {$xs - 0.25}] -4.8 [expr {$xn + 0.25}] -4.3
    foreach x [list $xs $xc $xn] { via via3 $x -4.55 }

    # data pair emitters down to the pulse-side clock transistor
    via  via2 $xd 0
    rect metal3 [expr {$xd - 0.25}] [expr {$low + 2.0}] [expr {$xd + 0.25}] 0.3
}

# QC1SB collector up to the split pair's metal4
set x [expr {[column 4] + 0.65}]
rect metal3 [expr {$x - 0.25}] [expr {$low + 2.0}] [expr {$x + 0.25}] -4.3
rect metal4 [expr {[column 3] + 0.65}] -4.8 [expr {$x + 0.25}] -4.3
via  via3 $x -4.55

# bases of the lower row to the vrst and clock lines
foreach {i net} {0 vrst 1 ckdp 2 ckdn 3 ckdn 4 ckdp 5 vrst 6 ckdp 7 ckdn} {
    set x [column $i]
    rect metal1 [expr {$x - 0.9}] [expr {[line $net] - 0.25}] [expr {$x - 0.5}] [expr {$low - 1.02}]
    via  via1 [expr {$x - 0.7}] [line $net]
}
rect metal2 -1.0 [expr {[line vrst] - 0.25}] [expr {53.6 + $east}] [expr {[line vrst] + 0.25}]
rect metal2 [expr {[column 1] - 1.0}] [expr {[line ckdp] - 0.25}] [expr {60.7 + $east}] [expr {[line ckdp] + 0.25}]
rect metal2 [expr {[column 2] - 1.0}] [expr {[line ckdn] - 0.25}] [expr {63.7 + $east}] [expr {[line ckdn] + 0.25}]

# tail nodes: emitter bars of the lower row
rect metal2 [column 0] [expr {$low - 0.5}] [column 4] [expr {$low + 0.5}]
rect metal2 [column 5] [expr {$low - 0.5}] [column 7] [expr {$low + 0.5}]

# -----------------------------------------------------------------------------
# Tail mirror
# -----------------------------------------------------------------------------
# One row of wide fingers, 2 um long, sources down to the ground bus and drains
# up to the tail lines. MT1 is split in two halves either side of MD and MT2,
# so its centroid lies between them. MT2 keeps its two fingers in one device
# with a shared drain: the drain junction loads t2, whose dip at each clock
# crossing returns as an overshoot of the DAC2 pulse. MR1, the shorter
# reset-level sink, stands at the east end with its drain level with MRUN.
# Adjacent devices are 0.54 um apart so their thick-oxide layers meet.
set base    -66.0
set top     [expr {$base + 50.0}]
set finger  2.38
set gap     0.54
set x0      2.0
set tail_devices {}
foreach {cell name fingers} {dac_tail1 MT1A 4 dac_diode MD 1 dac_tail2 MT2 2 dac_tail1 MT1B 4 dac_sink MR1 1} {
    lappend tail_devices $name $x0 $fingers
    set count($name) $fingers
    set at($name) $x0
    set x0 [expr {$x0 + $fingers * $finger + 0.3 + $gap}]
}
set mr1_base [expr {-42.25 - 0.9 - 20.0}]
foreach {cell name} {dac_tail1 MT1A dac_diode MD dac_tail2 MT2 dac_tail1 MT1B} {
    place $cell $name $at($name) $base
}
place dac_sink MR1 $at(MR1) $mr1_base

# gates: one poly bar under the row, contacted between the strips
set gate_y [expr {$base - 0.55}]
rect poly [expr {$at(MT1A) + 0.34}] [expr {$base - 0.9}] [expr {$at(MR1) + 2.34}] [expr {$base - 0.18}]
rect poly [expr {$at(MR1) + 0.34}] [expr {$base - 0.9}] [expr {$at(MR1) + 2.34}] [expr {$mr1_base - 0.1}]
foreach {name start fingers} $tail_devices {
    if {$name eq "MD"} continue
    for {set k 0} {$k < $fingers} {incr k} {
        set xg [expr {$start + 1.34 + $k * $finger}]
        via pc   $xg $gate_y
        via via1 $xg $gate_y
    }
}
rect metal2 [expr {$at(MT1A) - 0.2}] [expr {$gate_y - 0.25}] [expr {64.9 + $east}] [expr {$gate_y + 0.25}]

# sources down to the ground bus over a substrate tie, which turns up both ends
set bus_y [expr {$base - 2.1}]
rect psd    [expr {$at(MT1A) - 1.4}] [expr {$bus_y - 0.3}] [expr {$at(MR1) + 4.06}] [expr {$bus_y + 0.3}]
rect psc    [expr {$at(MT1A) - 1.33}] [expr {$bus_y - 0.23}] [expr {$at(MR1) + 3.99}] [expr {$bus_y + 0.23}]
foreach {name start fingers} $tail_devices {
    set bottom [expr {$name eq "MR1" ? $mr1_base : $base}]
    for {set k 0} {$k <= $fingers} {incr k 2} {
        set xs [expr {$start + 0.15 + $k * $finger}]
        rect metal1 [expr {$xs - 0.2}] [expr {$bus_y - 0.3}] [expr {$xs + 0.2}] [expr {$bottom + 0.2}]
    }
}

# drains up: t1 and t2 on metal2 bars above the row
set t1_y [expr {$top + 0.9}]
set t2_y [expr {$top + 1.9}]
foreach {name net} {MT1A t1 MT2 t2 MT1B t1} {
    set y [expr {$net eq "t1" ? $t1_y : $t2_y}]
    for {set k 1} {$k <= $count($name)} {incr k 2} {
        set xd [expr {$at($name) + 0.15 + $k * $finger}]
        rect metal1 [expr {$xd - 0.2}] [expr {$top - 0.2}] [expr {$xd + 0.2}] [expr {$y + 0.2}]
        via  via1 $xd $y
    }
}
rect metal2 [expr {$at(MT1A) + 2.33}] [expr {$t1_y - 0.25}] [expr {$at(MT1B) + 7.49}] [expr {$t1_y + 0.25}]
set t2_riser [expr {[column 5] + 2.5}]
rect metal2 [expr {$at(MT2) + 2.33}] [expr {$t2_y - 0.25}] [expr {$t2_riser + 0.3}] [expr {$t2_y + 0.25}]

# tail lines up to the emitter bars
set t1_riser [expr {$at(MT1A) + 5.0}]
foreach {xr y} [list $t1_riser $t1_y $t2_riser $t2_y] {
    via  via2 $xr $y
    rect metal3 [expr {$xr - 0.3}] [expr {$y - 0.25}] [expr {$xr + 0.3}] [expr {$low + 0.4}]
    via  via2 $xr $low
}

# MD's drain down to the gate bar on metal3, which carries the ib port
set xd [expr {$at(MD) + 2.53}]
set xg [expr {$at(MD) + 1.34}]
set y  [expr {$base + 40.9}]
rect metal1 [expr {$xd - 0.2}] [expr {$base + 39.8}] [expr {$xd + 0.2}] [expr {$y + 0.2}]
via  via1 $xd $y
rect metal2 [expr {$xg - 0.2}] [expr {$y - 0.25}] [expr {$xd + 0.2}] [expr {$y + 0.25}]
via  via2 $xg $y
via  via2 $xg $gate_y
pin ib metal3 [expr {$xg - 0.3}] [expr {$gate_y - 0.25}] [expr {$xg + 0.3}] [expr {$y + 0.25}]

# MR1 drain out to the run switch
set xd [expr {$at(MR1) + 2.53}]
rect metal1 [expr {$xd - 0.2}] [expr {$mr1_base + 19.8}] [expr {$xd + 0.2}] -42.05
via  via1 $xd -42.25
rect metal2 [expr {$xd - 0.2}] -42.5 [expr {59.18 + $east}] -42.0

# ground bus, out to the column's riser
pin vss metal1 [expr {$at(MT1A) - 1.4}] [expr {$bus_y - 0.5}] [expr {67.3 + $east}] [expr {$bus_y + 0.5}]
via  via1 [expr {67.0 + $east}] $bus_y
rect metal2 [expr {66.7 + $east}] [expr {$bus_y - 0.5}] [expr {67.3 + $east}] [expr {$bus_y + 1.0}]
via  via2 [expr {67.0 + $east}] [expr {$bus_y + 0.6}]

# Alone, the tie under the row would leave the upper parts of the 50 um fingers
# more than the 20 um from a substrate tie that the kit's latch-up rule LU.b
# allows for any part of N+ Activ in PWell. So the bus tie turns up both ends
# of the row to its top, 0.5 um outside the thick oxide, and no part of a
# finger is more than 17 um from a tie.
foreach x [list [expr {$at(MT1A) - 1.4}] [expr {$at(MR1) + 3.46}]] {
    rect psd    $x [expr {$bus_y - 0.3}] [expr {$x + 0.6}] $top
    rect psc    [expr {$x + 0.07}] [expr {$bus_y - 0.23}] [expr {$x + 0.53}] [expr {$top - 0.07}]
    rect metal1 $x [expr {$bus_y - 0.5}] [expr {$x + 0.6}] $top
}

# -----------------------------------------------------------------------------
# Reset level, power-down and bias parts
# -----------------------------------------------------------------------------
set shift $east

# metal3 risers: vrst, vdda, ib, onb and vss
rect metal3 53.0 -63.9 53.6 [expr {[line vrst] + 0.25}]
via  via2 53.3 [line vrst]
rect metal3 56.2 -58.8 56.8 [expr {[line vdda] + 0.25}]
via  via2 56.5 [line vdda]
rect metal3 64.3 [expr {$gate_y - 0.25}] 64.9 -23.8
via  via2 64.6 $gate_y
rect metal3 65.5 -57.9 66.1 -44.7
rect metal3 66.7 [expr {$bus_y + 0.3}] 67.3 -30.5

# substrate tie beside the switches, down to the ground bus
rect psd    55.5  [expr {$bus_y - 0.3}]  56.1  -35.5
rect psc    55.57 [expr {$bus_y - 0.23}] 56.03 -35.57
rect metal1 55.5  [expr {$bus_y - 0.3}]  56.1  -35.5

# RR from vdda to vrst
place dac_rreset RR 50.0 -64.0
rect metal1 50.02 -17.92 56.8 -17.52
via  via1 56.5 -17.72
rect metal2 56.2 -18.0 56.8 -16.8
via  via2 56.5 -17.1
rect metal1 50.02 -64.48 53.6 -64.08
via  via1 53.3 -64.28
rect metal2 53.0 -64.5 53.6 -63.3
via  via2 53.3 -63.6

# MR0, half unit from ib into vrst
place dac_half MR0 58.0 -30.0
rect poly 58.34 -24.9 60.34 -24.25
via  pc 59.34 -24.55
rect metal1 59.04 -24.75 59.64 -23.75
via  via1 59.34 -24.05
rect metal2 59.04 -24.3 64.9 -23.8
via  via2 64.6 -24.05
rect metal1 57.95 -31.0 58.35 -29.8
via  via1 58.15 -30.75
rect metal2 53.0 -31.0 58.35 -30.5
via  via2 53.3 -30.75
rect metal1 60.33 -31.0 60.73 -29.8
via  via1 60.53 -30.75
rect metal2 60.33 -31.0 67.3 -30.5
via  via2 67.0 -30.75

# MRUN, run switch on the drain side
place dac_run MRUN 58.0 -40.0
rect poly 58.34 -35.9 58.79 -35.2
via  pc 58.565 -35.45
pin run metal1 58.365 -35.65 58.765 -34.8
rect metal1 57.95 -41.0 58.35 -39.8
via  via1 58.15 -40.75
rect metal2 53.0 -41.0 58.35 -40.5
via  via2 53.3 -40.75
rect metal1 58.78 -42.5 59.18 -39.8
via  via1 58.98 -42.25

# MOFF pulls the mirror gate down in power-down
place dac_small MOFF 58.0 -47.0
rect poly 58.34 -45.9 58.79 -45.2
via  pc 58.565 -45.45
rect metal1 58.365 -45.65 58.765 -44.65
via  via1 58.565 -44.95
rect metal2 58.3 -45.2 66.1 -44.7
via  via2 65.8 -44.95
rect metal1 57.95 -47.9 58.35 -46.8
via  via1 58.15 -47.65
rect metal2 57.95 -47.9 64.9 -47.4
via  via2 64.6 -47.65
rect metal1 58.78 -48.8 59.18 -46.8
via  via1 58.98 -48.55
rect metal2 58.78 -48.8 67.3 -48.3
via  via2 67.0 -48.55

# inverter from on to onb
place dac_small MINVN 58.0 -52.0
rect poly 58.34 -50.9 58.79 -50.2
via  pc 58.565 -50.45
rect metal1 58.365 -50.65 58.765 -49.65
via  via1 58.565 -49.95
rect metal1 57.95 -52.9 58.35 -51.8
via  via1 58.15 -52.65
rect metal2 57.95 -52.9 66.1 -52.4
via  via2 65.8 -52.65
rect metal1 58.78 -53.8 59.18 -51.8
via  via1 58.98 -53.55
rect metal2 58.78 -53.8 67.3 -53.3
via  via2 67.0 -53.55

place dac_smallp MINVP 58.0 -57.0
rect poly 58.34 -55.9 58.79 -55.2
via  pc 58.565 -55.45
rect metal1 58.365 -55.65 58.765 -54.65
via  via1 58.565 -54.95
rect metal1 57.95 -57.9 58.35 -56.8
via  via1 58.15 -57.65
rect metal2 57.95 -57.9 66.1 -57.4
via  via2 65.8 -57.65
rect metal1 58.78 -58.8 59.18 -56.8
via  via1 58.98 -58.55
rect metal2 56.2 -58.8 59.18 -58.3
via  via2 56.5 -58.55
rect nwell 57.38 -60.9 59.75 -55.38
rect ntap 57.9 -60.4 59.3 -59.6
rect ntapc 57.97 -60.33 59.23 -59.67
rect metal1 57.9 -60.4 59.3 -59.6
via  via1 58.98 -60.0
rect metal2 58.78 -60.3 59.18 -58.3

# both inverter gates on metal3
rect metal2 58.365 -50.2 58.765 -49.7
rect metal2 58.365 -55.2 58.765 -54.7
via  via2 58.565 -49.95
via  via2 58.565 -54.95
pin on metal3 58.315 -55.2 58.815 -49.7

# -----------------------------------------------------------------------------
# Clock delay
# -----------------------------------------------------------------------------
# RDN and CDN are copies of RDP and CDP placed beside them, so both clock
# phases see the same delay.
place dac_rdelay RDP 60.0 -6.0
place dac_rdelay RDN 63.0 -6.0
pin clkp metal1 60.02 -3.82 60.98 -3.0
pin clkn metal1 63.02 -3.82 63.98 -3.0
rect metal1 60.3 [expr {[line ckdp] - 0.25}] 60.7 -6.2
via  via1 60.5 [line ckdp]
rect metal1 63.3 [expr {[line ckdn] - 0.25}] 63.7 -6.2
via  via1 63.5 [line ckdn]

place dac_cdelay CDP 69.0 -8.0
place dac_cdelay CDN 75.6 -8.0

# top plates down to the clock lines
rect metal2 60.7 [expr {[line ckdp] - 0.25}] 66.5 [expr {[line ckdp] + 0.25}]
rect metal2 63.7 [expr {[line ckdn] - 0.25}] 80.5 [expr {[line ckdn] + 0.25}]
foreach {x y} [list 66.2 [line ckdp] 80.2 [line ckdn]] {
    via  via2 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 1.4}]
    via  via3 $x [expr {$y + 1.1}]
    rect metal4 [expr {$x - 0.3}] [expr {$y + 0.8}] [expr {$x + 0.3}] [expr {$y + 2.4}]
    via  via4 $x [expr {$y + 2.1}]
    rect metal5 [expr {$x - 0.5}] [expr {$y + 1.7}] [expr {$x + 0.5}] -5.5
    via  via5 $x -6.0 0.62 0.62
}
rect metal6 65.37 -6.9 69.5 -5.1
rect metal6 78.0 -6.9 80.83 -5.1

# bottom plates to vss
rect metal5 70.0 -10.5 78.0 -8.5
via  via4 74.0 -10.1
rect metal4 73.7 -10.4 74.3 -9.0
via  via3 74.0 -9.3
rect metal3 73.7 -31.0 74.3 -9.0
rect metal3 66.7 -31.0 74.3 -30.5

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
select top cell
gds write $build/dac.gds
quit -noprompt
