Core alone: S-node resonance against twice the tank resonance
.include blocks/ind_diff.spice
.include blocks/ind_tail.spice

* supplies and controls, code 1, mid tuning
VSUP vdda 0 {vdd}
VPU pu 0 {vdd}
VFC fc 0 0
VHOLD hold 0 0
VBAND band 0 {band*vdd}
VTRIM1 trim1 0 0
VTRIM0 trim0 0 {vdd}
VVTUNE vtune 0 {vdd/2}

* VG and VGD from one mirror unit
IREF vdda vg 100u
XMD vg vg 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=0.58 pd=6.3 ps=6.3

* tank and core
XLD tankp tankn vdda ind_diff
XCORE tankp tankn s t vg vg pu fc hold band trim0 trim1 vtune vdda 0 vco_core
XLT s t ind_tail

* test currents into the tank and S
ITANK tankn tankp dc 0 ac 1
IS 0 s dc 0 ac 0

.control
* tank resonance
ac lin 241 1.8e9 4.2e9
let ytank = 1/(v(tankp) - v(tankn))
let yim = imag(ytank)
meas ac f0 when yim=0
set f0_value = "$&f0"

* S node, core powered down
* A switching pair's sources see only the filter, which must peak at 2 f0 there to
* hold the summed current steady. A biased pair would add about 35 mS and an
* inductive path through the tank to S, which would then read 20% high.
alter VPU dc=0
alter ITANK acmag=0
alter IS acmag=1
ac lin 601 2.5e9 10e9
let ys = 1/v(s)
let ysim = imag(ys)
meas ac fs when ysim=0 rise=1
let f0 = $f0_value
let tail_ratio = fs/(2*f0)
let f0_mhz = f0/1e6
echo "f0_mhz = $&f0_mhz"
echo "tail_ratio = $&tail_ratio"
.endc
.end
