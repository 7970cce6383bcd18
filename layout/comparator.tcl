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
device comparator_tail  nmosHV  w=20u  l=2u    ng=1
device comparator_nsw   nmosHV  w=1u   l=0.45u ng=1
device comparator_psw   pmosHV  w=1u   l=0.45u ng=1
device comparator_rm    rppd    w=2u   l=1.28u b=0
device comparator_rb    rppd    w=2u   l=0.5u  b=0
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
# Channel of metal3 tracks between the bipolar rows
# -----------------------------------------------------------------------------
# Each differential net of the latch path has a vss shield on both sides and
# between its p and n tracks, because coupling between p and n loads the
# differential mode twice. The tracks are painted last, each only as long as
# its drops need.
set nets {
    vss 1.0  ib 0.3  shield 0.3  tm 0.3  shield 0.3  ts 0.3  shield 0.3
    esi 0.3  esl 0.3  shield 0.3
    cksp 0.3  cksn 0.3  shield 0.3  qp 0.3  shield 0.3  qn 0.3  shield 0.3
    doutp 0.3  shield 0.3  doutn 0.3  shield 0.3  on 0.3  onb 0.3  shield 0.3
    emi 0.3  eml 0.3  shield 0.3  inp 0.3  inn 0.3  shield 0.3  clkp 0.3  clkn 0.3
    shield 0.3  mp 0.3  shield 0.3  mn 0.3  shield 0.3  vdda 1.0
}
set left -8.0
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
# Placement grid
# -----------------------------------------------------------------------------
# npn13G2 cells abut at 6.7 um. Each of the three master rows is shifted by a
# quarter pitch and the slave row by three quarters, so the metal4 drops of
# the four rows never share an x. Resistors, capacitors and switches outside
# the rows keep their drops on the slot of a row that is absent there.
set pitch 6.7
set slot  1.675
set x0    10.0

proc grid {column offset} {
    global pitch slot x0
    return [expr {$x0 + $column * $pitch + $offset * $slot}]
}

# -----------------------------------------------------------------------------
# Devices by role
# -----------------------------------------------------------------------------
# npn pins sit on the cell's collector bar, emitter pad and base bar
proc npn {x y c b e} {
    place comparator_npn $x $y
    pin [expr {$x - 0.55}] [expr {$y + 1.13}] $c
    pin $x $y $e 2
    pin [expr {$x + 0.55}] [expr {$y - 1.14}] $b
}

# Master unit: the emitter runs down on metal2 to its own 100 ohm ballast,
# whose lower end joins its row's emitter bus. The ballast keeps the unit a
# device of its own after extraction, so each unit is its own mismatch draw.
# The buses run along the row below the ballasts (emi on metal2, eml on
# metal3), because 32 emitter drops beside the collector and base drops put
# about 60 fF from emi and eml onto each master output.
proc unit {x y c b tail} {
    place comparator_npn $x $y
    pin [expr {$x - 0.55}] [expr {$y + 1.13}] $c
    pin [expr {$x + 0.55}] [expr {$y - 1.14}] $b
    set yb [expr {$y - 4.8}]
    place comparator_rb [expr {$x - 1.0}] $yb
    rect metal2 [expr {$x - 0.3}] [expr {$yb + 0.65}] [expr {$x - 0.1}] [expr {$y - 0.7}]
    rect metal2 [expr {$x - 0.48}] [expr {$yb + 0.65}] [expr {$x + 0.08}] [expr {$yb + 0.91}]
    rect via1 [expr {$x - 0.3}] [expr {$yb + 0.68}] [expr {$x - 0.1}] [expr {$yb + 0.88}]
    set ybus [bus_y $yb $tail]
    rect via1 [expr {$x - 0.1}] [expr {$yb - 0.38}] [expr {$x + 0.1}] [expr {$yb - 0.18}]
    rect metal2 [expr {$x - 0.28}] [expr {$yb - 0.41}] [expr {$x + 0.28}] [expr {$yb - 0.15}]
    if {$tail eq "emi"} {
        rect metal2 [expr {$x - 0.13}] [expr {$ybus - 0.15}] [expr {$x + 0.13}] [expr {$yb - 0.15}]
    } else {
        rect via2 [expr {$x - 0.1}] [expr {$yb - 0.38}] [expr {$x + 0.1}] [expr {$yb - 0.18}]
        rect metal3 [expr {$x - 0.28}] [expr {$yb - 0.41}] [expr {$x + 0.28}] [expr {$yb - 0.15}]
        rect metal3 [expr {$x - 0.13}] [expr {$ybus - 0.15}] [expr {$x + 0.13}] [expr {$yb - 0.15}]
    }
}

# Emitter buses of a row, below its ballasts
proc bus_y {yb net} {
    return [expr {$net eq "emi" ? $yb - 1.0 : $yb - 1.6}]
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
# Master latch, three rows above the channel
# -----------------------------------------------------------------------------
# The outer rows are equal and mirror-symmetric, and the QML units of the
# middle row are symmetric about their own centre, so the two sides of QMI
# (A, B) and of QML (C, D) share a centroid. The clock pair (E, F) sits at
# the right end of the middle row, near the slave clock resistors, so that
# clkp and clkn stay short: their wiring set about 23 ps of the decision
# delay in a first placement. Dummies (all terminals on vss) end every row.
set roles {
    A {unit mn inp emi}   B {unit mp inn emi}
    C {unit mn mp eml}    D {unit mp mn eml}
    E {npn emi clkn tm}   F {npn eml clkp tm}
    - {npn vss vss vss}
}
set master {
    {- A B B A C D D C A B B A -}
    {- C D D C C D D C E F E F -}
    {- A B B A C D D C A B B A -}
}
set row_step 9.55
set master_y [expr {$top_a + 2.3 + 4.8}]
set bus_left  6.0
set bus_right [expr {[grid 13 2] + 3.35}]
set riser_bus {emi 6.2 eml 6.7}
set row 0
foreach pattern $master {
    set y [expr {$master_y + $row * $row_step}]
    set column 0
    foreach letter $pattern {
        lassign [dict get $roles $letter] kind c b e
        $kind [grid $column $row] $y $c $b $e
        incr column
    }

    # emitter buses, joined to the channel at the left end
    set yb [expr {$y - 4.8}]
    foreach {net layer} {emi metal2 eml metal3} {
        set ybus [bus_y $yb $net]
        set xr [dict get $riser_bus $net]
        rect $layer $bus_left [expr {$ybus - 0.15}] $bus_right [expr {$ybus + 0.15}]
        if {$net eq "emi"} {
            rect via2 [expr {$xr - 0.1}] [expr {$ybus - 0.1}] [expr {$xr + 0.1}] [expr {$ybus + 0.1}]
            rect metal3 [expr {$xr - 0.28}] [expr {$ybus - 0.13}] [expr {$xr + 0.28}] [expr {$ybus + 0.13}]
        }
        rect via3 [expr {$xr - 0.1}] [expr {$ybus - 0.1}] [expr {$xr + 0.1}] [expr {$ybus + 0.1}]
        if {$row == [llength $master] - 1} {drop $xr $ybus $net}
    }
    incr row
}

# Master loads, left of the rows
resistor comparator_rm 0.5 a 2.0 1.28 vdda mp
resistor comparator_rm 3.5 a 2.0 1.28 vdda mn

# Slave clock resistors and the q capacitors, right of the rows. The slave
# clock resistors stay near the slave clock pair, because cksp and cksn are
# driven through 1.5 kohm.
resistor comparator_rc [expr {[grid 15 1] - 0.5}] a 1.0 5.5 clkp cksp
resistor comparator_rc [expr {[grid 16 1] - 0.5}] a 1.0 5.5 clkn cksn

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
capacitor [expr {[grid 17 0] + 2.0 - 3.65}] qp
capacitor [expr {[grid 19 0] + 2.0 - 3.65}] qn

# -----------------------------------------------------------------------------
# Slave latch and followers, below the channel
# -----------------------------------------------------------------------------
# The followers sit at the left end, near the dout risers, so that dout stays
# short. The neutralizers sit beside the slave input pair, whose kick they
# cancel.
set row_b {
    qop   {vdda qp doutp}
    qon   {vdda qn doutn}
    qsi1  {qn mp esi}    qsi2 {qp mn esi}    qsi2 {qp mn esi}    qsi1 {qn mp esi}
    qx1   {qp mp mp}     qx2  {qn mn mn}     qx2  {qn mn mn}     qx1  {qp mp mp}
    qsl1  {qn qp esl}    qsl2 {qp qn esl}    qsl2 {qp qn esl}    qsl1 {qn qp esl}
    qsc1  {esi cksp ts}  qsc2 {esl cksn ts}  qsc2 {esl cksn ts}  qsc1 {esi cksp ts}
}
set column 0
foreach {name terminals} $row_b {
    npn [grid $column -1] [expr {$bottom_b - 3.78}] {*}$terminals
    incr column
}

resistor comparator_rs [expr {[grid 18 -1] - 1.0}] b 2.0 2.82 vdda qp
resistor comparator_rs [expr {[grid 19 -1] - 1.0}] b 2.0 2.82 vdda qn

# Power-down switch and its static inverter
set x [expr {[grid 20 0] + 4.4}]
switch comparator_nsw $x ib onb vss
switch comparator_nsw [expr {$x + $pitch}] onb on vss
set xp [expr {$x + 2 * $pitch}]
switch comparator_psw $xp onb on vdda
place comparator_ntap [expr {$xp + 2.4}] [expr {$bottom_b - 2.2}]
rect nwell [expr {$xp + 1.0}] [expr {$bottom_b - 2.82}] [expr {$xp + 3.64}] [expr {$bottom_b - 0.58}]
pin [expr {$xp + 2.9}] [expr {$bottom_b - 1.7}] vdda
set right [expr {$xp + 5.0}]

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
# One row of 27 fingers of 20u/2u at 100 uA each and a dummy at each end
# (p doutp, n doutn, t tm, s ts, d the ib diode). The follower tails sit
# under the followers and the dout risers at the left, the tm fingers under
# the master clock pair and the ts fingers under the slave clock pair, each
# group with its own riser, so that dout, tm and ts stay short. Local
# tracks carry a vss shield between every two nets.
set groups  {d ib t tm s ts p doutp n doutn}
set pattern pnnppnnppntttttdtttttdsssss
set unit_pitch 4.1
set units      [expr {[string length $pattern] + 2}]
set y0         [expr {$bottom_b - 35.0}]
set array_x    $x0
set x_end      [expr {$array_x + $units * $unit_pitch}]
set riser_x    [list vss -1.0 ib -1.6 tm [grid 10 1] ts [grid 14 1] doutp -3.4 doutn -4.0]

proc riser {net y} {
    global riser_x track reach
    set x [dict get $riser_x $net]
    lappend reach($net) $x
    set yt [lindex $track($net) 0]
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vss bus over a ptap under every unit
rect metal1 -1.5 [expr {$y0 - 2.0}] $x_end [expr {$y0 - 1.0}]
stack -1.0 [expr {$y0 - 1.5}]
riser vss [expr {$y0 - 1.5}]

# local tracks, shields between them
set k 0
foreach net {ib shield tm shield ts shield doutp shield doutn shield} {
    set yt [expr {$y0 + 21.5 + 0.6 * $k}]
    if {$net eq "shield"} {
        rect metal3 -1.2 [expr {$yt - 0.15}] $x_end [expr {$yt + 0.15}]
        rect via3 -1.1 [expr {$yt - 0.1}] -0.9 [expr {$yt + 0.1}]
    } else {
        set local_y($net) $yt
        riser $net $yt
    }
    incr k
}

for {set column 0} {$column < $units} {incr column} {
    set x [expr {$array_x + $column * $unit_pitch}]
    place comparator_tail $x $y0
    place comparator_ptap [expr {$x + 0.95}] [expr {$y0 - 1.89}]
    rect metal1 [expr {$x + 0.07}] [expr {$y0 - 1.0}] [expr {$x + 0.23}] $y0
    rect poly [expr {$x + 0.34}] [expr {$y0 + 20.0}] [expr {$x + 2.34}] [expr {$y0 + 20.8}]
    rect pc [expr {$x + 0.94}] [expr {$y0 + 20.52}] [expr {$x + 1.74}] [expr {$y0 + 20.68}]
    if {$column == 0 || $column == $units - 1} {
        # dummy: gate, source and drain all on vss
        rect metal1 [expr {$x + 0.07}] [expr {$y0 + 20.45}] [expr {$x + 2.61}] [expr {$y0 + 20.75}]
        rect metal1 [expr {$x + 0.07}] [expr {$y0 + 20.0}] [expr {$x + 0.23}] [expr {$y0 + 20.45}]
        rect metal1 [expr {$x + 2.45}] [expr {$y0 - 0.5}] [expr {$x + 2.61}] [expr {$y0 + 0.0}]
        rect metal1 [expr {$x + 0.07}] [expr {$y0 - 0.5}] [expr {$x + 2.61}] [expr {$y0 - 0.34}]
        continue
    }
    set net [dict get $groups [string index $pattern [expr {$column - 1}]]]
    lappend reach_local($net) $x
    set yd [expr {$y0 + 19.5}]
    rect metal1 [expr {$x + 2.41}] [expr {$yd - 0.28}] [expr {$x + 2.65}] [expr {$yd + 0.28}]
    rect via1 [expr {$x + 2.43}] [expr {$yd - 0.1}] [expr {$x + 2.63}] [expr {$yd + 0.1}]
    rect metal2 [expr {$x + 2.4}] [expr {$yd - 0.28}] [expr {$x + 2.66}] [expr {$local_y($net) + 0.15}]
    rect via2 [expr {$x + 2.43}] [expr {$local_y($net) - 0.1}] [expr {$x + 2.63}] [expr {$local_y($net) + 0.1}]
}

# gate strap over the live units, tied to the local ib track after the first one
set first [expr {$array_x + $unit_pitch}]
set last  [expr {$array_x + ($units - 2) * $unit_pitch}]
rect metal1 [expr {$first + 0.07}] [expr {$y0 + 20.45}] [expr {$last + 2.61}] [expr {$y0 + 20.75}]
set xg [expr {$first + 3.4}]
lappend reach_local(ib) $xg
rect via1 [expr {$xg - 0.1}] [expr {$y0 + 20.5}] [expr {$xg + 0.1}] [expr {$y0 + 20.7}]
rect metal2 [expr {$xg - 0.13}] [expr {$y0 + 20.45}] [expr {$xg + 0.13}] [expr {$local_y(ib) + 0.15}]
rect via2 [expr {$xg - 0.1}] [expr {$local_y(ib) - 0.1}] [expr {$xg + 0.1}] [expr {$local_y(ib) + 0.1}]

foreach net {ib tm ts doutp doutn} {
    set yt $local_y($net)
    set xr [dict get $riser_x $net]
    set start_x [expr {min($xr - 0.2, [tcl::mathfunc::min {*}$reach_local($net)])}]
    set end [expr {[tcl::mathfunc::max {*}$reach_local($net)] + 3.0}]
    rect metal3 $start_x [expr {$yt - 0.15}] $end [expr {$yt + 0.15}]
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
