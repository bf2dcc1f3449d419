# ==========================================================================
# flow/constraint.sdc: offset reader at 20 MHz, 5 % derate
# ==========================================================================

# ---- clock ----
# the modulator runs at 2 MHz; the reader is held to ten times that
set clk_period   50.0
set io_fraction  0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ---- ports ----
set_input_delay  [expr {$clk_period * $io_fraction}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.02 [all_outputs]

# ---- derate ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05
