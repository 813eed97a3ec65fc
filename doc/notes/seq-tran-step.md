# Slow transient of the cell bench

The first run of benches/seq_cells.sp (`.tran 5p 120n`) took 57 s of analysis time for about 400 transistors. Without a maximum step, ngspice limits every time step to the print step, so it took at least 24000 steps.

The deck now gives a maximum step of 50 ps (`.tran 5p 120n 0 50p`). The analysis took 7.3 s and the three figures moved by less than 10 ps (pu_rise_ns 0.3364 against 0.3345, fc_fall_ns 28.216 against 28.224, ready_ns 73.842 against 73.849, at tt before the output buffers were added). The top-level deck will have the same behaviour.
