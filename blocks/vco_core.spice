* VCO core, with the tail filter's C_S
.include blocks/vco_pair.spice
.include blocks/vco_tail.spice
.include blocks/vco_capbank.spice
.include blocks/vco_varbias.spice
.subckt vco_core TANKP TANKN S T VG VGD PU FC HOLD BAND TRIM0 TRIM1 VTUNE VDDA VSS
XPAIR TANKP TANKN S VSS vco_pair
XBANK TANKP TANKN BAND TRIM0 TRIM1 VTUNE VGD PU FC HOLD VIDLE SVDD VDDA VSS vco_capbank
XTAIL T VG PU SBANDB VSS vco_tail

* Supply of every switch driver, 50 to 70 mV under VDDA while the tail runs
* and VDDA in power-down, when VG is at VSS.
XRSV VDDA SVDD VSS sky130_fd_pr__res_high_po W=0.35 L=2  $ about 1.8 kohm, 50 to 70 mV with the mirror quarter
XMSV SVDD VG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a quarter of a mirror unit, 25 uA

* C_S band driver
XISB1 BAND VSS VSS SVDD SVDD SBANDB sky130_fd_sc_hd__inv_1

* C_S, resonant with ind_tail at 2 f0
XCSF S VSS sky130_fd_pr__cap_mim_m3_1 W=16.4 L=16.4 mult=1  $ 0.54 pF puts S at 1.03 x 2 f0 in the high band, with the pair off and the drawn wiring
XCSB S SX sky130_fd_pr__cap_mim_m3_1 W=24.6 L=24.6 mult=1  $ 1.2 pF more in the low band, again 1.03 x 2 f0
XMSB SX SBANDB VSS VSS sky130_fd_pr__nfet_01v8 W=240 L=0.15 nf=120 ad=34.8 as=34.8 pd=419 ps=419  $ about 2 ohm against 18 ohm of 1.8 pF at 5 GHz
XRSB SX VIDLE VSS sky130_fd_pr__res_high_po W=0.35 L=30  $ idle bias, as in the bank
.ends vco_core
