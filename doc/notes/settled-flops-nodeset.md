# FC high in some settled runs

The last CI run showed fc_settled_v up to 1.8 V in some mismatch samples of the top bench. The settled run starts with EN high and relied on `.nodeset` hints of 1.62 V on the outputs of the sequencer's READY and FC-done flops.

A hint on the flop's Q pin does not reach its state. The kit's dfrtp has a master and a slave latch behind an output inverter, and with REFCLK low at t = 0 the master holds its own value. The operating point can leave either latch in either state, and a mismatch draw decides which. When ready_q came out low, the counter ran again, FC went high and the fast-charge path sat on VG during the run.

The top deck and the cover decks now set `.ic` on both latches of both flops (nodes a_543_47#, a_761_289#, a_1108_47# and a_1283_21# of the ready_q and fc_done flops), which holds them during the operating point and leaves READY high with FC and HOLD low. The instance names come from synthesis. The cover bench finds them in `build/seq/vco_seq.spice` at run time, and `tests/test_top_deck.py` fails when the top deck names other flops than the netlist. The settled run prints the largest FC and HOLD and the lowest READY over its whole length, and each has a row.
