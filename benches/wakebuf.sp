Wake-up buffer: closed-loop response from the reference to VB and the gates
.include blocks/vco_top.spice
.include benches/harness.spice
.include benches/divider_load.spice

* EN high, REFCLK stopped
* hold_phase 0 holds the sequencer at its start (FC high), and 1 holds it one step
* later (FC done, HOLD high, READY low).
.param hold_phase=0
.csparam vddd_cs={vddd}
VEN en_cmd 0 {vddd}
VCK refclk_cmd 0 0
VBAND band_cmd 0 {band*vddd}
VTRIM1 trim1_cmd 0 0
VTRIM0 trim0_cmd 0 {vddd}
VVTUNE vtune_cmd 0 {vdd/2}

* ready_q (x_24_) in reset, fc_done (x_25_) by hold_phase
.nodeset v(xdut.xseq.x_24_.a_543_47#)={vddd} v(xdut.xseq.x_24_.a_761_289#)=0
.nodeset v(xdut.xseq.x_24_.a_1108_47#)=0 v(xdut.xseq.x_24_.a_1283_21#)={vddd}
.nodeset v(xdut.xseq.x_25_.a_543_47#)={vddd*(1-hold_phase)} v(xdut.xseq.x_25_.a_761_289#)={vddd*hold_phase}
.nodeset v(xdut.xseq.x_25_.a_1108_47#)={vddd*hold_phase} v(xdut.xseq.x_25_.a_1283_21#)={vddd*(1-hold_phase)}

.nodeset v(xdut.xseq.fc_done)={vddd*hold_phase} v(xdut.xseq.ready_q)=0

* FC and HOLD are forced as well, because with REFCLK held the flops are latches
* with two stable states, and the operating point does not always keep the one
* set above. A source wins over the sequencer's output buffer if they differ.
VFCF xdut.fc 0 {vddd*(1-hold_phase)}
VHOLDF xdut.hold 0 {vddd*hold_phase}

* test current into REF
IREFAC 0 xdut.xcore.xbank_ref dc 0 ac 10u

.control
option sparse
set peak_worst = -100

* gain from REF to VB and DRIVE in each phase
foreach phase 0 1
  alterparam hold_phase=$phase
  reset
  op
  let fc_v = v(xdut.fc)
  let hold_v = v(xdut.hold)
  if $phase = 0
    set fc_phase_v = "$&fc_v"
    set hold_off_v = "$&hold_v"
  else
    set fc_off_v = "$&fc_v"
    set hold_phase_v = "$&hold_v"
  end

  ac dec 40 1e6 10e9
  let gain_vb = vdb(xdut.xcore.xbank_vb) - vdb(xdut.xcore.xbank_ref)
  let gain_drive = vdb(xdut.xcore.xbank_xvb_drive) - vdb(xdut.xcore.xbank_ref)
  meas ac low_vb find gain_vb at=1e6
  meas ac low_drive find gain_drive at=1e6
  meas ac top_vb max gain_vb
  meas ac top_drive max gain_drive
  meas ac f3db_vb when gain_vb=-3 fall=last
  let peak_vb = top_vb - low_vb
  let peak_drive = top_drive - low_drive
  echo "phase $phase: VB peaks $&peak_vb dB over its 1 MHz gain, -3 dB at $&f3db_vb Hz; DRIVE peaks $&peak_drive dB"
  if peak_vb > $peak_worst
    set peak_worst = "$&peak_vb"
  end
  if peak_drive > $peak_worst
    set peak_worst = "$&peak_drive"
  end
  if $phase = 0
    set bandwidth_fc = "$&f3db_vb"
  else
    set bandwidth_hold = "$&f3db_vb"
  end
end

* operating point check
let states_ok = 0
if $fc_phase_v > vddd_cs/2
  if $hold_off_v < vddd_cs/4
    if $hold_phase_v > vddd_cs/2
      if $fc_off_v < vddd_cs/4
        let states_ok = 1
      end
    end
  end
end

let peaking_db = $peak_worst
let bandwidth_fc_mhz = $bandwidth_fc/1e6
let bandwidth_hold_mhz = $bandwidth_hold/1e6
echo "peaking_db = $&peaking_db"
echo "bandwidth_fc_mhz = $&bandwidth_fc_mhz"
echo "bandwidth_hold_mhz = $&bandwidth_hold_mhz"
echo "states_ok = $&states_ok"
.endc
.end
