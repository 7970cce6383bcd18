# =============================================================================
# timing.tcl      slack and derate of the routed sequencer
# =============================================================================
# Run through the flow's Makefile (make run RUN_SCRIPT=...), which sets the
# corners, their Liberty files and the results folder.

# -----------------------------------------------------------------------------
# Design, constraints and parasitics
# -----------------------------------------------------------------------------
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(WAKE_SEQ_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# a slack figure means nothing with an endpoint left out
if {![check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks]} {
    error "the constraints leave paths out"
}

# The violators are read from the report, because sta::max_fanout_violation_count
# crashes OpenROAD 26Q2.
with_output_to_variable electrical {
    report_check_types -max_slew -max_capacitance -max_fanout -violators
}
if {[string trim $electrical] ne ""} {
    puts $electrical
    error "slew, capacitance or fanout violations"
}

# -----------------------------------------------------------------------------
# Path queries
# -----------------------------------------------------------------------------
proc worst_slack {scene delay} {
    set worst ""
    foreach path [find_timing_paths -path_delay $delay -scenes $scene -group_path_count 1] {
        set slack [get_property $path slack]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        error "no constrained $delay path at $scene"
    }
    return $worst
}

# Delay from a launching register's output to the endpoint. Every arc on it is
# a cell or a net inside the block, so a derate scales it exactly.
proc register_span {scene delay {through ""} {to ""}} {
    if {$through eq ""} {
        set paths [find_timing_paths -path_delay $delay -scenes $scene \
                       -path_group clk_seq -group_path_count 1]
    } else {
        set paths [find_timing_paths -path_delay $delay -scenes $scene \
                       -through $through -to $to -group_path_count 1]
    }
    if {[llength $paths] != 1} {
        error "no register path for the $delay derate at $scene"
    }
    set points [get_property [lindex $paths 0] points]
    set first  [lindex $points 0]
    set last   [lindex $points end]
    set span   [expr {[get_property $last arrival] - [get_property $first arrival]}]
    if {$span <= 0} {
        error "empty register path at $scene"
    }
    return [list [get_property $first pin] [get_property $last pin] $span]
}

# -----------------------------------------------------------------------------
# Slack with the derate of the constraints
# -----------------------------------------------------------------------------
set scenes {}
foreach corner $::env(CORNERS) {
    lappend scenes $corner
    puts "timing setup $corner [format %.4f [worst_slack $corner max]]"
    puts "timing hold $corner [format %.4f [worst_slack $corner min]]"
    set span(late,$corner)  [register_span $corner max]
    set span(early,$corner) [register_span $corner min]
}
report_checks -path_delay min_max -format full_clock_expanded

# -----------------------------------------------------------------------------
# Derate, as the ratio of each path's span with and without it
# -----------------------------------------------------------------------------
unset_timing_derate
foreach corner $scenes {
    foreach {side delay} {late max early min} {
        lassign $span($side,$corner) start end derated
        set plain [lindex [register_span $corner $delay $start $end] 2]
        puts "timing $side $corner [format %.6f [expr {$derated / $plain}]]"
    }
}
