* CML output buffer, DC coupled to the tank
.subckt vco_buf INP INN OUTP OUTN VG PU VDDA VSS

* poly loads
xrl1 VDDA OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=2.4  $ 184 ohm at ff_hot (209 at tt, 242 at ss_hot) gives 655 mVppd fully switched at 1.78 mA
xrl2 VDDA OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=2.4

* input pair
xm1 OUTN INP S VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48  $ 45 uA/um and gm/ID 7 at balance, switches fully near 0.4 V differential, cgg 16 fF
xm2 OUTP INN S VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* power-down switch, above the mirror
* The mirror's source stays on VSS like the diode's, so the switch costs headroom, not current.
xm3 S PU T VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38  $ keeps T near 0.5 V at ss_cold, so the mirror stays saturated

* tail mirror
xm4 T VG VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=0.5 nf=36 ad=10.44 as=11.02 pd=82.44 ps=87.02  $ 18 mirror units, 1.72 to 1.79 mA because T sits below the diode's VDS

* Pull the pair's sources to VDDA in power-down. With the inputs at VDDA the
* pair then has no gate drive, and the outputs rest at VDDA through the loads.
xm5 S PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ L=0.5 because a 0.15 pfet leaks 2.5 nA/um at ff_hot

.ends vco_buf
