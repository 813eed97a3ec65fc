Loop gain k = gm R_TK / 2, least over trim codes and tuning ends
.include blocks/vco_top.spice
.include benches/harness.spice
.include benches/divider_load.spice

* operating point, EN high
.param code=0 vtune_end=0
VEN en_cmd 0 {vddd}
VCK refclk_cmd 0 0
VBAND band_cmd 0 {band*vddd}
VTRIM1 trim1_cmd 0 {floor(code/2)*vddd}
VTRIM0 trim0_cmd 0 {(code - 2*floor(code/2))*vddd}
VVTUNE vtune_cmd 0 {vtune_end ? vdd - 0.2 : 0.2}
* sequencer done, ready_q (x_24_) and fc_done (x_25_)
.nodeset v(xdut.xseq.x_24_.a_543_47#)=0 v(xdut.xseq.x_24_.a_761_289#)={vddd}
.nodeset v(xdut.xseq.x_24_.a_1108_47#)={vddd} v(xdut.xseq.x_24_.a_1283_21#)=0
.nodeset v(xdut.xseq.x_25_.a_543_47#)=0 v(xdut.xseq.x_25_.a_761_289#)={vddd}
.nodeset v(xdut.xseq.x_25_.a_1108_47#)={vddd} v(xdut.xseq.x_25_.a_1283_21#)=0

* tank test current
ITANK xdut.tankn xdut.tankp dc 0 ac 1

* pair copy for gm
.include benches/pair_copy.spice

.control
set kmin = 1e9
set gm_ms = 0
set rtk_min = 1e9
* each trim code at both tuning ends
foreach c 0 1 2 3
  foreach e 0 1
    alterparam code=$c
    alterparam vtune_end=$e
    reset

    * gm of the pair copy
    dc vid -0.02 0.02 0.005
    let idiff = i(vmn) - i(vmp)
    let gm_dc = (idiff[6] - idiff[2])/0.02
    set gm_value = "$&gm_dc"

    * tank loss at resonance
    ac lin 401 1.8e9 4.2e9
    let gm = $gm_value
    let ydiff = 1/(v(xdut.tankp) - v(xdut.tankn))
    let yim = imag(ydiff)
    let yre = real(ydiff)
    meas ac fres when yim=0
    meas ac gnet find yre at=fres
    let rtk = 1/(gnet + gm/2)
    let k = gm*rtk/2
    echo "code $c vtune_end $e: fres $&fres gm $&gm rtk $&rtk k $&k"

    * least k and R_TK
    if k < $kmin
      set kmin = "$&k"
      let gm_ms = gm*1000
      set gm_ms = "$&gm_ms"
    end
    if rtk < $rtk_min
      set rtk_min = "$&rtk"
    end
  end
end
echo "k = $kmin"
echo "gm_ms = $gm_ms"
echo "rtk_min_ohm = $rtk_min"
.endc
.end
