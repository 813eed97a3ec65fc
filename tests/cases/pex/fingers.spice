* three fingers of one device, one swapped, a lone finger and a wire capacitor
.subckt cell D G S VSS
X0 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.66 ps=4.66 w=2 l=0.15
X1 S G D VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.66 as=0.33 ps=2.33 w=2 l=0.15
X2 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=1.5k ps=0 w=2 l=0.15
X3 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=1 l=0.15
X4 D S sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 D VSS 1.5e-16
.ends cell
