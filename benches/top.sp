Top: start-up from EN with the sequencer, then the settled oscillator
.include blocks/vco_top.spice
.include benches/harness.spice
.include benches/divider_load.spice

* run 1 starts with EN low, run 2 with EN already high
.param en_start=0
.csparam fcentre={band ? 3125e6 : 2500e6}

* commands: nominal trim code 1, mid tuning
VEN en_cmd 0 PWL(0 {en_start*vddd} 0.1n {en_start*vddd} 0.2n {vddd})
VCK refclk_cmd 0 PULSE(0 {vddd} 1.7n 0.1n 0.1n 3.1n 6.4n)
VBAND band_cmd 0 {band*vddd}
VTRIM1 trim1_cmd 0 0
VTRIM0 trim0_cmd 0 {vddd}
VVTUNE vtune_cmd 0 {vdd/2}

* 1 mV differential imbalance at t = 0
.ic v(xdut.tankp)={vdd+0.5m} v(xdut.tankn)={vdd-0.5m}
* settled run: the sequencer done at the operating point (FC low, checked below)
.nodeset v(xdut.fc)=0 v(xdut.xseq.fc_done)=1.62 v(xdut.xseq.ready_q)=1.62

.save v(xdut.tankp) v(xdut.tankn) v(outp) v(outn) v(ready) v(xdut.fc) v(xdut.s)
.save v(xdut.xcore.xbank.gp) v(xdut.xcore.xbank.gn) v(vtune) v(xdut.xbuf.s)
.save i(vidda) i(viddd) i(viref) @l.xdut.xlt.l1[i]

.control
* run 1: start-up
tran 5p 150n
let vdiff = v(xdut.tankp) - v(xdut.tankn)
let vready = v(ready)
wrdata startup.txt vdiff vready
meas tran itail_release avg @l.xdut.xlt.l1[i] from=110n to=150n

* run 2: settled
alterparam en_start=1
reset
tran 5p 70n
meas tran fc_settled_v find v(xdut.fc) at=0.5n
let vdiff = v(xdut.tankp) - v(xdut.tankn)
let voutd = v(outp) - v(outn)
wrdata settled.txt vdiff voutd
meas tran itail_final avg @l.xdut.xlt.l1[i] from=40n to=70n
meas tran vppd pp voutd from=50n to=70n
let vppd_mv = vppd*1000
let iddt = i(vidda) + i(viddd) + i(viref)
meas tran idd avg iddt from=40n to=70n
let idd_ma = idd*1000
meas tran t_first when vdiff=0 rise=1 td=45n
meas tran t_last when vdiff=0 rise=41 td=45n
let fosc = 40/(t_last - t_first)
let fcentre_err_pct = 100*(fosc - fcentre)/fcentre
let vox_gp = v(xdut.xcore.xbank.gp) - v(vtune)
let vox_gn = v(xdut.xcore.xbank.gn) - v(vtune)
let vox_pair = v(xdut.tankp) - v(xdut.s)
let vox_gd = v(xdut.tankn) - v(xdut.tankp)
let vox_buf = v(xdut.tankp) - v(xdut.xbuf.s)
meas tran vox_vp max vox_gp from=40n to=70n
meas tran vox_vn max vox_gn from=40n to=70n
meas tran vox_pr max vox_pair from=40n to=70n
meas tran vox_pd max vox_gd from=40n to=70n
meas tran vox_bf max vox_buf from=40n to=70n
compose vox_all values $&vox_vp $&vox_vn $&vox_pr $&vox_pd $&vox_bf
let vox_max_v = vecmax(vox_all)
let tail_settle_pct = 100*abs(tran1.itail_release - itail_final)/itail_final
echo "vppd_mv = $&vppd_mv"
echo "idd_ma = $&idd_ma"
echo "fcentre_err_pct = $&fcentre_err_pct"
echo "vox_max_v = $&vox_max_v"
echo "tail_settle_pct = $&tail_settle_pct"
.endc
.end
