* Lumped tank inductor, 2 nH differential, Q = 10
.subckt ind_diff A B CT

* coupled halves
LA A XA 0.6667n
LB XB B 0.6667n
KAB LA LB 0.5

* losses, balanced at 2.79 GHz
* Balancing series and parallel loss at the geometric mean of 2.4 and 3.25 GHz
* keeps Q within 2% of 10 over both bands.
RSA XA CT 0.877
RSB XB CT 0.877
RP A B 702

* winding capacitance
CWA A 0 40f
CWB B 0 40f
.ends ind_diff
