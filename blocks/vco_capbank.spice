* Switched band and trim banks and the varactors
.subckt vco_capbank TANKP TANKN BAND TRIM0 TRIM1 VTUNE VGD PU FC HOLD VIDLE SVDD VDDA VSS

* switch drivers
* They run from SVDD, 50 to 70 mV under VDDA while the tail runs, so that an on
* switch and its pull-down keep their oxide under 1.98 V with the ripple that the
* channel couples onto the gate.
XIB1 BAND VSS VSS SVDD SVDD BANDB sky130_fd_sc_hd__inv_1
XIT0A TRIM0 VSS VSS SVDD SVDD TRIM0N sky130_fd_sc_hd__inv_1
XIT0B TRIM0N VSS VSS SVDD SVDD TRIM0G sky130_fd_sc_hd__inv_1
XIT1A TRIM1 VSS VSS SVDD SVDD TRIM1N sky130_fd_sc_hd__inv_1
XIT1B TRIM1N VSS VSS SVDD SVDD TRIM1G sky130_fd_sc_hd__inv_1

* The fixed tank capacitor (a 0.31 pF MIM) was taken out, because the drawn
* core's wiring adds about 0.32 pF differential.

* channel idle level
* An off channel idles at VIDLE, so the tank swing on it stays above VSS and
* within 1.98 V of its grounded gate. VIDLE follows REF, so it falls to VSS in
* power-down and is back within a few ns of REF.
XMI VDDA REF VIDLE VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=2.9 pd=26 ps=26  $ low threshold puts VIDLE near 0.8 V, sources up to 0.3 mA into the on units
XRI VIDLE VSS VSS sky130_fd_pr__res_high_po W=0.35 L=11  $ 10 kohm, its 60 uA keep the follower stiff while the plates charge
XCI VIDLE VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15 mult=1  $ 0.45 pF takes up what the channels couple back through their idle resistors

* band bank, 0.7 pF, on in the low band
XCBP TANKP BXP sky130_fd_pr__cap_mim_m3_1 W=26.7 L=26.7 mult=1  $ 1.43 pF per side
XCBN TANKN BXN sky130_fd_pr__cap_mim_m3_1 W=26.7 L=26.7 mult=1
XMBS BXP BANDB BXN VSS sky130_fd_pr__nfet_01v8 W=240 L=0.15 nf=120 ad=34.8 as=34.8 pd=419 ps=419  $ Q of 30 with 1.46 pF at 2.5 GHz
XRBP BXP VIDLE VSS sky130_fd_pr__res_high_po W=0.35 L=15  $ idle resistor, 13.5 kohm, so the plates follow VIDLE within 21 ns, well before READY
XRBN BXN VIDLE VSS sky130_fd_pr__res_high_po W=0.35 L=15
XMBD BXN BANDB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-down of about 0.3 kohm, holds the on channel within 20 mV of VSS

* trim unit 0, 0.145 pF differential
XCT0P TANKP T0XP sky130_fd_pr__cap_mim_m3_1 W=12 L=12 mult=1  $ 0.29 pF per side, 3.6% step
XCT0N TANKN T0XN sky130_fd_pr__cap_mim_m3_1 W=12 L=12 mult=1
XMT0 T0XP TRIM0G T0XN VSS sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=18 ad=5.2 as=5.2 pd=63 ps=63  $ same R C product as the band switch
XRT0P T0XP VIDLE VSS sky130_fd_pr__res_high_po W=0.35 L=30
XRT0N T0XN VIDLE VSS sky130_fd_pr__res_high_po W=0.35 L=30
XMT0D T0XN TRIM0G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMBD

* trim unit 1, twice
XCT1AP TANKP T1AXP sky130_fd_pr__cap_mim_m3_1 W=12 L=12 mult=1
XCT1AN TANKN T1AXN sky130_fd_pr__cap_mim_m3_1 W=12 L=12 mult=1
XMT1A T1AXP TRIM1G T1AXN VSS sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=18 ad=5.2 as=5.2 pd=63 ps=63
XRT1AP T1AXP VIDLE VSS sky130_fd_pr__res_high_po W=0.35 L=30
XRT1AN T1AXN VIDLE VSS sky130_fd_pr__res_high_po W=0.35 L=30
XMT1AD T1AXN TRIM1G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMBD
XCT1BP TANKP T1BXP sky130_fd_pr__cap_mim_m3_1 W=12 L=12 mult=1
XCT1BN TANKN T1BXN sky130_fd_pr__cap_mim_m3_1 W=12 L=12 mult=1
XMT1B T1BXP TRIM1G T1BXN VSS sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=18 ad=5.2 as=5.2 pd=63 ps=63
XRT1BP T1BXP VIDLE VSS sky130_fd_pr__res_high_po W=0.35 L=30
XRT1BN T1BXN VIDLE VSS sky130_fd_pr__res_high_po W=0.35 L=30
XMT1BD T1BXP TRIM1G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMBD, on the P plate so that the extraction tells the two trim 1 units apart

* AC-coupled varactors
XCVP TANKP GP sky130_fd_pr__cap_mim_m3_1 W=31.8 L=31.8 mult=1  $ 8.1 pF in four plates per side, about 3.5 x the varactor's 2.3 pF
XCVP2 TANKP GP sky130_fd_pr__cap_mim_m3_1 W=31.8 L=31.8 mult=1
XCVP3 TANKP GP sky130_fd_pr__cap_mim_m3_1 W=31.8 L=31.8 mult=1
XCVP4 TANKP GP sky130_fd_pr__cap_mim_m3_1 W=31.8 L=31.8 mult=1
XCVN TANKN GN sky130_fd_pr__cap_mim_m3_1 W=31.8 L=31.8 mult=1
XCVN2 TANKN GN sky130_fd_pr__cap_mim_m3_1 W=31.8 L=31.8 mult=1
XCVN3 TANKN GN sky130_fd_pr__cap_mim_m3_1 W=31.8 L=31.8 mult=1
XCVN4 TANKN GN sky130_fd_pr__cap_mim_m3_1 W=31.8 L=31.8 mult=1
XMVP VTUNE GP VTUNE VSS sky130_fd_pr__nfet_01v8 W=540 L=0.5 nf=270 ad=78 as=78 pd=940 ps=940  $ 2.3 pF at full inversion, 14% tuning in the low band
XMVN VTUNE GN VTUNE VSS sky130_fd_pr__nfet_01v8 W=540 L=0.5 nf=270 ad=78 as=78 pd=940 ps=940

* gate bias, referred to VSS
XVB GP GN VB REF VGD PU FC HOLD VDDA VSS vco_varbias
.ends vco_capbank
