current_design encoder

# CLOCK
# The 400 MS/s check sets clk_period to 2.5 before reading this file.
if {![info exists clk_period]} {
  set clk_period 3.33
}
create_clock -name clk_dig -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk_dig]
set_clock_transition 0.10 [get_clocks clk_dig]

# DESIGN RULES
# A slow RESET_B edge raises the removal time of the flops past 1 ns at
# ss_n40C_1v60, so the reset is held to a buffered tree.
set_max_transition 0.4 [current_design]
set_max_fanout 10 [current_design]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# THERMOMETER INPUTS
# The SR latches are set by clk_latch, which rises up to 0.33 ns after the
# falling edge of clk_dig, and t crosses half VDDD 0.25 ns (latch) and 0.21 ns
# (level shifter, supplies apart) later at the slow corners.
set_input_delay -clock clk_dig -clock_fall -max 0.85 [get_ports {t[*]}]
set_input_delay -clock clk_dig -clock_fall -min 0.0 [get_ports {t[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {t[*]}]

# RESET
# rst_n reaches only the RESET_B pins of the two synchroniser flops, and any
# time of its rising edge is allowed, so its paths are false. The input delay
# only keeps check_setup from listing the port. The synchronised reset starts
# at a flop and is timed for recovery and removal.
set_input_delay -clock clk_dig 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports rst_n]

# CODE
# code belongs to the receiving logic, clocked by clk_dig.
set_output_delay -clock clk_dig -max [expr {0.3 * $clk_period}] [get_ports {code[*]}]
set_output_delay -clock clk_dig -min 0.0 [get_ports {code[*]}]
set_load 0.02 [get_ports {code[*]}]
