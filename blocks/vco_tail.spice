* Tail mirror with a band-switched segment
.subckt vco_tail T VG PU BANDB VSS
* power-down switch, 5 mA at under 60 mV
XMPD T PU P VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=60 ad=17.4 as=17.4 pd=209 ps=209  $ 0.8 V headroom at ss_cold leaves 60 mV for the switch

* base segment, 3.5 mA in both bands
XMB P VG VSS VSS sky130_fd_pr__nfet_01v8 W=140 L=0.5 nf=70 ad=20.3 as=20.3 pd=349 ps=349  $ 35 mirror units

* low-band segment, 1.5 mA
XMSW P BANDB Q VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=20 ad=5.8 as=5.8 pd=69.8 ps=69.8  $ on while BAND is low, 1.5 mA at under 40 mV
XMS Q VG VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=30 ad=8.7 as=8.7 pd=150 ps=150  $ 15 mirror units

* C_big, mirror noise shunt at 2 f0
XCB T VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1  $ 5.4 pF in three plates, about 6 ohm at 5 GHz
XCB2 T VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1
XCB3 T VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1
.ends vco_tail
