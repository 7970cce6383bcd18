# =============================================================================
# wake_seq.sdc      constraints of the wake-up sequencer
# =============================================================================
current_design wake_seq

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
set clk_period 8.0
create_clock -name clk_seq -period $clk_period [get_ports clk_seq]
set_clock_uncertainty -setup 0.2  [get_clocks clk_seq]
set_clock_uncertainty -hold  0.05 [get_clocks clk_seq]

# the flow reads this file again once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk_seq en}]
set_load 0.01 [all_outputs]

# en is asynchronous to clk_seq and clears every register directly, so a falling
# en turns the outputs off without a clock. Its release is timed with an input
# delay like any port, which checks recovery and removal at every register.
# On the chip the release can still land anywhere in the cycle. That is safe
# because at the first edge after it only the first synchronizer stage
# (en_sync[0], D tied high) takes a new value. Every other register loads the
# value it was cleared to, and en_sync[1] gives the first stage a whole cycle
# to resolve.
set_input_delay -clock clk_seq -max 2.0 [get_ports en]
set_input_delay -clock clk_seq -min 0.5 [get_ports en]

# outputs go to the level shifters of the analog core
set_output_delay -clock clk_seq -max 2.0 [all_outputs]
set_output_delay -clock clk_seq -min 0.0 [all_outputs]

# -----------------------------------------------------------------------------
# On-chip variation
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
