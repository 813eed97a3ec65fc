* Bias: IREF diode, R_F C_F gate filter, fast-charge replica, power-down
.subckt vco_bias IREF VG FC PU VDDA VSS

* local control inverters
XIPU PU VSS VSS VDDA VDDA PUB sky130_fd_sc_hd__inv_1
XIFC FC VSS VSS VDDA VDDA FCB sky130_fd_sc_hd__inv_1

* reference diode, closed through a switch that carries no DC current
* In power-down the switch opens and D is pulled low, so the diode is off and
* the IREF pin sees an open circuit.
XMD IREF D VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=0.58 pd=6.3 ps=6.3  $ mirror unit, 100 uA
XMIN IREF PU D VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=0.58 pd=6.3 ps=6.3  $ gate current only
* The NMOS alone is nearly off at ss_cold, 1.62 V, with D near 0.86 V.
XMINP IREF PUB D VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2 ad=0.58 as=0.58 pd=6.3 ps=6.3  $ low-threshold half of the gate
XMDPD D PUB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds D low in power-down

* gate filter, corner near 90 kHz
XRF D VG VSS sky130_fd_pr__res_high_po W=0.35 L=180  $ 167 kohm at tt
XCF1 VG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1  $ 10.8 pF in six plates
XCF2 VG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1
XCF3 VG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1
XCF4 VG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1
XCF5 VG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1
XCF6 VG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1
XMVGPD VG PUB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ empties C_F in power-down

* fast charge: 10 units of the diode's current into a 10-unit replica while FC is high
XMM M D VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=20 ad=5.8 as=5.8 pd=63 ps=63  $ copies 10 x IREF

* The enables sit in the PMOS sources, where FCB gives them the full supply of
* gate drive. An NMOS enable at M had under 0.1 V of overdrive at ss_cold.
XMSW1 PS1 FCB VDDA VDDA sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=50 ad=14.5 as=14.5 pd=158 ps=158  $ 30 mV at 1 mA, equal in both branches
XMSW2 PS2 FCB VDDA VDDA sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=50 ad=14.5 as=14.5 pd=158 ps=158

* Low-threshold PMOS puts M near D, so the copy and the replica see nearly
* the diode's VDS, and the long channel keeps the rest of the error small.
XMP1 M M PS1 VDDA sky130_fd_pr__pfet_01v8_lvt W=400 L=1 nf=200 ad=58 as=58 pd=630 ps=630  $ VSG 0.74 V at 1 mA, tt
XMP2 R M PS2 VDDA sky130_fd_pr__pfet_01v8_lvt W=400 L=1 nf=200 ad=58 as=58 pd=630 ps=630
XMR R R VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=20 ad=5.8 as=5.8 pd=63 ps=63  $ replica of the diode, common centroid with XMD

* transmission gate, so the two overlap charges at release largely cancel
XMFC R FC VG VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=20 ad=5.8 as=5.8 pd=49 ps=49  $ with the PMOS, under 1 ns on 11 pF at ss_cold
XMFCP R FCB VG VDDA sky130_fd_pr__pfet_01v8_lvt W=120 L=0.35 nf=60 ad=17.4 as=17.4 pd=140 ps=140  $ conducts well at VG near 1 V where the NMOS is weak
.ends vco_bias
