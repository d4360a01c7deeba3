# ----------------------------------------------------------------------
# constraint.sdc  16 MHz clock and port budgets of the sequencer
# ----------------------------------------------------------------------
current_design gaucorr_sequencer

set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ports
set inputs  [get_ports {rst_n run}]
set outputs [get_ports {code[*] ctia_rst shr shs frame_start chip[*]}]

# rst_n and run come from registers of the same clock elsewhere on the die
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 1.0 $inputs

# The outputs feed the channel's switch drivers, which hold no register.
# Every edge must settle within a fifth of a tick, so the one-tick gaps
# between the phases keep at least 80% of their width after the drivers.
set_load 0.05 $outputs
set_output_delay -clock clk -max [expr {0.8 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# derate of the specification's timing rows
set_timing_derate -early 0.95
set_timing_derate -late  1.05
