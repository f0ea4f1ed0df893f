# ------------------------------------------------------------------
# constraint.sdc   virtual clock and port budgets of the decoder
# ------------------------------------------------------------------
current_design ps_decode

# ------------------------------------------------------------------
# Virtual clock
# ------------------------------------------------------------------
set clk_period 10.0
set io_delay   3.0

create_clock -name vclk -period $clk_period

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------
set_input_delay  $io_delay -clock vclk [all_inputs]
set_output_delay $io_delay -clock vclk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Two 12 um switch gates, in pF
set_load 0.030 [all_outputs]

# ------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
