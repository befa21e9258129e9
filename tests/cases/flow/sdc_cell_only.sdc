create_clock -name tclk -period 1000.0 [get_ports tclk]
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
