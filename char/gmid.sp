* gm/ID sweep of nfet_01v8 and pfet_01v8, one 2 um finger at three lengths
.lib @LIBRARY@ @CORNER@
.temp @TEMP@

* Drain at 0.6 V and bulk on source. The pfet sources sit at ground too, so
* their gate and drain sources are written reversed to go negative.
vgsn gn 0 dc 0
vdsn dn 0 dc @VDS@
vgsp 0 gp dc 0
vdsp 0 dp dc @VDS@

xn1 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=2 l=1.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set noaskquit
* One AC point per bias, because a DC sweep leaves the BSIM4 charges (cgg)
* at their previous value.
foreach vgs @VGS_LIST@
  alter vgsn dc = $vgs
  alter vgsp dc = $vgs
  ac lin 1 1e3 1e3
  let gm_n1 = @m.xn1.msky130_fd_pr__nfet_01v8[gm]
  let gds_n1 = @m.xn1.msky130_fd_pr__nfet_01v8[gds]
  let id_n1 = @m.xn1.msky130_fd_pr__nfet_01v8[id]
  let cgg_n1 = @m.xn1.msky130_fd_pr__nfet_01v8[cgg]
  echo gmid_row n1 $vgs $&gm_n1 $&gds_n1 $&id_n1 $&cgg_n1
  let gm_n2 = @m.xn2.msky130_fd_pr__nfet_01v8[gm]
  let gds_n2 = @m.xn2.msky130_fd_pr__nfet_01v8[gds]
  let id_n2 = @m.xn2.msky130_fd_pr__nfet_01v8[id]
  let cgg_n2 = @m.xn2.msky130_fd_pr__nfet_01v8[cgg]
  echo gmid_row n2 $vgs $&gm_n2 $&gds_n2 $&id_n2 $&cgg_n2
  let gm_n3 = @m.xn3.msky130_fd_pr__nfet_01v8[gm]
  let gds_n3 = @m.xn3.msky130_fd_pr__nfet_01v8[gds]
  let id_n3 = @m.xn3.msky130_fd_pr__nfet_01v8[id]
  let cgg_n3 = @m.xn3.msky130_fd_pr__nfet_01v8[cgg]
  echo gmid_row n3 $vgs $&gm_n3 $&gds_n3 $&id_n3 $&cgg_n3
  let gm_p1 = @m.xp1.msky130_fd_pr__pfet_01v8[gm]
  let gds_p1 = @m.xp1.msky130_fd_pr__pfet_01v8[gds]
  let id_p1 = @m.xp1.msky130_fd_pr__pfet_01v8[id]
  let cgg_p1 = @m.xp1.msky130_fd_pr__pfet_01v8[cgg]
  echo gmid_row p1 $vgs $&gm_p1 $&gds_p1 $&id_p1 $&cgg_p1
  let gm_p2 = @m.xp2.msky130_fd_pr__pfet_01v8[gm]
  let gds_p2 = @m.xp2.msky130_fd_pr__pfet_01v8[gds]
  let id_p2 = @m.xp2.msky130_fd_pr__pfet_01v8[id]
  let cgg_p2 = @m.xp2.msky130_fd_pr__pfet_01v8[cgg]
  echo gmid_row p2 $vgs $&gm_p2 $&gds_p2 $&id_p2 $&cgg_p2
  let gm_p3 = @m.xp3.msky130_fd_pr__pfet_01v8[gm]
  let gds_p3 = @m.xp3.msky130_fd_pr__pfet_01v8[gds]
  let id_p3 = @m.xp3.msky130_fd_pr__pfet_01v8[id]
  let cgg_p3 = @m.xp3.msky130_fd_pr__pfet_01v8[cgg]
  echo gmid_row p3 $vgs $&gm_p3 $&gds_p3 $&id_p3 $&cgg_p3
  destroy all
end
echo gmid_done
.endc
.end
