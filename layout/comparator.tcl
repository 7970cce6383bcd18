# =============================================================================
# comparator.tcl      layout of the master-slave CML comparator
# =============================================================================
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/comparator.tcl

set root    [pwd]
set cells   $root/build/layout/comparator
set out     $root/build/gds/comparator.gds
file mkdir $cells [file dirname $out]

# -----------------------------------------------------------------------------
# Kit devices
# -----------------------------------------------------------------------------
# KLayout's PCells are made one per process, and npn13G2 is copied from the
# kit's fixed cells, because Magic's own npn gives GDS that the DRC deck refuses.
set generate {
import os, sys
tech = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout'
sys.path[:0] = [tech + '/python', tech + '/python/pycell4klayout-api/source/python']
import klayout.db as db
sys.modules['pya'] = db
name, pcell, path = sys.argv[1:4]
layout = db.Layout()
layout.dbu = 0.001
if pcell == 'npn13G2':
    kit = db.Layout()
    kit.read(os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds')
    top = layout.create_cell(name)
    top.copy_tree(kit.cell(pcell))
else:
    import sg13g2_pycell_lib
    device = layout.create_cell(pcell, 'SG13_dev', dict(arg.split('=') for arg in sys.argv[4:]))
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    layout.flatten(top.cell_index(), -1, True)
layout.write(path)
}

proc device {name pcell args} {
    global generate cells env
    set env(KLAYOUT_PATH) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
    exec $env(PYTHON_EXE) -c $generate $name $pcell $cells/$name.gds {*}$args
    gds read $cells/$name.gds
}

gds readonly true
device comparator_npn   npn13G2
device comparator_tail  nmosHV  w=10u  l=2u    ng=2
device comparator_nsw   nmosHV  w=1u   l=0.45u ng=1
device comparator_psw   pmosHV  w=1u   l=0.45u ng=1
device comparator_rm    rppd    w=2u   l=1.28u b=0
device comparator_rs    rppd    w=2u   l=2.82u b=0
device comparator_rc    rppd    w=1u   l=5.5u  b=0
device comparator_cq    cmim    w=7.3u l=7.3u
device comparator_ptap  ptap1   w=0.78u l=0.78u
device comparator_ntap  ntap1   w=1u   l=1u

load comparator
select top cell
delete

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc place {cell x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
}

# Via stack from a pin on metal1 (or metal2) up to metal4. The pads are long
# enough for the minimum metal area, and shape "v" stands them upright on a
# narrow source or drain strip.
proc stack {x y {from 1} {shape h}} {
    if {$shape eq "h"} {set dx 0.28; set dy 0.13} else {set dx 0.13; set dy 0.28}
    if {$from == 1} {
        rect metal1 [expr {$x - $dx + 0.01}] [expr {$y - $dy + 0.01}] [expr {$x + $dx - 0.01}] [expr {$y + $dy - 0.01}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    foreach metal {metal2 metal3} {
        rect $metal [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal4 drop from a pin's stack to its net's metal3 track
proc drop {x y net} {
    global track reach
    set yt [lindex $track($net) 0]
    lappend reach($net) $x
    rect metal4 [expr {$x - 0.1}] [expr {min($y, $yt) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $yt) + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
}

proc pin {x y net {from 1} {shape h}} {
    stack $x $y $from $shape
    drop $x $y $net
}

# -----------------------------------------------------------------------------
# Channel of metal3 tracks between the two bipolar rows
# -----------------------------------------------------------------------------
# The p and n tracks of each differential net lie side by side between two
# vss shields, so both see the same neighbours. Without the shields mp ran
# 170 um beside cksn, and the slave clock's edge pushed the master the wrong
# way with 10 mV at its input. The tracks are painted last, each only as long
# as its drops need.
set nets {
    vss 1.0  ib 0.3  tm 0.3  ts 0.3  shield 0.3  emi 0.3  eml 0.3  shield 0.3
    esi 0.3  esl 0.3  shield 0.3  inp 0.3  inn 0.3  shield 0.3  clkp 0.3  clkn 0.3
    shield 0.3  cksp 0.3  cksn 0.3  shield 0.3  mp 0.3  mn 0.3  shield 0.3
    qp 0.3  qn 0.3  shield 0.3  doutp 0.3  doutn 0.3  shield 0.3  on 0.3  onb 0.3
    vdda 1.0
}
set left  -8.0
set right 170.0
set y 0.0
set shields {}
foreach {net width} $nets {
    set center [expr {$y + $width / 2.0}]
    if {$net eq "shield"} {lappend shields $center} else {set track($net) [list $center $width]}
    set y [expr {$y + $width + 0.3}]
}
set top_a    [expr {$y + 0.3}]
set bottom_b -0.6

# -----------------------------------------------------------------------------
# Devices by role
# -----------------------------------------------------------------------------
# npn pins sit on the cell's collector bar, emitter pad and base bar. Each
# gets its own drop, offset in x so that the three never touch.
proc npn {x row c b e} {
    global top_a bottom_b
    if {$row eq "a"} {set y [expr {$top_a + 3.33}]} else {set y [expr {$bottom_b - 3.78}]}
    place comparator_npn $x $y
    pin [expr {$x - 0.55}] [expr {$y + 1.13}] $c
    pin $x $y $e 2
    pin [expr {$x + 0.55}] [expr {$y - 1.14}] $b
}

proc resistor {cell x row width length plus minus} {
    global top_a bottom_b
    if {$row eq "a"} {set y [expr {$top_a + 0.61}]} else {set y [expr {$bottom_b - $length - 0.61}]}
    place $cell $x $y
    pin [expr {$x + $width / 2.0 - 0.3}] [expr {$y - 0.28}] $minus
    pin [expr {$x + $width / 2.0 + 0.3}] [expr {$y + $length + 0.28}] $plus
}

# Small switch below the channel, its gate contacted above the device
proc switch {cell x left gate right} {
    global bottom_b
    set y [expr {$bottom_b - 2.2}]
    place $cell $x $y
    rect poly [expr {$x + 0.34}] [expr {$y + 1.0}] [expr {$x + 0.79}] [expr {$y + 1.9}]
    rect pc [expr {$x + 0.485}] [expr {$y + 1.62}] [expr {$x + 0.645}] [expr {$y + 1.78}]
    rect metal1 [expr {$x + 0.415}] [expr {$y + 1.55}] [expr {$x + 0.715}] [expr {$y + 1.85}]
    pin [expr {$x + 0.565}] [expr {$y + 1.7}] $gate
    pin [expr {$x + 0.15}] [expr {$y + 0.5}] $left 1 v
    pin [expr {$x + 0.98}] [expr {$y + 0.5}] $right 1 v
}

# -----------------------------------------------------------------------------
# Master latch, above the channel
# -----------------------------------------------------------------------------
# Each pair is ABBA with two emitters a side, so both sides share one centroid.
# The dummies (all terminals on vss) give the outer cells the same neighbours
# as the inner ones.
set pitch 6.7
set row_a {
    dummy {vss vss vss}
    qmi1  {mn inp emi}   qmi2 {mp inn emi}   qmi2 {mp inn emi}   qmi1 {mn inp emi}
    dummy {vss vss vss}
    qml1  {mn mp eml}    qml2 {mp mn eml}    qml2 {mp mn eml}    qml1 {mn mp eml}
    dummy {vss vss vss}
    qmc1  {emi clkn tm}  qmc2 {eml clkp tm}  qmc2 {eml clkp tm}  qmc1 {emi clkn tm}
    dummy {vss vss vss}
}

# Master loads side by side in one orientation, pins facing the channel
resistor comparator_rm 0.5 a 2.0 1.28 vdda mp
resistor comparator_rm 3.5 a 2.0 1.28 vdda mn

set x 10.0
foreach {name terminals} $row_a {
    npn $x a {*}$terminals
    set x [expr {$x + $pitch}]
}

# Slave clock resistors, then the two q capacitors at the end of the row
resistor comparator_rc [expr {$x - 2.0}] a 1.0 5.5 clkp cksp
resistor comparator_rc [expr {$x + 0.5}] a 1.0 5.5 clkn cksn

# The top plate (qp, qn) leaves on topmetal1 to a via pad clear of the
# metal5 bottom plate (vss).
proc capacitor {x plate} {
    global top_a
    set y [expr {$top_a + 1.0}]
    place comparator_cq $x $y
    rect metal4 [expr {$x + 3.55}] [expr {$y - 0.4}] [expr {$x + 3.75}] [expr {$y - 0.2}]
    rect via4 [expr {$x + 3.55}] [expr {$y - 0.4}] [expr {$x + 3.75}] [expr {$y - 0.2}]
    drop [expr {$x + 3.65}] [expr {$y - 0.3}] vss
    rect metal6 [expr {$x + 6.0}] [expr {$y + 2.0}] [expr {$x + 10.5}] [expr {$y + 5.3}]
    rect metal5 [expr {$x + 8.9}] [expr {$y + 3.15}] [expr {$x + 9.9}] [expr {$y + 4.15}]
    rect via5 [expr {$x + 9.09}] [expr {$y + 3.34}] [expr {$x + 9.71}] [expr {$y + 3.96}]
    rect metal4 [expr {$x + 9.3}] [expr {$y + 3.55}] [expr {$x + 9.5}] [expr {$y + 3.75}]
    rect via4 [expr {$x + 9.3}] [expr {$y + 3.55}] [expr {$x + 9.5}] [expr {$y + 3.75}]
    drop [expr {$x + 9.4}] [expr {$y + 3.65}] $plate
}
set caps_x [expr {$x + 4.0}]
capacitor $caps_x qp
capacitor [expr {$caps_x + 12.0}] qn

# -----------------------------------------------------------------------------
# Slave latch and followers, below the channel
# -----------------------------------------------------------------------------
# Same ABBA pattern as the master. The neutralizers sit beside the slave input
# pair, whose kick they cancel.
set row_b {
    dummy {vss vss vss}
    qsi1  {qn mp esi}    qsi2 {qp mn esi}    qsi2 {qp mn esi}    qsi1 {qn mp esi}
    qx1   {qp mp mp}     qx2  {qn mn mn}     qx2  {qn mn mn}     qx1  {qp mp mp}
    dummy {vss vss vss}
    qsl1  {qn qp esl}    qsl2 {qp qn esl}    qsl2 {qp qn esl}    qsl1 {qn qp esl}
    qsc1  {esi cksp ts}  qsc2 {esl cksn ts}  qsc2 {esl cksn ts}  qsc1 {esi cksp ts}
    dummy {vss vss vss}
    qop   {vdda qp doutp}
    qon   {vdda qn doutn}
}
# Half a pitch along from the master row, so that no drop from above meets
# one from below.
set x [expr {10.0 + $pitch / 2}]
foreach {name terminals} $row_b {
    npn $x b {*}$terminals
    set x [expr {$x + $pitch}]
}

resistor comparator_rs [expr {$x - 2.5}] b 2.0 2.82 vdda qp
resistor comparator_rs [expr {$x + 0.5}] b 2.0 2.82 vdda qn

# Power-down switch and its static inverter
set x [expr {$x + 4.5}]
switch comparator_nsw $x ib onb vss
switch comparator_nsw [expr {$x + 3.0}] onb on vss
set xp [expr {$x + 6.0}]
switch comparator_psw $xp onb on vdda
place comparator_ntap [expr {$xp + 2.4}] [expr {$bottom_b - 2.2}]
rect nwell [expr {$xp + 1.0}] [expr {$bottom_b - 2.82}] [expr {$xp + 3.64}] [expr {$bottom_b - 0.58}]
pin [expr {$xp + 2.9}] [expr {$bottom_b - 1.7}] vdda

# -----------------------------------------------------------------------------
# Substrate ties under the vss track
# -----------------------------------------------------------------------------
set yv [lindex $track(vss) 0]
for {set x [expr {$left + 2.0}]} {$x < $right - 1.0} {set x [expr {$x + 7.0}]} {
    place comparator_ptap [expr {$x + 3.11}] [expr {$yv - 0.39}]
    rect via1 [expr {$x + 3.4}] [expr {$yv - 0.1}] [expr {$x + 3.6}] [expr {$yv + 0.1}]
    rect metal2 [expr {$x + 3.22}] [expr {$yv - 0.13}] [expr {$x + 3.78}] [expr {$yv + 0.13}]
    rect via2 [expr {$x + 3.4}] [expr {$yv - 0.1}] [expr {$x + 3.6}] [expr {$yv + 0.1}]
}

# -----------------------------------------------------------------------------
# Tail mirror array, below the slave row
# -----------------------------------------------------------------------------
# 54 units of 10u/2u in three rows of 18, with a dummy at each row end. Each
# group (t tm, s ts, p doutp, n doutn, d the ib diode) is placed point-symmetric
# about the array centre, so every tail shares the diode's centroid and the
# follower tails doutp and doutn match each other.
set groups {d ib t tm s ts p doutp n doutn}
set array {
    tsptntdtsptntsptnt
    tpnstnpsddspntsnpt
    tntpstntpstdtntpst
}
set unit_pitch 6.5
set row_pitch  11.6
set array_top  -17.5
set array_x    10.0
set local {ib tm ts doutp doutn}
set riser_x {vss -1.0 ib -1.6 tm -2.2 ts -2.8 doutp -3.4 doutn -4.0}

proc riser {net y} {
    global riser_x track reach
    set x [dict get $riser_x $net]
    lappend reach($net) $x
    set yt [lindex $track($net) 0]
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

set row 0
foreach pattern $array {
    set y0 [expr {$array_top - $row * $row_pitch}]
    set x_end [expr {$array_x + 20 * $unit_pitch}]

    # vss bus over a ptap under every unit
    rect metal1 -1.5 [expr {$y0 - 2.0}] $x_end [expr {$y0 - 1.0}]
    stack -1.0 [expr {$y0 - 1.5}]
    riser vss [expr {$y0 - 1.5}]

    # local tracks, joined to the channel by the risers
    set k 0
    foreach net $local {
        set yt [expr {$y0 + 6.45 + 0.6 * $k}]
        set local_y($net) $yt
        rect metal3 [expr {[dict get $riser_x $net] - 0.2}] [expr {$yt - 0.15}] $x_end [expr {$yt + 0.15}]
        riser $net $yt
        incr k
    }

    for {set column 0} {$column < 20} {incr column} {
        set x [expr {$array_x + $column * $unit_pitch}]
        place comparator_tail $x $y0
        place comparator_ptap [expr {$x + 2.14}] [expr {$y0 - 1.89}]
        foreach source {0.07 4.83} {
            rect metal1 [expr {$x + $source}] [expr {$y0 - 1.0}] [expr {$x + $source + 0.16}] $y0
        }
        foreach gate {0.34 2.72} {
            rect poly [expr {$x + $gate}] [expr {$y0 + 5.0}] [expr {$x + $gate + 2.0}] [expr {$y0 + 5.8}]
            rect pc [expr {$x + $gate + 0.6}] [expr {$y0 + 5.52}] [expr {$x + $gate + 1.4}] [expr {$y0 + 5.68}]
        }
        if {$column == 0 || $column == 19} {
            # dummy: gate, source and drain all on vss
            rect metal1 [expr {$x + 0.07}] [expr {$y0 + 5.45}] [expr {$x + 4.99}] [expr {$y0 + 5.75}]
            rect metal1 [expr {$x + 0.07}] [expr {$y0 + 5.0}] [expr {$x + 0.23}] [expr {$y0 + 5.45}]
            rect metal1 [expr {$x + 2.45}] [expr {$y0 - 0.5}] [expr {$x + 2.61}] [expr {$y0 + 0.0}]
            rect metal1 [expr {$x + 0.07}] [expr {$y0 - 0.5}] [expr {$x + 4.99}] [expr {$y0 - 0.34}]
            continue
        }
        rect metal1 [expr {$x - 0.72}] [expr {$y0 + 5.45}] [expr {$x + 5.78}] [expr {$y0 + 5.75}]
        set net [dict get $groups [string index $pattern [expr {$column - 1}]]]
        set yd [expr {$y0 + 4.3}]
        rect metal1 [expr {$x + 2.41}] [expr {$yd - 0.28}] [expr {$x + 2.65}] [expr {$yd + 0.28}]
        rect via1 [expr {$x + 2.43}] [expr {$yd - 0.1}] [expr {$x + 2.63}] [expr {$yd + 0.1}]
        rect metal2 [expr {$x + 2.4}] [expr {$yd - 0.28}] [expr {$x + 2.66}] [expr {$local_y($net) + 0.15}]
        rect via2 [expr {$x + 2.43}] [expr {$local_y($net) - 0.1}] [expr {$x + 2.63}] [expr {$local_y($net) + 0.1}]
    }

    # gate bus to the local ib track, in the gap after the first live unit
    set xg [expr {$array_x + 2 * $unit_pitch - 0.72}]
    rect via1 [expr {$xg - 0.1}] [expr {$y0 + 5.5}] [expr {$xg + 0.1}] [expr {$y0 + 5.7}]
    rect metal2 [expr {$xg - 0.13}] [expr {$y0 + 5.45}] [expr {$xg + 0.13}] [expr {$local_y(ib) + 0.15}]
    rect via2 [expr {$xg - 0.1}] [expr {$local_y(ib) - 0.1}] [expr {$xg + 0.1}] [expr {$local_y(ib) + 0.1}]
    incr row
}

# -----------------------------------------------------------------------------
# Channel tracks and shields
# -----------------------------------------------------------------------------
set reach(vss) [list $left $right]
foreach net [array names track] {
    lassign $track($net) center width
    set start($net) [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.4}]
    set end [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.4}]
    rect metal3 $start($net) [expr {$center - $width / 2.0}] $end [expr {$center + $width / 2.0}]
}

# shields tied to the vss track by a metal4 strap at the left end
set yv [lindex $track(vss) 0]
set strap [expr {$left + 0.4}]
foreach center $shields {
    rect metal3 $left [expr {$center - 0.15}] $right [expr {$center + 0.15}]
    rect via3 [expr {$strap - 0.1}] [expr {$center - 0.1}] [expr {$strap + 0.1}] [expr {$center + 0.1}]
}
rect metal4 [expr {$strap - 0.1}] [expr {$yv - 0.25}] [expr {$strap + 0.1}] [expr {[lindex $shields end] + 0.25}]
rect via3 [expr {$strap - 0.1}] [expr {$yv - 0.1}] [expr {$strap + 0.1}] [expr {$yv + 0.1}]

# -----------------------------------------------------------------------------
# Ports, on the metal3 tracks at their left ends
# -----------------------------------------------------------------------------
foreach net {inp inn clkp clkn qp qn doutp doutn ib on vdda vss} {
    set yt [lindex $track($net) 0]
    set x [expr {$net eq "vss" ? $strap + 0.3 : $start($net)}]
    box [format %.3fum [expr {$x + 0.05}]] [format %.3fum [expr {$yt - 0.1}]] \
        [format %.3fum [expr {$x + 0.35}]] [format %.3fum [expr {$yt + 0.1}]]
    label $net c metal3
    port make
}

select top cell
gds write $out
quit -noprompt
