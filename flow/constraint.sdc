# Test sequencer: 50 MHz, ports 20 % of the period, 5 % derate
current_design ormtia_seq

set period 20.0
set io_delay [expr {0.2 * $period}]

# CLOCK
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# PORTS: digital inputs from the chip, outputs to the analog switches
set inputs [all_inputs -no_clocks]
set_input_delay  $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.05 [all_outputs]

# SYNCHRONISED INPUTS
# TEST and the release of RST_N pass two flops each before any logic, so they are not timed
set_false_path -from [get_ports {TEST RST_N}]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05
