current_design scan_sequencer

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_delay [expr {0.2 * $period}] -clock clk [all_inputs -no_clocks]

# q at ss: lclk 15.95 ns after clk (clock_start at ss, schematic) and 2.0 ns through the latch
# (latch bench), plus 0.35 ns of margin
set_input_delay 18.3 -clock clk [get_ports q]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
