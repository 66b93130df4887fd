# ---------------------------------------------------------------------------
# constraint.sdc  timing constraints of the trim controller
# ---------------------------------------------------------------------------
current_design surslice_cal

# clock
set period 4.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ports
set data_inputs [get_ports {Q_HI Q_LO}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# The comparators are clocked by CLK. During calibration in the slicer at
# ss, Q_LO changed up to 2.12 ns after the edge, and the model bench's
# block runs give 0.86 ns from CLK to Q at 50 mV of overdrive at ff.
set_input_delay  -clock clk -max 2.3 $data_inputs
set_input_delay  -clock clk -min 0.6 $data_inputs
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# RST_N is asserted and released at any time. Its release reaches the search
# through the two-stage synchroniser, so the reset pins have no bound.
set_false_path -from [get_ports RST_N]
