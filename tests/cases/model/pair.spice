* Ideal stand-in for the pair and tail copies (model bench known answers)

* pair copy
VID vid 0 0
EDP xp_g 0 vid 0 -0.5
EDN xn_g 0 vid 0 0.5
VMP xp_g dp_g 0
VMN xn_g dn_g 0
RPP dp_g 0 25  $ gm 40 mS, and 4kT/R in each drain, so the differential density is 8kT gm
RPN dn_g 0 25  $ as RPP

* common source and the tail copy's bias nets
VSG s_g 0 0.5
VVG vg_g 0 0.6
VON vdd_on 0 1.8
VBANDB bandb_g 0 1.8

.subckt vco_tail t vg on bandb gnd
RN t mid 50  $ 4kT/50 into the pinned source at 2 f0, where L and C cancel
CN mid gnd {1/(100*6.283185307179586*2*f_tune(code, vtune_v))}  $ 100 ohm of reactance at 2 f0, resonating with ind_tail
.ends
