# Trim register constraints

current_design sapflat_trim

set period 100.0

# serial clock and load strobe
create_clock -name clk -period $period [get_ports clk]
# The strobe rises half a clock period away from any rise of clk, so the crossing from the shift
# register into the latch is timed with that margin for both setup and hold.
create_clock -name load -period $period -waveform [list [expr {$period / 2}] $period] [get_ports load]

# propagate the clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# port drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]
set_max_transition 1.5 [current_design]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port delays, a fifth of the period
set_input_delay -max [expr {0.2 * $period}] -clock clk [get_ports {sdi rst_n}]
set_input_delay -min 0 -clock clk [get_ports {sdi rst_n}]
set_output_delay -max [expr {0.2 * $period}] -clock load [get_ports {code[*]}]
set_output_delay -min 0 -clock load [get_ports {code[*]}]
