Varactor DC: one core varactor and its coupling MIMs under the tank's swing
* The kit's combined library is found through sourcepath, which cuyra/varactor_dc.py
* points at $PDK_ROOT/sky130A/libs.tech/combined.
.lib sky130.lib.spice tt

* integration settings, rewritten for each run by cuyra/varactor_dc.py
.param tstep=5p tmax=5p
.options method=trap
.temp 27

* drive and bias, high band, mid tuning, REF at tt
.param vdd=1.8 f0=3.125g vpeak=0.45 vtune=0.9 vbias=1.24
* capacitance on VT
* The runs with VT at AC ground use 20p. They stand for the core, where the two
* varactors cancel each other's fundamental on VTUNE.
.param cvt=1f
.param cycles=1500
.csparam tstep={tstep}
.csparam tmax={tmax}
.csparam tstop={cycles/f0}

VTANK tank 0 SIN({vdd} {vpeak} {f0})
VTUNE tune 0 {vtune}
RTUNE tune vt 1k  $ the loop filter's source impedance, as in the top bench
CVT vt 0 {cvt}
VBIAS bias 0 {vbias}
RBIAS bias gate 5k  $ not the core's 0.5 Mohm, so the gate's mean settles in 50 ns and not 5 us
VBODY body 0 0

* varactor XMVP and its coupling MIMs
XCV1 tank gate sky130_fd_pr__cap_mim_m3_1 W=31.8 L=31.8 mult=1
XCV2 tank gate sky130_fd_pr__cap_mim_m3_1 W=31.8 L=31.8 mult=1
XCV3 tank gate sky130_fd_pr__cap_mim_m3_1 W=31.8 L=31.8 mult=1
XCV4 tank gate sky130_fd_pr__cap_mim_m3_1 W=31.8 L=31.8 mult=1

XMV vt gate vt body sky130_fd_pr__nfet_01v8 W=540 L=0.5 nf=270 ad=78 as=78 pd=940 ps=940

.save v(tank) v(gate) v(vt) i(vtune) i(vbias) i(vbody) i(vtank)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran $&tstep $&tstop 0 $&tmax

* currents and voltages for cuyra/varactor_dc.py
* The script averages the currents, because meas avg starts its window at the
* first time point after from= and, with an AC current of a few mA, misses up to
* a step of it (tens of nA here). The currents flow as follows:
*   igate   out of the gate through 5 kohm into the bias
*   itune   out of VTUNE
*   ibody   out of the body into VSS
*   idrive  out of the tank source
let igate = i(vbias)
let itune = -i(vtune)
let ibody = i(vbody)
let idrive = -i(vtank)
let vgate = v(gate)
let vvt = v(vt)
let vdrive = v(tank)
wrdata varactor_dc.txt igate itune ibody idrive vgate vvt vdrive
.endc
.end
