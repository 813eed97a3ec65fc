* Cross-coupled NMOS pair
.subckt vco_pair TANKP TANKN S VSS
* pair, 10% over the 28 mS for k = 2.5
XM1 TANKP TANKN S VSS sky130_fd_pr__nfet_01v8 W=300 L=0.15 nf=150 ad=43.5 as=43.5 pd=340 ps=340  $ gm/ID 12.5 at 8.3 uA/um and ss_hot, so 31 mS at 2.5 mA
XM2 TANKN TANKP S VSS sky130_fd_pr__nfet_01v8 W=300 L=0.15 nf=150 ad=43.5 as=43.5 pd=340 ps=340
.ends vco_pair
