current_design nentsd_trim

# CLOCKS
# TLOAD is a strobe with no period of its own, so it is timed as a 1 MHz clock like TCLK.
set period 1000.0
set io_delay [expr {0.2 * $period}]
create_clock -name tclk -period $period [get_ports tclk]
create_clock -name tload -period $period [get_ports tload]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The two clocks come from unrelated sources and no register path joins them. TD and TL carry
# both, so each gets an output delay against each clock.
set_clock_groups -name unrelated -asynchronous -group tclk -group tload

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# TRIM is static while TLOAD pulses, so it is timed from the strobe's falling edge.
set_input_delay -clock tload -clock_fall -max $io_delay [get_ports {trim[*]}]
set_input_delay -clock tload -clock_fall -min 0 [get_ports {trim[*]}]

# OK and OTP enter two-flop synchronisers, and RST_N and TMODE are asynchronous resets that move
# while TCLK is held low. They keep a setup bound against TCLK, and their hold and removal checks
# are dropped because no clock launches them.
set async_inputs [get_ports {ok otp rst_n tmode}]
set_input_delay -clock tclk -max $io_delay $async_inputs
set_input_delay -clock tclk -min 0 $async_inputs
set_false_path -hold -from $async_inputs

# OUTPUTS
set_output_delay -clock tclk -max $io_delay [all_outputs]
set_output_delay -clock tclk -min 0 [all_outputs]
set_output_delay -clock tload -max $io_delay -add_delay [get_ports {td[*] tl}]
set_output_delay -clock tload -min 0 -add_delay [get_ports {td[*] tl}]
