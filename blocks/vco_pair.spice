* Cross-coupled NMOS pair
.subckt vco_pair TANKP TANKN S VSS
* 8.3 uA/um gives gm/ID of 12.5 at ss_hot (nfet_01v8, L = 0.15 table), so
* 2.5 mA per side makes 31 mS, 10% over the 28 mS that k = 2.5 needs
XM1 TANKP TANKN S VSS sky130_fd_pr__nfet_01v8 W=300 L=0.15 nf=150 ad=43.5 as=43.5 pd=340 ps=340  $ 31 mS at 2.5 mA, ss_hot
XM2 TANKN TANKP S VSS sky130_fd_pr__nfet_01v8 W=300 L=0.15 nf=150 ad=43.5 as=43.5 pd=340 ps=340  $ matched to XM1
.ends vco_pair
