module vco_seq(REFCLK, EN, PU, FC, HOLD, READY);
  input REFCLK;
  input EN;
  output PU;
  output FC;
  output HOLD;
  output READY;
  wire clock_n;
  sky130_fd_sc_hd__nand2_1 gate (.A(REFCLK), .B(EN), .Y(clock_n));
  sky130_fd_sc_hd__dfrtp_1 flop (.CLK(clock_n), .D(EN), .RESET_B(EN), .Q(READY));
  sky130_fd_sc_hd__buf_4 pu_driver (.A(EN), .X(PU));
  sky130_fd_sc_hd__inv_1 fc_driver (.A(READY), .Y(FC));
  sky130_fd_sc_hd__buf_1 hold_driver (.A(READY), .X(HOLD));
endmodule
