* Copy of the pair for its gm, with its own bias and tail
* The copy uses the schematics of the pair and tail, because the extracted core
* does not define them.
.include blocks/vco_pair.spice
.include blocks/vco_tail.spice

* supply and drain sweep
VSUPG supg 0 {vdd}
VID vid 0 0

* bias, tail and pair
XPBIAS iref_g vg_g vgd_g fc_g fc_g vdd_on supg 0 vco_bias
XPTAIL t_g vg_g vdd_on bandb_g 0 vco_tail
XPLT s_g t_g ind_tail
XPAIR dp_g dn_g s_g 0 vco_pair

* drains at VDDA plus and minus vid/2
EDP supg xp_g vid 0 -0.5
EDN supg xn_g vid 0 0.5
VMP xp_g dp_g 0
VMN xn_g dn_g 0

* IREF, as in the harness
IREFG pref_g 0 100u
XPREFG pref_g pref_g vbench vbench sky130_fd_pr__pfet_01v8 W=80 L=1 nf=40 ad=11.6 as=11.6 pd=103 ps=103
XPOUTG iref_g pref_g vbench vbench sky130_fd_pr__pfet_01v8 W=80 L=1 nf=40 ad=11.6 as=11.6 pd=103 ps=103

* PU high, FC low, BANDB from BAND
XONA vbench 0 0 vbenchd vbenchd on_n sky130_fd_sc_hd__inv_2
XONB on_n 0 0 vbenchd vbenchd vdd_on sky130_fd_sc_hd__inv_2
XFCA vbench 0 0 vbenchd vbenchd fc_g sky130_fd_sc_hd__inv_2
XBGA band 0 0 vbenchd vbenchd bandb_g sky130_fd_sc_hd__inv_2
