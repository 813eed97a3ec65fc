# Inner probes on the extracted core

With vco_core extracted, the top, pushing, gatenoise and wakebuf benches stopped at `.ic syntax error` on `v(xdut.xcore.xbank.gp)`.

Cause: the extracted core is one flat subcircuit, whose inner nets carry the schematic's path with underscores (xbank/gp becomes xbank_gp). signoff does not rewrite probes in the decks.

Fix: the benches and the cover script probe `xdut.xcore.xbank_gp`, `xbank_gn`, `xbank_vb`, `xbank_xvb_ref` and `xbank_xvb_drive`. These names exist only in the extracted core, so these benches no longer run with `--schematic`.
