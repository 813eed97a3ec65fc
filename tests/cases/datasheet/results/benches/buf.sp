buffer bench for the results tables' tests
XM1 vg vg 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ps=9.16
xdut inp inn outp outn vg pu vdda 0 vco_buf
.end
