# Sequencer constraints for the ORFS run (scripts/seq_flow.sh)
current_design vco_seq

# Reference clock
# The flops are clocked by clock_n = nand(REFCLK, EN), so the clock is created
# on the port and propagates inverted through clock_gate. They capture on the
# falling edge of REFCLK.
create_clock -name refclk -period 6.4 [get_ports REFCLK]
set_clock_uncertainty 0.1 [get_clocks refclk]

# EN is asynchronous to REFCLK. It resets every flop and gates the clock, and
# the two-stage synchroniser takes it into the REFCLK domain, so no path from
# it is timed.
set_false_path -from [get_ports EN]

# Loads and drive
# PU drives the analog power-up switches (about 1 pF), the other outputs about
# 0.2 pF of routing.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 1.0 [get_ports PU]
set_load 0.2 [get_ports {FC HOLD READY}]

# Output budget
# FC, HOLD and READY go to the analog core, which samples nothing. The budget
# is taken against the falling edge that launched them, so it bounds their
# delay to one REFCLK cycle less 1 ns.
set_output_delay 1.0 -clock refclk -clock_fall [get_ports {FC HOLD READY}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
