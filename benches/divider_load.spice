* Clock input of a CML divide-by-2 latch, as a bench load
.subckt divider_load CLKP CLKN VDDF VSSF

* tail bias
xrb VDDF nb VSSF sky130_fd_pr__res_high_po w=0.69 l=16.7  $ about 8.4 kohm, 100 uA into the diode at 1.8 V
xmb nb nb VSSF VSSF sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmt tail nb VSSF VSSF sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22  $ 8x the diode, 0.8 mA

* clock pair
xmc1 sense CLKP tail VSSF sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 50 uA/um, switches fully at about 0.35 V differential
xmc2 hold CLKN tail VSSF sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* sense pair
xms1 qn VDDF sense VSSF sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xms2 q db sense VSSF sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* hold pair
xmh1 qn q hold VSSF sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmh2 q qn hold VSSF sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* latch loads
xrq1 VDDF q VSSF sky130_fd_pr__res_high_po w=1.41 l=1.2  $ about 560 ohm, 0.45 V swing at 0.8 mA
xrq2 VDDF qn VSSF sky130_fd_pr__res_high_po w=1.41 l=1.2

* static data input
* With d at VDDF and db a quarter of VDDF lower, the latch always resolves the same
* way, and the clock pair's drains swing as in the divider without a second latch.
xrd1 VDDF db VSSF sky130_fd_pr__res_high_po w=0.69 l=5
xrd2 db VSSF VSSF sky130_fd_pr__res_high_po w=0.69 l=16
.ends divider_load
