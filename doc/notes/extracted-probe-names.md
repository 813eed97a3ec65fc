# Inner probes on the extracted core

With vco_core extracted, the top, pushing, gatenoise and wakebuf benches stopped at `.ic syntax error` on `v(xdut.xcore.xbank.gp)`.

Cause: the extracted core is one flat subcircuit, whose inner nets carry the schematic's path with underscores (xbank/gp becomes xbank_gp). signoff does not rewrite probes in the decks.

Fix: the benches and the cover script probe `xdut.xcore.xbank_gp`, `xbank_gn`, `xbank_vb`, `xbank_xvb_ref` and `xbank_xvb_drive`. These names exist only in the extracted core, so these benches no longer run with `--schematic`.

The kgain bench stopped the same way, at `unknown subckt ... vco_tail`. It measures the pair's DC transfer on its own copy of the pair and tail, which it took from the schematic of vco_core. The extracted core defines no such subcircuits, so the bench now includes blocks/vco_pair.spice and blocks/vco_tail.spice itself. That copy only gives gm at DC, where the wiring capacitance plays no part. The tank's loss R_TK is still read from the extracted core.
