* Band and trim MIM banks with their switches, AC-coupled varactors
.subckt vco_capbank TANKP TANKN BAND TRIM0 TRIM1 VTUNE VGD PU FC HOLD VDDA VSS

* local switch drivers: each switch idles with its channel at VDDA when off
XIB1 BAND VSS VSS VDDA VDDA BANDB sky130_fd_sc_hd__inv_1
XIB2 BANDB VSS VSS VDDA VDDA BANDON sky130_fd_sc_hd__inv_1
XIT0 TRIM0 VSS VSS VDDA VDDA TRIM0B sky130_fd_sc_hd__inv_1
XIT1 TRIM1 VSS VSS VDDA VDDA TRIM1B sky130_fd_sc_hd__inv_1

* No fixed tank capacitor: the drawn core's wiring adds about 0.32 pF
* differential, which the 0.31 pF MIM here supplied before the layout.

* band bank, on in the low band: 0.7 pF differential
XCBP TANKP BXP sky130_fd_pr__cap_mim_m3_1 W=26.7 L=26.7 mult=1  $ 1.43 pF per side
XCBN TANKN BXN sky130_fd_pr__cap_mim_m3_1 W=26.7 L=26.7 mult=1
XMBS BXP BANDB BXN VSS sky130_fd_pr__nfet_01v8 W=240 L=0.15 nf=120 ad=34.8 as=34.8 pd=419 ps=419  $ Q of 30 with 1.46 pF at 2.5 GHz
XRBP BXP BANDON VSS sky130_fd_pr__res_high_po W=0.35 L=30  $ idle bias, 27 kohm
XRBN BXN BANDON VSS sky130_fd_pr__res_high_po W=0.35 L=30

* trim unit 0: 0.145 pF differential
XCT0P TANKP T0XP sky130_fd_pr__cap_mim_m3_1 W=12 L=12 mult=1  $ 0.29 pF per side, 3.6% step
XCT0N TANKN T0XN sky130_fd_pr__cap_mim_m3_1 W=12 L=12 mult=1
XMT0 T0XP TRIM0 T0XN VSS sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=18 ad=5.2 as=5.2 pd=63 ps=63  $ same R C product as the band switch
XRT0P T0XP TRIM0B VSS sky130_fd_pr__res_high_po W=0.35 L=30
XRT0N T0XN TRIM0B VSS sky130_fd_pr__res_high_po W=0.35 L=30

* trim unit 1, twice
XCT1AP TANKP T1AXP sky130_fd_pr__cap_mim_m3_1 W=12 L=12 mult=1
XCT1AN TANKN T1AXN sky130_fd_pr__cap_mim_m3_1 W=12 L=12 mult=1
XMT1A T1AXP TRIM1 T1AXN VSS sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=18 ad=5.2 as=5.2 pd=63 ps=63
XRT1AP T1AXP TRIM1B VSS sky130_fd_pr__res_high_po W=0.35 L=30
XRT1AN T1AXN TRIM1B VSS sky130_fd_pr__res_high_po W=0.35 L=30
XCT1BP TANKP T1BXP sky130_fd_pr__cap_mim_m3_1 W=12 L=12 mult=1
XCT1BN TANKN T1BXN sky130_fd_pr__cap_mim_m3_1 W=12 L=12 mult=1
XMT1B T1BXP TRIM1 T1BXN VSS sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=18 ad=5.2 as=5.2 pd=63 ps=63
XRT1BP T1BXP TRIM1B VSS sky130_fd_pr__res_high_po W=0.35 L=30
XRT1BN T1BXN TRIM1B VSS sky130_fd_pr__res_high_po W=0.35 L=30

* varactors, coupled through 4x their largest capacitance
XCVP TANKP GP sky130_fd_pr__cap_mim_m3_1 W=31.8 L=31.8 mult=1  $ 8.1 pF: four MIM per side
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
XVB GP GN VB VGD PU FC HOLD VDDA VSS vco_varbias
.ends vco_capbank
