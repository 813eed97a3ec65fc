Pushing: frequency against VDDA, slow and as a step after READY
.include blocks/vco_top.spice
.include benches/harness.spice
.include benches/divider_load.spice

* run parameters
.param en_start=0
.param seq_done=0
.param gp_start=0
.param gn_start=0
.csparam vdd_cs={vdd}
.csparam vddd_cs={vddd}

* commands, code 1, VTUNE held against VSS
VEN en_cmd 0 PWL(0 {en_start*vddd} 0.1n {en_start*vddd} 0.2n {vddd})
VCK refclk_cmd 0 PULSE(0 {vddd} 1.7n 0.1n 0.1n 3.1n 6.4n)
VBAND band_cmd 0 {band*vddd}
VTRIM1 trim1_cmd 0 0
VTRIM0 trim0_cmd 0 {vddd}
VVTUNE vtune_cmd 0 0.9

* 1 mV differential kick
.ic v(xdut.tankp)={vdd+0.5m} v(xdut.tankn)={vdd-0.5m}

* ready_q (x_24_) and fc_done (x_25_) flops
* Both latches of each flop are set, in reset for the kick run and done for the
* slow runs, because a hint on Q alone left FC high in about one operating point
* in three. A renamed flop would show in the FC and HOLD check at the end.
.ic v(xdut.xseq.x_24_.a_543_47#)={vddd*(1-seq_done)} v(xdut.xseq.x_24_.a_761_289#)={vddd*seq_done}
.ic v(xdut.xseq.x_24_.a_1108_47#)={vddd*seq_done} v(xdut.xseq.x_24_.a_1283_21#)={vddd*(1-seq_done)}
.ic v(xdut.xseq.x_25_.a_543_47#)={vddd*(1-seq_done)} v(xdut.xseq.x_25_.a_761_289#)={vddd*seq_done}
.ic v(xdut.xseq.x_25_.a_1108_47#)={vddd*seq_done} v(xdut.xseq.x_25_.a_1283_21#)={vddd*(1-seq_done)}

* varactor gate start, set by each run
.ic v(xdut.xcore.xbank_gp)={gp_start} v(xdut.xcore.xbank_gn)={gn_start}

.save v(xdut.tankp) v(xdut.tankn) v(xdut.fc) v(xdut.hold) v(ready) v(vdda)
.save v(xdut.xcore.xbank_gp) v(xdut.xcore.xbank_gn) v(xdut.xcore.xbank_vb)

.control
* The varactor gates drift as they rectify the swing. The slow runs start them
* where they sit while oscillating, and the kick is read from three equal windows
* so that the drift that is left cancels.
let cycles = 20

* gates at power-down
op
let gp_pd = v(xdut.xcore.xbank_gp)
let gn_pd = v(xdut.xcore.xbank_gn)
alterparam gp_start=$&gp_pd
alterparam gn_start=$&gn_pd
reset

* kick run, 10 mV step at 105 ns
let vstep = vdd_cs + 0.01
alter @vsupa[pwl] = [ 0 $&vdd_cs 105n $&vdd_cs 105.05n $&vstep ]
tran 5p 116n
let ready_level = vddd_cs/2
meas tran ready_at when v(ready)=$&ready_level rise=1
let vdiff = v(xdut.tankp) - v(xdut.tankn)
meas tran ta0 when vdiff=0 rise=1 td=85n
meas tran ta1 when vdiff=0 rise=21 td=85n
meas tran tb0 when vdiff=0 rise=1 td=95n
meas tran tb1 when vdiff=0 rise=21 td=95n
meas tran tc0 when vdiff=0 rise=1 td=105n
meas tran tc1 when vdiff=0 rise=21 td=105n
let fbefore1 = cycles/(ta1 - ta0)
let fbefore2 = cycles/(tb1 - tb0)
let fafter = cycles/(tc1 - tc0)

* kick figure
let kick_valid = 0
if ready_at < 85e-9
  if tb1 < 105e-9
    let kick_valid = 1
  end
end
if kick_valid > 0.5
  let kick_mhz = (fafter - 2*fbefore2 + fbefore1)/1e6
  echo "kick_mhz = $&kick_mhz"
else
  echo "pushing: READY after 85 ns or window B past the step, no kick figure"
end

* slow runs, VDDA 25 mV either side
alterparam en_start=1
alterparam seq_done=1
set control_max = 0
foreach step -0.025 0.025
  let vsupply = vdd_cs + $step
  set vsupply = "$&vsupply"

  * gates at the enabled operating point
  reset
  alter vsupa dc = $vsupply
  op
  let gp_on = v(xdut.xcore.xbank_gp)
  let gn_on = v(xdut.xcore.xbank_gn)
  alterparam gp_start=$&gp_on
  alterparam gn_start=$&gn_on

  * offset pass, 12 cycles from 5 ns
  reset
  alter vsupa dc = $vsupply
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

  * settled run
  reset
  alter vsupa dc = $vsupply
  tran 5p 26n
  meas tran vdda_avg avg v(vdda) from=10n to=26n
  meas tran fc_max max v(xdut.fc)
  meas tran hold_max max v(xdut.hold)
  let vdiff = v(xdut.tankp) - v(xdut.tankn)
  meas tran tfirst when vdiff=0 rise=1 td=10n
  meas tran tlast when vdiff=0 rise=33 td=10n
  let fosc = 32/(tlast - tfirst)
  if fc_max > $control_max
    set control_max = "$&fc_max"
  end
  if hold_max > $control_max
    set control_max = "$&hold_max"
  end
  if $step < 0
    set flow = "$&fosc"
    set vdda_low = "$&vdda_avg"
  else
    set fhigh = "$&fosc"
    set vdda_high = "$&vdda_avg"
  end
end

* pushing figure
* FC and HOLD are tested against a logic low (a quarter of VDDD), because the
* tank couples about 0.15 V of ripple onto HOLD through the hold switch.
let control_limit = vddd_cs/4
if $control_max < control_limit
  let pushing_mhz_per_v = ($fhigh - $flow)/($vdda_high - $vdda_low)/1e6
  echo "pushing_mhz_per_v = $&pushing_mhz_per_v"
else
  echo "pushing: FC or HOLD high in a slow run, no pushing figure"
end
.endc
.end
