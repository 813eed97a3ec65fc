* sequencer flops as the netlist writer prints them, typed in for the flop finder
.subckt vco_seq REFCLK EN PU FC HOLD READY VDDD VSS
X_12_ ready_q fc_done EN VSS VSS VDDD VDDD fc_next sky130_fd_sc_hd__nor3b_1
X_24_ clock_n _05_ EN VSS VSS VDDD VDDD ready_q sky130_fd_sc_hd__dfrtp_1
X_25_ clock_n _01_ EN VSS VSS VDDD VDDD fc_done sky130_fd_sc_hd__dfrtp_1
X_26_ clock_n _03_ EN VSS VSS VDDD VDDD count_0 sky130_fd_sc_hd__dfrtp_1
Xready_driver ready_q VSS VSS VDDD VDDD READY sky130_fd_sc_hd__buf_4
.ends vco_seq
