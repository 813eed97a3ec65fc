# Slow FC rise

With FC driven by the nor3b_1 that synthesis chose for EN and not fc_done and not READY, FC had reached only 0.35 V of 1.62 V 4 ns after EN rose at ss_cold with 0.2 pF on FC. The fast-charge path would start late by several ns, which comes straight off the start-up budget.

The cause is the three stacked PMOS of the nor3 output stage.

The gate now drives only a sky130_fd_sc_hd__buf_4 (fc_driver), which drives FC. FC rises 0.5 ns (ff_hot) to 1.05 ns (ss_cold) after EN in benches/seq_cells.sp.
