Gate noise: varactor gate and reference noise density at 1 MHz
.include blocks/vco_top.spice
.include benches/harness.spice
.include benches/divider_load.spice

* EN high, code 1, mid tuning
VEN en_cmd 0 {vddd}
VCK refclk_cmd 0 0
VBAND band_cmd 0 {band*vddd}
VTRIM1 trim1_cmd 0 0
VTRIM0 trim0_cmd 0 {vddd}
VVTUNE vtune_cmd 0 {vdd/2} ac 1
* sequencer done, ready_q (x_24_) and fc_done (x_25_)
.nodeset v(xdut.xseq.x_24_.a_543_47#)=0 v(xdut.xseq.x_24_.a_761_289#)={vddd}
.nodeset v(xdut.xseq.x_24_.a_1108_47#)={vddd} v(xdut.xseq.x_24_.a_1283_21#)=0
.nodeset v(xdut.xseq.x_25_.a_543_47#)=0 v(xdut.xseq.x_25_.a_761_289#)={vddd}
.nodeset v(xdut.xseq.x_25_.a_1108_47#)={vddd} v(xdut.xseq.x_25_.a_1283_21#)=0

* solver options
* Pivots are taken only above a tenth of the column's largest entry, because the
* sparse solver's default pivoting can lose the gate filter (24 nV/rtHz at ff_hot
* instead of 3.6). A shunt of 1 Tohm on each node gives the reference booster's
* idle nodes, which only leakage holds, a defined conductance.
.options pivrel=0.1 rshunt=1e12

.control
* KLU gives wrong .noise results, so the sparse solver is selected
option sparse

* operating point
op
let fc_op_v = v(xdut.fc)
let hold_op_v = v(xdut.hold)
let ref_headroom_v = v(vdda) - v(xdut.xcore.xbank_ref)
echo "fc_op_v = $&fc_op_v"
echo "hold_op_v = $&hold_op_v"
echo "ref_headroom_v = $&ref_headroom_v"

* noise at 1 MHz
* Each run takes one frequency, because .noise has no measure of its own.
noise v(xdut.xcore.xbank_gp) vvtune dec 1 1e6 1e6
let vn_gp_nv = onoise_spectrum*1e9
echo "vn_gp_nv = $&vn_gp_nv"
noise v(xdut.xcore.xbank_gn) vvtune dec 1 1e6 1e6
let vn_gn_nv = onoise_spectrum*1e9
echo "vn_gn_nv = $&vn_gn_nv"
noise v(xdut.xcore.xbank_vb) vvtune dec 1 1e6 1e6
let vn_ref_nv = onoise_spectrum*1e9
echo "vn_ref_nv = $&vn_ref_nv"

.endc
.end
