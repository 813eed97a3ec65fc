CML output buffer into the divider clock pair
.include blocks/vco_buf.spice
.include benches/divider_load.spice

.param fin=3.25e9
.csparam fin={fin}

* supplies
vdda vdda 0 {vdd}
vibuf vdda vdda_pin 0
vddf vddf 0 {vdd}
vpu pu 0 {vdd}

* unit mirror diode
ibias vdda vg 100u
xmref vg vg 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* tank-like drive, 1.2 Vppd around VDDA
vinp inp_src 0 dc {vdd} ac 0.5 sin({vdd} 0.3 {fin})
vinn inn_src 0 dc {vdd} ac 0.5 180 sin({vdd} -0.3 {fin})
rsp inp_src inp_r 50
rsn inn_src inn_r 50
vsinp inp_r inp 0
vsinn inn_r inn 0

xdut inp inn outp outn vg pu vdda_pin 0 vco_buf

* load, divider clock pair and wire
xload outp outn vddf 0 divider_load
cwp outp 0 20f
cwn outn 0 20f

.control
save v(outp) v(outn) i(vibuf) v(inp) i(vsinp)

* swing and supply current
tran 1p 10n 0 2p
let vdiff = v(outp) - v(outn)
meas tran vd_max max vdiff from=6n to=10n
meas tran vd_min min vdiff from=6n to=10n
meas tran ibuf_avg avg i(vibuf) from=6n to=10n
let vppd_mv = (vd_max - vd_min) * 1e3
let ibuf_ma = ibuf_avg * 1e3
print vppd_mv ibuf_ma

* input capacitance
* The AC run is made at the balanced operating point, where the pair's gain and
* so its Miller capacitance are highest.
ac lin 1 $&fin $&fin
let cin_ff = imag(i(vsinp) / v(inp)) / (2 * pi * const.fin) * 1e15
print cin_ff
.endc
