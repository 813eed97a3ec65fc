Power-down: EN low with REFCLK running, current of each IP pin
.include blocks/vco_top.spice
.include benches/harness.spice
.include benches/divider_load.spice

* commands
VEN en_cmd 0 0
VCK refclk_cmd 0 PULSE(0 {vddd} 1.7n 0.1n 0.1n 3.1n 6.4n)
VBAND band_cmd 0 0
VTRIM1 trim1_cmd 0 0
VTRIM0 trim0_cmd 0 {vddd}
VVTUNE vtune_cmd 0 {vdd/2}

.save i(vidda) i(viddd) i(viref)

.control
tran 20p 200n

* pin currents
meas tran ia avg i(vidda) from=64n to=192n
meas tran id avg i(viddd) from=64n to=192n
meas tran ii avg i(viref) from=64n to=192n
let ipd_vdda_ua = ia*1e6
let ipd_vddd_ua = id*1e6
let ipd_iref_ua = ii*1e6
let ipd_ua = ipd_vdda_ua + ipd_vddd_ua + ipd_iref_ua
echo "ipd_ua = $&ipd_ua"
echo "ipd_vdda_ua = $&ipd_vdda_ua"
echo "ipd_vddd_ua = $&ipd_vddd_ua"
echo "ipd_iref_ua = $&ipd_iref_ua"
.endc
.end
