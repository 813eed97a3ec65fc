Top: start-up from EN with the sequencer, then the settled oscillator
.include blocks/vco_top.spice
.include benches/harness.spice
.include benches/divider_load.spice

* run parameters
.param en_start=0
.param seq_done=0
.param gp_start=0
.param gn_start=0
.param startup_ns=150
.param settled_ns=70
.csparam startup_stop={startup_ns*1n}
.csparam settled_stop={settled_ns*1n}
.csparam fcentre={band ? 3125e6 : 2500e6}

* commands, code 1, mid tuning
VEN en_cmd 0 PWL(0 {en_start*vddd} 0.1n {en_start*vddd} 0.2n {vddd})
VCK refclk_cmd 0 PULSE(0 {vddd} 1.7n 0.1n 0.1n 3.1n 6.4n)
VBAND band_cmd 0 {band*vddd}
VTRIM1 trim1_cmd 0 0
VTRIM0 trim0_cmd 0 {vddd}
VVTUNE vtune_cmd 0 {vdd/2}

* 1 mV differential kick
.ic v(xdut.tankp)={vdd+0.5m} v(xdut.tankn)={vdd-0.5m}

* ready_q (x_24_) and fc_done (x_25_) flops
* Both latches of each flop are set, in reset for run 1 and done (READY high, FC and HOLD low)
* for the later runs, because a .nodeset on the outputs did not hold in every mismatch sample.
* Synthesis names the instances, so tests/test_top_deck.py checks them against
* build/seq/vco_seq.spice.
.ic v(xdut.xseq.x_24_.a_543_47#)={vddd*(1-seq_done)} v(xdut.xseq.x_24_.a_761_289#)={vddd*seq_done}
.ic v(xdut.xseq.x_24_.a_1108_47#)={vddd*seq_done} v(xdut.xseq.x_24_.a_1283_21#)={vddd*(1-seq_done)}
.ic v(xdut.xseq.x_25_.a_543_47#)={vddd*(1-seq_done)} v(xdut.xseq.x_25_.a_761_289#)={vddd*seq_done}
.ic v(xdut.xseq.x_25_.a_1108_47#)={vddd*seq_done} v(xdut.xseq.x_25_.a_1283_21#)={vddd*(1-seq_done)}

* varactor gates
* Run 1 starts them at the power-down operating point, as if they were not set. The settled
* run starts them offset by what the offset pass measured, so that their mean sits on VB while
* oscillating and not 530 ns later.
.ic v(xdut.xcore.xbank_gp)={gp_start} v(xdut.xcore.xbank_gn)={gn_start}

.save v(xdut.tankp) v(xdut.tankn) v(outp) v(outn) v(ready) v(xdut.fc) v(xdut.hold) v(xdut.s)
.save v(xdut.xcore.xbank_gp) v(xdut.xcore.xbank_gn) v(xdut.xcore.xbank_vb) v(vtune) v(xdut.xbuf.s)
.save i(vidda) i(viddd) i(viref) @l.xdut.xlt.l1[i]
.save v(xdut.xcore.xbank_bandb) v(xdut.xcore.xbank_bxp) v(xdut.xcore.xbank_bxn)
.save v(xdut.xcore.xbank_trim0g) v(xdut.xcore.xbank_t0xp) v(xdut.xcore.xbank_t0xn)
.save v(xdut.xcore.xbank_trim1g) v(xdut.xcore.xbank_t1axp) v(xdut.xcore.xbank_t1axn)
.save v(xdut.xcore.xbank_t1bxp) v(xdut.xcore.xbank_t1bxn) v(xdut.xcore.sbandb) v(xdut.xcore.sx)

.control
* gates at power-down
op
let gp_pd = v(xdut.xcore.xbank_gp)
let gn_pd = v(xdut.xcore.xbank_gn)
alterparam gp_start=$&gp_pd
alterparam gn_start=$&gn_pd
reset

* run 1, start-up
tran 5p $&startup_stop
let vdiff = v(xdut.tankp) - v(xdut.tankn)
let vready = v(ready)
wrdata startup.txt vdiff vready
* gate waves in the long run (make longrun)
if startup_stop > 2e-7
  wrdata wake_gates.txt v(xdut.xcore.xbank_gp) v(xdut.xcore.xbank_gn) v(xdut.xcore.xbank_vb)
end
meas tran itail_release avg @l.xdut.xlt.l1[i] from=110n to=150n

* gates at the enabled operating point
alterparam en_start=1
alterparam seq_done=1
reset
op
let gp_on = v(xdut.xcore.xbank_gp)
let gn_on = v(xdut.xcore.xbank_gn)
alterparam gp_start=$&gp_on
alterparam gn_start=$&gn_on
reset

* offset pass, 12 cycles from 5 ns
tran 5p 12n
let vdiff = v(xdut.tankp) - v(xdut.tankn)
meas tran offset_from when vdiff=0 rise=1 td=5n
meas tran offset_to when vdiff=0 rise=13 td=5n
meas tran gp_osc avg v(xdut.xcore.xbank_gp) from=$&offset_from to=$&offset_to
meas tran gn_osc avg v(xdut.xcore.xbank_gn) from=$&offset_from to=$&offset_to
* VB at t = 0 carries no gate current, so it is the bias the gates settle on
let vb_bias = v(xdut.xcore.xbank_vb)[0]
let gp_settled = v(xdut.xcore.xbank_gp)[0] + vb_bias - gp_osc
let gn_settled = v(xdut.xcore.xbank_gn)[0] + vb_bias - gn_osc
alterparam gp_start=$&gp_settled
alterparam gn_start=$&gn_settled
reset

* settled run
tran 5p $&settled_stop
meas tran fc_settled_v max v(xdut.fc)
meas tran hold_settled_v max v(xdut.hold)
meas tran ready_settled_v min v(ready)
let vdiff = v(xdut.tankp) - v(xdut.tankn)
let voutd = v(outp) - v(outn)
wrdata settled.txt vdiff voutd
meas tran itail_final avg @l.xdut.xlt.l1[i] from=40n to=70n
meas tran vppd pp voutd from=50n to=70n
let vppd_mv = vppd*1000
let iddt = i(vidda) + i(viddd) + i(viref)
meas tran idd avg iddt from=40n to=70n
let idd_ma = idd*1000

* frequency against the band centre
meas tran t_first when vdiff=0 rise=1 td=45n
meas tran t_last when vdiff=0 rise=41 td=45n
let fosc = 40/(t_last - t_first)
let fcentre_err_pct = 100*(fosc - fcentre)/fcentre

* gate offset from VB
meas tran gp_final avg v(xdut.xcore.xbank_gp) from=$&t_first to=$&t_last
meas tran gn_final avg v(xdut.xcore.xbank_gn) from=$&t_first to=$&t_last
let gp_error = abs(gp_final - tran2.vb_bias)
let gn_error = abs(gn_final - tran2.vb_bias)
compose gate_errors values $&gp_error $&gn_error
let gate_offset_mv = 1000*vecmax(gate_errors)

* oxide voltage, varactors, pair and buffer
let vox_gp = v(xdut.xcore.xbank_gp) - v(vtune)
let vox_gn = v(xdut.xcore.xbank_gn) - v(vtune)
let vox_pair = v(xdut.tankp) - v(xdut.s)
let vox_gd = v(xdut.tankn) - v(xdut.tankp)
let vox_buf = v(xdut.tankp) - v(xdut.xbuf.s)
meas tran vox_vp max vox_gp from=40n to=70n
meas tran vox_vn max vox_gn from=40n to=70n
meas tran vox_pr max vox_pair from=40n to=70n
meas tran vox_pd max vox_gd from=40n to=70n
meas tran vox_bf max vox_buf from=40n to=70n

* oxide voltage, band, trim and C_S switches
* Each gate is checked against both channel nodes and against VSS, which is also the
* source of the pull-downs and of XMSB.
let vox_sw = 0
let vox_now = abs(v(xdut.xcore.xbank_bandb) - v(xdut.xcore.xbank_bxp))
meas tran vox_one max vox_now from=40n to=70n
let vox_sw = vox_one gt vox_sw ? vox_one : vox_sw
let vox_now = abs(v(xdut.xcore.xbank_bandb) - v(xdut.xcore.xbank_bxn))
meas tran vox_one max vox_now from=40n to=70n
let vox_sw = vox_one gt vox_sw ? vox_one : vox_sw
let vox_now = abs(v(xdut.xcore.xbank_trim0g) - v(xdut.xcore.xbank_t0xp))
meas tran vox_one max vox_now from=40n to=70n
let vox_sw = vox_one gt vox_sw ? vox_one : vox_sw
let vox_now = abs(v(xdut.xcore.xbank_trim0g) - v(xdut.xcore.xbank_t0xn))
meas tran vox_one max vox_now from=40n to=70n
let vox_sw = vox_one gt vox_sw ? vox_one : vox_sw
let vox_now = abs(v(xdut.xcore.xbank_trim1g) - v(xdut.xcore.xbank_t1axp))
meas tran vox_one max vox_now from=40n to=70n
let vox_sw = vox_one gt vox_sw ? vox_one : vox_sw
let vox_now = abs(v(xdut.xcore.xbank_trim1g) - v(xdut.xcore.xbank_t1axn))
meas tran vox_one max vox_now from=40n to=70n
let vox_sw = vox_one gt vox_sw ? vox_one : vox_sw
let vox_now = abs(v(xdut.xcore.xbank_trim1g) - v(xdut.xcore.xbank_t1bxp))
meas tran vox_one max vox_now from=40n to=70n
let vox_sw = vox_one gt vox_sw ? vox_one : vox_sw
let vox_now = abs(v(xdut.xcore.xbank_trim1g) - v(xdut.xcore.xbank_t1bxn))
meas tran vox_one max vox_now from=40n to=70n
let vox_sw = vox_one gt vox_sw ? vox_one : vox_sw
let vox_now = abs(v(xdut.xcore.sbandb) - v(xdut.xcore.sx))
meas tran vox_one max vox_now from=40n to=70n
let vox_sw = vox_one gt vox_sw ? vox_one : vox_sw
meas tran vox_one max v(xdut.xcore.xbank_bandb) from=40n to=70n
let vox_sw = vox_one gt vox_sw ? vox_one : vox_sw
meas tran vox_one max v(xdut.xcore.xbank_trim0g) from=40n to=70n
let vox_sw = vox_one gt vox_sw ? vox_one : vox_sw
meas tran vox_one max v(xdut.xcore.xbank_trim1g) from=40n to=70n
let vox_sw = vox_one gt vox_sw ? vox_one : vox_sw
meas tran vox_one max v(xdut.xcore.sbandb) from=40n to=70n
let vox_sw = vox_one gt vox_sw ? vox_one : vox_sw
compose vox_all values $&vox_vp $&vox_vn $&vox_pr $&vox_pd $&vox_bf $&vox_sw
let vox_max_v = vecmax(vox_all)
* pair headroom at the swing's peak
let vds_on = (v(xdut.tankp) + v(xdut.tankn))/2 - abs(v(xdut.tankp) - v(xdut.tankn))/2 - v(xdut.s)
meas tran vds_min_v min vds_on from=40n to=70n

* tail current settling
let tail_settle_pct = 100*abs(tran1.itail_release - itail_final)/itail_final
echo "vppd_mv = $&vppd_mv"
echo "idd_ma = $&idd_ma"
echo "fcentre_err_pct = $&fcentre_err_pct"
echo "gate_offset_mv = $&gate_offset_mv"
echo "vox_max_v = $&vox_max_v"
echo "tail_settle_pct = $&tail_settle_pct"
echo "vds_min_v = $&vds_min_v"
.endc
.end
