* run at tt, 1.8 V, 27 C
.param vdd=1.8
.include cells.spice
VEN en_cmd 0 PWL(0 {en_start*vddd} 0.1n {en_start*vddd} 0.2n {vddd})
.save v(xdut.tankp) v(xdut.tankn) v(outp) v(outn) v(ready) v(xdut.fc) v(xdut.hold) v(xdut.s)
.save i(vidda) i(viddd) i(viref) @l.xdut.xlt.l1[i]
.control
op
let gp_pd = v(xdut.xcore.xbank_gp)
alterparam gp_start=$&gp_pd
reset
tran 5p 150n
let vdiff = v(xdut.tankp) - v(xdut.tankn)
wrdata startup.txt vdiff vready
alterparam en_start=1
reset
tran 5p 12n
tran 5p $&settled_stop
wrdata settled.txt vdiff voutd
.endc
.param band=0
.end
