* Lumped tail inductor, 0.5 nH, Q = 8 balanced at 5.59 GHz (4.8 to 6.5 GHz)
.subckt ind_tail A B
L1 A X 0.5n
RS X B 1.097
RP A B 280.8
.ends ind_tail
