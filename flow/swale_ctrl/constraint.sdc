# ------------------------------------------------------------------------------
# constraint.sdc  timing constraints of swale_ctrl
# ------------------------------------------------------------------------------

current_design swale_ctrl

# ==============================================================================
# Clock
# ==============================================================================
# The logic runs from the 10 MHz reference but is timed at ten times that
# rate, so that the slacks show the margin left.

set clk_period 10.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Sourced again once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ==============================================================================
# Ports
# ==============================================================================
# UP and DN are asynchronous and go straight to the first synchroniser stage,
# so their input delay only bounds that wire.

set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

set_input_delay  [expr {$clk_period * $io_fraction}] -clock clk $inputs
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

# ==============================================================================
# Derates
# ==============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05
