# 2.5 us settled run and one cover point at tt, both bands; results go in doc/longrun.md

LONGRUN := build/signoff/longrun
LONGRUN_NS := 2500

# signoff stops a run after 30 minutes and the long run takes about 35, so signoff only
# writes the top decks (a normal run) and ngspice runs them again here with settled_ns moved.
# Both signoff runs fail on their rows (wake_frequency, and band_cover unmeasured in the point
# mode), so only the files they leave are used.
.PHONY: longrun
longrun: venv seq
	-signoff sim -j 2 --out $(LONGRUN)/top signoff/vco.toml top --corner tt --samples 0
	for run in $(LONGRUN)/top/spec/top/tt_band_*; do \
	  sed '$$s/^\.end$$/.param settled_ns=$(LONGRUN_NS)\n.end/' $$run/run.sp > $$run/long.sp; \
	  (cd $$run && SPICE_USERINIT_DIR=$(CURDIR)/$(LONGRUN)/top/spice ngspice -b long.sp > long.log 2>&1; \
	   echo "$$run: ngspice exit $$?") & \
	done; wait
	-signoff sim -j 2 --out $(LONGRUN)/cover signoff/vco.toml cover --corner tt --samples 0 --at cover_point=1
	$(VENV_PYTHON) -m cuyra.top_post --long $(LONGRUN)/top --cover-point $(LONGRUN)/cover
