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
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# contact or via centred on x y
proc via {layer x y {w 0.4} {h 0.4}} {
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

proc place {cell name x y} {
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

pcell dac_unit   nmosHV {{"w": "10u", "l": "2u", "ng": 2}}
pcell dac_half   nmosHV {{"w": "5u", "l": "2u", "ng": 1}}
pcell dac_run    nmosHV {{"w": "4u", "l": "0.45u", "ng": 1}}
pcell dac_small  nmosHV {{"w": "1u", "l": "0.45u", "ng": 1}}
pcell dac_smallp pmosHV {{"w": "1u", "l": "0.45u", "ng": 1}}
pcell dac_rreset rppd   {{"w": "1u", "l": "46u", "b": 0}}
pcell dac_rdelay rppd   {{"w": "1u", "l": "2.05u", "b": 0}}
pcell dac_cdelay cmim   {{"w": "3.7u", "l": "3.7u"}}

load dac
snap internal

# -----------------------------------------------------------------------------
# Switch rows
# -----------------------------------------------------------------------------
# Columns are 7.2 um apart. In the upper row each DAC has its split pair
# outside and its data pair inside, mirrored about the DAC's own centre, so the
# two halves of each pair see alike surroundings and wiring. The clock pair
# of each DAC sits side by side beneath its data pair.
set pitch 7.2
set low   -7.6
proc column {i} { return [expr {$i * $::pitch}] }

foreach {i name} {0 QS1P 1 QD1P 2 QD1N 3 QS1N 4 QS2P 5 QD2P 6 QD2N 7 QS2N} {
    place npn13G2 $name [column $i] 0
}
foreach {i name} {0 QR1 1 QC1S 2 QC1D 4 QR2 5 QC2S 6 QC2D} {
    place npn13G2 $name [column $i] $low
}

# collectors up to the output buses
foreach i {0 1 2 3 4 5 6 7} {
    set x [column $i]
    rect metal1 [expr {$x - 0.3}] 1.01 [expr {$x + 0.3}] 5.0
    via  via1 $x 4.5 0.4 0.8
}
foreach {name first} {o1p 0 o1n 2 o2p 4 o2n 6} {
    pin $name metal2 [expr {[column $first] - 0.6}] 3.9 [expr {[column [expr {$first + 1}]] + 0.6}] 5.1
}

# data pair emitters joined between the pair
foreach first {1 5} {
    rect metal2 [column $first] -0.5 [column [expr {$first + 1}]] 0.5
}

# bases of the upper row to the vdda, dp and dn lines. The lines lie with dp and
# dn either side of vdda, and ckdp and ckdn either side of vrst, so that each
# pair couples alike to its neighbours.
set lines {dp -1.75 vdda -2.65 dn -3.55 ckdp -9.35 vrst -10.25 ckdn -11.15}
proc line {name} { return [dict get $::lines $name] }
foreach {i net} {0 vdda 1 dp 2 dn 3 vdda 4 vdda 5 dp 6 dn 7 vdda} {
    set x [column $i]
    rect metal1 [expr {$x - 0.9}] [expr {[line $net] - 0.25}] [expr {$x - 0.5}] -1.02
    via  via1 [expr {$x - 0.7}] [line $net]
}
rect metal2 -1.0 [expr {[line vdda] - 0.25}] 57.0 [expr {[line vdda] + 0.25}]
label vdda c metal2
port make
pin dp metal2 [expr {[column 1] - 1.0}] [expr {[line dp] - 0.25}] [expr {[column 5] - 0.4}] [expr {[line dp] + 0.25}]
pin dn metal2 [expr {[column 2] - 1.0}] [expr {[line dn] - 0.25}] [expr {[column 6] - 0.4}] [expr {[line dn] + 0.25}]

# collectors of the lower row up to metal3
foreach i {0 1 2 4 5 6} {
    set x [expr {[column $i] + 0.65}]
    rect metal1 [expr {$x - 0.3}] [expr {$low + 1.01}] [expr {$x + 0.3}] [expr {$low + 2.0}]
    via  via1 $x [expr {$low + 1.65}]
    rect metal2 [expr {$x - 0.25}] [expr {$low + 1.4}] [expr {$x + 0.25}] [expr {$low + 2.6}]
    via  via2 $x [expr {$low + 2.3}]
}

# split pair emitters: metal3 down each side, metal4 across below the row
foreach first {0 4} {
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

# bases of the lower row to the vrst and clock lines
foreach {i net} {0 vrst 1 ckdp 2 ckdn 4 vrst 5 ckdp 6 ckdn} {
    set x [column $i]
    rect metal1 [expr {$x - 0.9}] [expr {[line $net] - 0.25}] [expr {$x - 0.5}] [expr {$low - 1.02}]
    via  via1 [expr {$x - 0.7}] [line $net]
}
rect metal2 -1.0 [expr {[line vrst] - 0.25}] 53.6 [expr {[line vrst] + 0.25}]
rect metal2 [expr {[column 1] - 1.0}] [expr {[line ckdp] - 0.25}] 60.7 [expr {[line ckdp] + 0.25}]
rect metal2 [expr {[column 2] - 1.0}] [expr {[line ckdn] - 0.25}] 63.7 [expr {[line ckdn] + 0.25}]

# tail nodes: emitter bars of the lower row
rect metal2 [column 0] [expr {$low - 0.5}] [column 2] [expr {$low + 0.5}]
rect metal2 [column 4] [expr {$low - 0.5}] 46.1 [expr {$low + 0.5}]
via via2 8.3 $low 0.4 0.8
via via2 45.8 $low 0.4 0.8

# -----------------------------------------------------------------------------
# Tail array
# -----------------------------------------------------------------------------
# Every mirror unit is 10u/2u in two fingers with its drain in the middle. The
# 36 units of MT1 (1), MT2 (2), MD (D) and MR1 (R) fill a 6 x 6 grid that is
# symmetric about its centre point, so each device has its centroid at the
# array centre and a linear gradient across the array leaves the ratios.
set plan {
    {1 2 1 1 2 1}
    {1 1 2 D 1 1}
    {2 1 D R 1 2}
    {2 1 R D 1 2}
    {1 1 D 2 1 1}
    {1 2 1 1 2 1}
}
set drains {1 t1 2 t2 D ib R nrun}
set slots  {t1 -0.55 t2 -1.35 ib -2.15 nrun -2.95}
set unit_x0    10.0
set unit_pitch 5.6
set row_y0     -18.5
set row_pitch  10.4
set left  6.5
set right 47.5
set spine {ib 6.9 t1 8.3 t2 45.8 nrun 47.0}

set number 0
set r 0
foreach row $plan {
    set y0 [expr {$row_y0 - $r * $row_pitch}]

    # Drain lines run only from their spine to the farthest unit they serve and
    # are kept narrow, since their capacitance loads the tail nodes.
    foreach net {t1 t2 ib nrun} {
        set ends [list [dict get $spine $net]]
        set c 0
        foreach kind $row {
            if {[dict get $drains $kind] eq $net} { lappend ends [expr {$unit_x0 + $c * $unit_pitch + 2.53}] }
            incr c
        }
        if {[llength $ends] == 1} continue
        set y [expr {$y0 + [dict get $slots $net]}]
        rect metal2 [expr {[tcl::mathfunc::min {*}$ends] - 0.3}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$ends] + 0.3}] [expr {$y + 0.15}]
        via  via2 [dict get $spine $net] $y
    }

    # gate line
    rect metal2 $left [expr {$y0 + 5.2}] $right [expr {$y0 + 5.7}]
    via  via2 [dict get $spine ib] [expr {$y0 + 5.45}]

    # source line over a substrate tie
    rect psd    5.0 [expr {$y0 - 4.3}] 44.0 [expr {$y0 - 3.7}]
    rect psc    5.07 [expr {$y0 - 4.23}] 43.93 [expr {$y0 - 3.77}]
    rect metal1 5.0 [expr {$y0 - 4.3}] 44.0 [expr {$y0 - 3.7}]

    set c 0
    foreach kind $row {
        set x0 [expr {$unit_x0 + $c * $unit_pitch}]
        place dac_unit MA$number $x0 $y0
        incr number

        # gates joined above the unit
        rect poly [expr {$x0 + 0.34}] [expr {$y0 + 5.1}] [expr {$x0 + 4.72}] [expr {$y0 + 5.75}]
        foreach xg {1.34 3.72} { via pc [expr {$x0 + $xg}] [expr {$y0 + 5.45}] }
        rect metal1 [expr {$x0 + 1.1}] [expr {$y0 + 5.25}] [expr {$x0 + 3.96}] [expr {$y0 + 5.65}]
        via  via1 [expr {$x0 + 2.53}] [expr {$y0 + 5.45}]

        # drain down to its line, sources down to the tie
        set y [expr {$y0 + [dict get $slots [dict get $drains $kind]]}]
        rect metal1 [expr {$x0 + 2.33}] [expr {$y - 0.25}] [expr {$x0 + 2.73}] [expr {$y0 + 0.2}]
        via  via1 [expr {$x0 + 2.53}] $y
        rect metal1 [expr {$x0 - 0.05}] [expr {$y0 - 3.7}] [expr {$x0 + 0.25}] [expr {$y0 + 0.2}]
        rect metal1 [expr {$x0 + 4.81}] [expr {$y0 - 3.7}] [expr {$x0 + 5.11}] [expr {$y0 + 0.2}]
        incr c
    }
    incr r
}
set bottom [expr {$row_y0 - 5 * $row_pitch - 4.3}]

# spines
rect metal1 5.0 [expr {$bottom - 2.0}] 6.0 [expr {$row_y0 - 3.7}]
rect metal3 [expr {[dict get $spine t1] - 0.3}] [expr {$row_y0 - 5 * $row_pitch - 0.8}] [expr {[dict get $spine t1] + 0.3}] [expr {$low + 0.4}]
rect metal3 [expr {[dict get $spine t2] - 0.3}] [expr {$row_y0 - 5 * $row_pitch - 1.6}] [expr {[dict get $spine t2] + 0.3}] [expr {$low + 0.4}]
rect metal3 [expr {[dict get $spine nrun] - 0.3}] [expr {$row_y0 - 3 * $row_pitch - 3.2}] [expr {[dict get $spine nrun] + 0.3}] [expr {$row_y0 - 2 * $row_pitch - 2.7}]
pin ib metal3 [expr {[dict get $spine ib] - 0.3}] [expr {$row_y0 - 5 * $row_pitch + 5.2}] [expr {[dict get $spine ib] + 0.3}] [expr {$row_y0 + 5.7}]

# MR1 drains out to the reset switch
rect metal2 [dict get $spine nrun] [expr {$row_y0 - 2 * $row_pitch - 3.2}] 59.18 [expr {$row_y0 - 2 * $row_pitch - 2.7}]

# mirror gate line out to the bias parts
rect metal2 $right [expr {$row_y0 + 5.2}] 64.9 [expr {$row_y0 + 5.7}]
via  via2 64.6 [expr {$row_y0 + 5.45}]

# ground bus
pin vss metal1 5.0 [expr {$bottom - 2.0}] 67.3 [expr {$bottom - 1.0}]
via  via1 67.0 [expr {$bottom - 1.5}]
rect metal2 66.7 [expr {$bottom - 2.0}] 67.3 [expr {$bottom - 0.2}]
via  via2 67.0 [expr {$bottom - 0.5}]

# -----------------------------------------------------------------------------
# Reset level, power-down and bias parts
# -----------------------------------------------------------------------------
# metal3 risers: vrst, vdda, ib, onb and vss
rect metal3 53.0 -63.9 53.6 [expr {[line vrst] + 0.25}]
via  via2 53.3 [line vrst]
rect metal3 56.2 -58.8 56.8 [expr {[line vdda] + 0.25}]
via  via2 56.5 [line vdda]
rect metal3 64.3 -47.9 64.9 [expr {$row_y0 + 5.7}]
rect metal3 65.5 -57.9 66.1 -44.7
rect metal3 66.7 [expr {$bottom - 0.8}] 67.3 -30.5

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
rect metal1 58.78 [expr {$row_y0 - 2 * $row_pitch - 3.2}] 59.18 -39.8
via  via1 58.98 [expr {$row_y0 - 2 * $row_pitch - 2.95}]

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
place dac_cdelay CDN 75.0 -8.0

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
rect metal6 65.37 -6.9 69.2 -5.1
rect metal6 78.5 -6.9 80.83 -5.1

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
