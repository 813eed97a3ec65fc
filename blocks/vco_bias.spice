* Mirror bias from IREF, with the fast charge and hold paths
.subckt vco_bias IREF VG VGD FC HOLD PU VDDA VSS

* local control inverters
XIPU PU VSS VSS VDDA VDDA PUB sky130_fd_sc_hd__inv_1
XIFC FC VSS VSS VDDA VDDA FCB sky130_fd_sc_hd__inv_1
XIHOLD HOLD VSS VSS VDDA VDDA HOLDB sky130_fd_sc_hd__inv_1  $ minimum size, under 0.2 pF of switch gates
XIHOLDD HOLDB VSS VSS VDDA VDDA HOLDD sky130_fd_sc_hd__inv_1  $ delays the dummies by one gate

* reference diode
* In power-down the diode's switch opens and VGD is pulled low, so the IREF pin
* sees an open circuit.
XMD IREF VGD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=0.58 pd=6.3 ps=6.3  $ mirror unit, 100 uA
XMIN IREF PU VGD VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=0.58 pd=6.3 ps=6.3  $ gate current only
* The NMOS switch alone is nearly off at ss_cold and 1.62 V, with VGD near
* 0.97 V. The PMOS has its well on the pin, which keeps its threshold low enough
* to close the diode at ss_cold.
XMINP IREF PUB VGD IREF sky130_fd_pr__pfet_01v8 W=40 L=0.35 nf=8 ad=5.8 as=5.8 pd=50 ps=50  $ not low-threshold, which leaks 1.8 uA from an open pin at ff_hot
XMDPD VGD PUB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds VGD low in power-down

* gate filter, 90 kHz
XRF VGD VG VSS sky130_fd_pr__res_high_po W=0.35 L=180  $ 167 kohm at tt
XCF1 VG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1  $ 10.8 pF in six plates
XCF2 VG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1
XCF3 VG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1
XCF4 VG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1
XCF5 VG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1
XCF6 VG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1
XMVGPD VG PUB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ empties C_F in power-down

* fast-charge copy
XMM M VGD VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=20 ad=5.8 as=5.8 pd=63 ps=63  $ copies 10 x IREF

* fast-charge enables
* They sit in the PMOS sources, where FCB gives them the whole supply as gate drive,
* because an NMOS enable at M would have under 0.1 V of overdrive at ss_cold.
XMSW1 PS1 FCB VDDA VDDA sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=50 ad=14.5 as=14.5 pd=158 ps=158  $ 30 mV at 1 mA, equal in both branches
XMSW2 PS2 FCB VDDA VDDA sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=50 ad=14.5 as=14.5 pd=158 ps=158

* replica, 10 diode units
* The low-threshold PMOS puts M near VGD, so the copy and the replica see nearly
* the diode's VDS, and the long channel keeps the rest of the error small.
XMP1 M M PS1 VDDA sky130_fd_pr__pfet_01v8_lvt W=400 L=1 nf=200 ad=58 as=58 pd=630 ps=630  $ VSG 0.74 V at 1 mA, tt
XMP2 R M PS2 VDDA sky130_fd_pr__pfet_01v8_lvt W=400 L=1 nf=200 ad=58 as=58 pd=630 ps=630
XMR R R VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=20 ad=5.8 as=5.8 pd=63 ps=63  $ common centroid with XMD

* fast-charge switch to VG
XMFC R FC VG VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=20 ad=5.8 as=5.8 pd=49 ps=49  $ with the PMOS, under 1 ns on 11 pF at ss_cold
XMFCP R FCB VG VDDA sky130_fd_pr__pfet_01v8_lvt W=120 L=0.35 nf=60 ad=17.4 as=17.4 pd=140 ps=140  $ conducts well at VG near 1 V where the NMOS is weak

* VG tied to VGD while HOLD is high
* Bypassing R_F lets the replica's error decay through the diode's own 1/gm
* (about 2 kohm on C_F) before READY, so the diode sets the final value of VG.
XMHOLD VGD HOLD VG VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.16 pd=12.6 ps=12.6  $ 0.1 kohm at ff_hot, off at ss_cold
XMHOLDP VGD HOLDB VG VDDA sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=24 ad=6.96 as=6.96 pd=63 ps=63  $ about 1 kohm at ss_cold, under the diode's 1/gm

* hold switch dummies
* They turn on one gate delay after the switch turns off, so that none of the charge
* they take back from VG is drawn through the switch while it still conducts.
XMHOLDPD VG HOLDD VG VDDA sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=16 ad=4.64 as=4.64 pd=42 ps=42  $ 32 um keeps the release step within 0.3 mV at all corners
XMHOLDD VG HOLDB VG VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=0.58 pd=6.3 ps=6.3  $ half of XMHOLD
.ends vco_bias
