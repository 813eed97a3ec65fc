Loop gain k = gm R_TK / 2, least over trim codes and tuning ends
.include blocks/vco_top.spice
.include benches/harness.spice
.include benches/divider_load.spice
* the pair's DC copy below takes the schematic of the pair and tail, which the
* extracted core does not define
.include blocks/vco_pair.spice
.include blocks/vco_tail.spice

* whole VCO held at its operating point: EN high, FC low
.param code=0 vtune_end=0
VEN en_cmd 0 {vddd}
VCK refclk_cmd 0 0
VBAND band_cmd 0 {band*vddd}
VTRIM1 trim1_cmd 0 {floor(code/2)*vddd}
VTRIM0 trim0_cmd 0 {(code - 2*floor(code/2))*vddd}
VVTUNE vtune_cmd 0 {vtune_end ? vdd - 0.2 : 0.2}
* sequencer done: both latches of the ready_q (x_24_) and fc_done (x_25_) flops, as in the top deck
.nodeset v(xdut.xseq.x_24_.a_543_47#)=0 v(xdut.xseq.x_24_.a_761_289#)={vddd}
.nodeset v(xdut.xseq.x_24_.a_1108_47#)={vddd} v(xdut.xseq.x_24_.a_1283_21#)=0
.nodeset v(xdut.xseq.x_25_.a_543_47#)=0 v(xdut.xseq.x_25_.a_761_289#)={vddd}
.nodeset v(xdut.xseq.x_25_.a_1108_47#)={vddd} v(xdut.xseq.x_25_.a_1283_21#)=0

* differential test current into the tank
ITANK xdut.tankn xdut.tankp dc 0 ac 1

* pair DC transfer: a copy of the pair on its own bias, tail and tail inductor,
* drains held by sources at VDDA plus and minus vid/2
VSUPG supg 0 {vdd}
VID vid 0 0
XPBIAS iref_g vg_g fc_g fc_g vdd_on supg 0 vco_bias
XPTAIL t_g vg_g vdd_on bandb_g 0 vco_tail
XPLT s_g t_g ind_tail
XPAIR dp_g dn_g s_g 0 vco_pair
EDP supg xp_g vid 0 -0.5
EDN supg xn_g vid 0 0.5
VMP xp_g dp_g 0
VMN xn_g dn_g 0
IREFG pref_g 0 100u
XPREFG pref_g pref_g vbench vbench sky130_fd_pr__pfet_01v8 W=80 L=1 nf=40 ad=11.6 as=11.6 pd=103 ps=103
XPOUTG iref_g pref_g vbench vbench sky130_fd_pr__pfet_01v8 W=80 L=1 nf=40 ad=11.6 as=11.6 pd=103 ps=103
XONA vbench 0 0 vbenchd vbenchd on_n sky130_fd_sc_hd__inv_2
XONB on_n 0 0 vbenchd vbenchd vdd_on sky130_fd_sc_hd__inv_2
XFCA vbench 0 0 vbenchd vbenchd fc_g sky130_fd_sc_hd__inv_2
XBGA band 0 0 vbenchd vbenchd bandb_g sky130_fd_sc_hd__inv_2

.control
set kmin = 1e9
set gm_ms = 0
set rtk_min = 1e9
foreach c 0 1 2 3
  foreach e 0 1
    alterparam code=$c
    alterparam vtune_end=$e
    reset
    dc vid -0.02 0.02 0.005
    let idiff = i(vmn) - i(vmp)
    let gm_dc = (idiff[6] - idiff[2])/0.02
    set gm_value = "$&gm_dc"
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
