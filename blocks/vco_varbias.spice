* Varactor gate reference from IREF, with the wake-up precharge and hold paths
.subckt vco_varbias GP GN VB REF VGD PU FC HOLD VDDA VSS

* local control gates
XIPU PU VSS VSS VDDA VDDA PUB sky130_fd_sc_hd__inv_1
XIFC FC VSS VSS VDDA VDDA FCB sky130_fd_sc_hd__inv_1
XIHD HOLD VSS VSS VDDA VDDA HOLDB sky130_fd_sc_hd__inv_4

* wake-up enable, held 2 ns past HOLD
XDH1 HOLD VSS VSS VDDA VDDA HOLDD1 sky130_fd_sc_hd__dlygate4sd3_1
XDH2 HOLDD1 VSS VSS VDDA VDDA HOLDD sky130_fd_sc_hd__dlygate4sd3_1
XNWK FC HOLD HOLDD VSS VSS VDDA VDDA WAKEB sky130_fd_sc_hd__nor3_1
XIWK WAKEB VSS VSS VDDA VDDA WAKE sky130_fd_sc_hd__inv_1
XIEN WAKE VSS VSS VDDA VDDA ENB sky130_fd_sc_hd__inv_4

* reference current
XMC CP VGD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ one IREF unit, 100 uA
XMCE1 CS1 PUB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ power-down switch, 10 mV at 100 uA
XMCE2 CS2 PUB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP1 CP CP CS1 VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=4 ad=2.9 as=2.9 pd=26 ps=26  $ 5 uA/um keeps VSD(sat) under 0.2 V
XMCP2 REF CP CS2 VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=4 ad=2.9 as=2.9 pd=26 ps=26

* reference diodes, 1.24 V at tt
* In weak inversion at 0.5 uA/um the stack moves only 7 mV for a 10% change
* of current.
XMD1 REF REF MID VSS sky130_fd_pr__nfet_01v8 W=200 L=0.15 nf=20 ad=29 as=29 pd=250 ps=250  $ short, so that 100 uA charges REF within a few ns of VG
XMD2 MID MID VSS VSS sky130_fd_pr__nfet_01v8 W=200 L=0.15 nf=20 ad=29 as=29 pd=250 ps=250

* reference booster
* While waking, four more units of current run into four more units of the
* diodes, so REF keeps its level but is five times as stiff.
XMCEB CSB WAKEB VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=2.32 pd=20.6 ps=20.6  $ 10 mV at 400 uA, as XMCE2
XMCPB REF CP CSB VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=16 ad=11.6 as=11.6 pd=104 ps=104  $ four XMCP2
XMDB1 REF REF MIDB VSS sky130_fd_pr__nfet_01v8 W=800 L=0.15 nf=80 ad=116 as=116 pd=1000 ps=1000  $ four XMD1
XMDB2 MIDB MIDB SB VSS sky130_fd_pr__nfet_01v8 W=800 L=0.15 nf=80 ad=116 as=116 pd=1000 ps=1000
XMSB SB WAKE VSS VSS sky130_fd_pr__nfet_01v8 W=400 L=0.15 nf=40 ad=58 as=58 pd=500 ps=500  $ 0.5 mV at 400 uA

* reference filter, 60 kHz
XRF REF VB VSS sky130_fd_pr__res_high_po W=0.35 L=400  $ 0.35 Mohm
XCF1 VB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1  $ 7.2 pF in four plates, also the buffer's load
XCF2 VB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1
XCF3 VB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1
XCF4 VB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1
XMVBPD VB PUB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties the filter in power-down

* wake-up buffer
XMT TAIL WAKE TD VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=11.6 pd=100 ps=100  $ enable, 20 mV at 4 mA
XMTC TD VGD VSS VSS sky130_fd_pr__nfet_01v8 W=96 L=0.15 nf=24 ad=14 as=14 pd=120 ps=120  $ about 8 mA
XM1 PM REF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=20 ad=14.5 as=14.5 pd=130 ps=130  $ low-threshold and small: the tail keeps its VDS at ss_cold, and REF sees 0.13 pF
XM2 DRIVE DRIVE TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=20 ad=14.5 as=14.5 pd=130 ps=130
XMBE1 BS1 ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=400 L=0.15 nf=80 ad=58 as=58 pd=516 ps=516  $ blocks the low-threshold mirror's leakage when idle
XMBE2 BS2 ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=400 L=0.15 nf=80 ad=58 as=58 pd=516 ps=516
XMP3 PM PM BS1 VDDA sky130_fd_pr__pfet_01v8_lvt W=800 L=0.5 nf=80 ad=116 as=116 pd=1000 ps=1000  $ 0.3 V of VSD(sat) at 2 mA
XMP4 DRIVE PM BS2 VDDA sky130_fd_pr__pfet_01v8_lvt W=800 L=0.5 nf=80 ad=116 as=116 pd=1000 ps=1000
XMDPD DRIVE ENB DPK VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ parks DRIVE when idle
XMDPK DPK DPK VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ the switches' leakage holds DRIVE tens of mV up, off FCB's 1.98 V
XMPM PM WAKE VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9  $ shuts the mirror at once, or its sources spill into DRIVE

* precharge of VB and the gates while FC is high
XMWN DRIVE FC VB VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long: it leaks into VB while DRIVE is parked
XMWP DRIVE FCB VB VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=5.8 as=5.8 pd=50 ps=50  $ 60 ohm, carries the gates' hold current

* Half-size dummies take back the channel charge that each PMOS switch
* leaves on VB and on the gates when it opens.
XMWD VB FC VB VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=2.9 pd=25.8 ps=25.8
XMFPN DRIVE FC GP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFPP DRIVE FCB GP VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=2.9 pd=25.8 ps=25.8
XMFNN DRIVE FC GN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFNP DRIVE FCB GN VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=2.9 pd=25.8 ps=25.8

* VB tied to REF while HOLD is high
* The buffer's output sits close to VDDA and is up to 40 mV off at the slow
* and fast corners, so VB takes the reference itself before READY.
XMRV REF HOLDB VB VDDA sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=16 ad=9.3 as=9.3 pd=82 ps=82  $ 75 ohm, under the boosted reference's 150 ohm
XMRVD VB HOLD VB VDDA sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=4.64 pd=41 ps=41  $ half of XMRV
XMHVD VB HOLD VB VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=5.8 as=5.8 pd=50 ps=50  $ half of XMHPP and XMHNP, on their VB side

* gate hold paths, 1.6 kohm
* The switch sits at VB, where it sees little of the gate swing, so it does
* not rectify it (0.2 to 0.4 mV with HOLD held high at tt).
XMHPN VB HOLD HPP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHPP VB HOLDB HPP VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=5.8 as=5.8 pd=50 ps=50  $ 400 ohm at VB
XRHP HPP GP VSS sky130_fd_pr__res_high_po W=0.69 L=2
XMHDP GP HOLD GP VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=2.9 pd=25.8 ps=25.8
XMHNN VB HOLD HPN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHNP VB HOLDB HPN VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=5.8 as=5.8 pd=50 ps=50  $ 400 ohm at VB
XRHN HPN GN VSS sky130_fd_pr__res_high_po W=0.69 L=2
XMHDN GN HOLD GN VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=2.9 pd=25.8 ps=25.8

* gate resistors
XRGP GP VB VSS sky130_fd_pr__res_high_po W=0.35 L=560  $ 0.5 Mohm leaves 2.9 nV/rtHz on 10 pF at 1 MHz
XRGN GN VB VSS sky130_fd_pr__res_high_po W=0.35 L=560
.ends vco_varbias
