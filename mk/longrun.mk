# Run 1 of the top bench (wake-up from EN) to 2.5 us at tt in both bands and at ss_cold in the
# high band; results go in doc/longrun.md

LONGRUN := build/signoff/longrun
LONGRUN_NS := 2500
LONGRUN_RUNS := tt_band_0 tt_band_1 ss_cold_band_1

# signoff stops a run after 30 minutes and each long run takes hours, so signoff only writes
# the top decks (a normal run) and ngspice runs them again here with startup_ns moved and
# reltol tightened: at the default reltol the varactors' charge error puts tens of nA of DC on
# the gates over microseconds (doc/notes/longrun-gates-above-vb.md). The signoff run fails on
# its open rows, so only the decks it leaves are used.
.PHONY: longrun
longrun: venv seq layout
	-signoff sim -j 3 --out $(LONGRUN)/top signoff/vco.toml top --corner tt,ss_cold --samples 0
	for name in $(LONGRUN_RUNS); do \
	  run=$$(ls -d $(LONGRUN)/top/spec/top/$$name* | head -n 1); \
	  sed '$$s/^\.end$$/.param startup_ns=$(LONGRUN_NS)\n.options reltol=1e-6\n.end/' $$run/run.sp > $$run/long.sp; \
	  (cd $$run && SPICE_USERINIT_DIR=$(CURDIR)/$(LONGRUN)/top/spice ngspice -b long.sp > long.log 2>&1; \
	   echo "$$run: ngspice exit $$?") & \
	done; wait
	$(VENV_PYTHON) -m cuyra.top_post --en-ns 0.15 --long $(LONGRUN)/top --runs $$(echo $(LONGRUN_RUNS) | tr ' ' ',')
