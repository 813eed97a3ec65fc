# Settled gates started 3 mV low

The first version of the offset pass took the gates' target from VB's mean over the same cycles as the gates' means. The gates run about 13 mV below VB once oscillating, and their resistors then draw current from VB, so VB's mean was pulled 2.7 mV down (1.4899 V against 1.4926 V at the operating point, tt, band 1). The settled gates started about 3 mV below their bias and drifted up through the whole run, which read 2533.9 MHz at 10 to 30 ns and 2532.2 MHz at 170 to 190 ns (tt, band 0, schematic).

The target is now VB at t = 0 of the offset pass, when no gate current flows. In the top run at tt, band 0 (schematic), the gates' mean over the frequency reading of the settled run then sits 0.74 mV below VB.

An `.if` block around the gates' `.ic` was tried first, so that run 1 would have none. ngspice then lost the kit's parameters (Undefined parameter crdld and others) and stopped. Run 1 now takes the gates' `.ic` from a power-down operating point. Its figures at tt, band 0 (schematic) moved by numerical noise only: t90 23.356 ns against 23.364 ns before, READY at 75.718 ns in both.
