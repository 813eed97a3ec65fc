Tail filter: S-node resonance against twice the tank resonance
.include blocks/vco_top.spice
.include benches/harness.spice
.include benches/divider_load.spice

* EN high, code 1, mid tuning
VEN en_cmd 0 {vddd}
VCK refclk_cmd 0 0
VBAND band_cmd 0 {band*vddd}
VTRIM1 trim1_cmd 0 0
VTRIM0 trim0_cmd 0 {vddd}
VVTUNE vtune_cmd 0 {vdd/2}
* sequencer done, ready_q (x_24_) and fc_done (x_25_)
.nodeset v(xdut.xseq.x_24_.a_543_47#)=0 v(xdut.xseq.x_24_.a_761_289#)={vddd}
.nodeset v(xdut.xseq.x_24_.a_1108_47#)={vddd} v(xdut.xseq.x_24_.a_1283_21#)=0
.nodeset v(xdut.xseq.x_25_.a_543_47#)=0 v(xdut.xseq.x_25_.a_761_289#)={vddd}
.nodeset v(xdut.xseq.x_25_.a_1108_47#)={vddd} v(xdut.xseq.x_25_.a_1283_21#)=0

* test currents into the tank and S
ITANK xdut.tankn xdut.tankp dc 0 ac 1
IS 0 xdut.s dc 0 ac 0

.control
* tank resonance
ac lin 241 1.8e9 4.2e9
let ytank = 1/(v(xdut.tankp) - v(xdut.tankn))
let yim = imag(ytank)
meas ac f0 when yim=0
set f0_value = "$&f0"

* S node, core powered down
* A switching pair's sources see only the filter, which must peak at 2 f0 there to
* hold the summed current steady. A biased pair would add about 35 mS and an
* inductive path through the tank to S, which would then read 20% high.
alter VEN dc=0
alter ITANK acmag=0
alter IS acmag=1
ac lin 601 2.5e9 10e9
let ys = 1/v(xdut.s)
let ysim = imag(ys)
meas ac fs when ysim=0 rise=1
let f0 = $f0_value
let tail_ratio = fs/(2*f0)
echo "tail_ratio = $&tail_ratio"
.endc
.end
