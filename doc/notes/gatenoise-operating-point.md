# Gate noise bench settles with HOLD high at ss_cold

At ss_cold the gate noise bench's operating point has HOLD at 1.62 V in both bands, although FC is low and the deck sets nodes for the sequencer's done flags, HOLD and READY. With the hold paths closed the gates sit on about 1.6 kohm, and the bench reads 24.7 nV/rtHz at each gate. The row gatenoise_valid_hold reports it as missed, so the figure is not taken as a noise result. At tt, ss_hot and ff_hot HOLD is low and the gates read 3.07, 2.81 and 3.92 nV/rtHz.

Cause: the sequencer's flops have no defined state at a DC operating point with REFCLK held, and node sets on their outputs alone do not reach the latches behind them.

Fix: the gatenoise, kgain and tailfilter decks now set both latches of the fc_done and ready_q flops with `.nodeset`, as the top deck does with `.ic`, and tests/test_top_deck.py checks those node names against the sequencer netlist. The same command then read HOLD at 3.3 nV (low) at ss_cold and 2.49 nV/rtHz on each gate. The wakebuf bench, which needs FC high at its operating point, still loses that state in some runs (doc/notes/wakebuf-operating-point.md).

Command: `signoff sim -j 2 --out build/signoff/varbias/gatenoise_ss_cold signoff/vco.toml gatenoise --corner ss_cold --samples 0`, schematic.
