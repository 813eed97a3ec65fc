# Long run stopped after 30 minutes

The first `make longrun` ran the top bench through `signoff sim` with `--at settled_ns=2500`. Both bands were stopped by signoff after 30 minutes ("ngspice had not finished after 30 minutes"), and no settled file was written. At tt the top deck takes about 0.8 s of CPU for each ns, so run 1 and the 2.5 us settled run need about 35 minutes.

A bench's `minutes` key and the configuration's `patience` would allow it, but the bench entries of `signoff/vco.toml` are shared with CI, where a top run must stay near 3 minutes. The make target therefore lets signoff write the two top decks in a normal run, appends `.param settled_ns=2500` to a copy of each (ngspice takes the last definition) and runs that copy with ngspice directly, with signoff's start-up file.
