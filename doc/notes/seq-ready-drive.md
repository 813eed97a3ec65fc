# READY edge from the flop

READY was first taken straight from the Q of its dfrtp_1. Into the 0.2 pF load of the cell bench it rose 1.8 ns after the clock edge at tt, so READY came 73.8 ns after EN in that run (benches/seq_cells.sp at tt, EN 1.8 ns before a falling REFCLK edge), close to the 80 ns target once the slow corners and the late phase of EN are added.

The cause is the small output stage of dfrtp_1, which is sized for a few gate loads.

A sky130_fd_sc_hd__buf_4 (ready_driver) now drives READY. The same run gives 72.8 ns, and the worst phase at ss_cold gives 78.2 ns.
