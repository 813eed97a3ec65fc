* Sequencer cell netlist, wake-up timing from EN
.include build/seq/vco_seq.spice

* supplies
Vddd vddd_source 0 {vddd}
Vddd_pin vddd_source VDDD 0
Vbench vbench 0 {vddd}  $ drivers, off the sequencer's pin

* REFCLK and EN drivers
* EN rises 1.8 ns before a falling edge of REFCLK, the edge that the flops use.
.param refclk_period=6.4n en_rise=40.3n
Vrefclk refclk_n 0 PULSE({vddd} 0 0.5n 50p 50p {refclk_period/2-50p} {refclk_period})
Xrefclk_driver refclk_n 0 0 vbench vbench REFCLK sky130_fd_sc_hd__inv_2
Ven en_n 0 PWL(0 {vddd} {en_rise} {vddd} {en_rise+50p} 0)
Xen_driver en_n 0 0 vbench vbench EN sky130_fd_sc_hd__inv_2

* sequencer and its loads
Xseq REFCLK EN PU FC HOLD READY VDDD 0 vco_seq
Cpu PU 0 0.5p
Cfc FC 0 0.2p
Chold HOLD 0 0.2p
Cready READY 0 0.2p

.save v(EN) v(PU) v(FC) v(HOLD) v(READY)
* The 50 ps maximum step is set because ngspice otherwise holds each step to 5 ps,
* eight times slower here.
.tran 5p 120n 0 50p

* delays from EN
.meas tran pu_rise_s trig v(EN) val='vddd/2' rise=1 targ v(PU) val='vddd/2' rise=1
.meas tran fc_fall_s trig v(EN) val='vddd/2' rise=1 targ v(FC) val='vddd/2' fall=1
.meas tran ready_s trig v(EN) val='vddd/2' rise=1 targ v(READY) val='vddd/2' rise=1
.meas tran hold_rise_s trig v(EN) val='vddd/2' rise=1 targ v(HOLD) val='vddd/2' rise=1
.meas tran hold_fall_s trig v(EN) val='vddd/2' rise=1 targ v(HOLD) val='vddd/2' fall=1
.meas tran pu_rise_ns param='pu_rise_s*1e9'
.meas tran fc_fall_ns param='fc_fall_s*1e9'
.meas tran ready_ns param='ready_s*1e9'
.meas tran hold_rise_ns param='hold_rise_s*1e9'
.meas tran hold_fall_ns param='hold_fall_s*1e9'

.end
