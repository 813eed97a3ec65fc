* Lumped differential tank inductor, 2 nH between A and B, Q = 10
* Series and parallel loss are balanced at 2.79 GHz (the geometric mean of
* 2.4 and 3.25 GHz), so Q stays within 2% of 10 over both bands.
.subckt ind_diff A B CT
* halves, wound so that differential current adds their flux
LA A XA 0.6667n
LB XB B 0.6667n
KAB LA LB 0.5
* series loss, 0.88 ohm per half
RSA XA CT 0.877
RSB XB CT 0.877
* parallel loss
RP A B 702
* winding capacitance
CWA A 0 40f
CWB B 0 40f
.ends ind_diff
