# Each block's shortest benches at the crossings (outside CI, record in doc/crossings.md)

CROSSING_CONFIG := crossings/vco_crossings.toml
CROSSING_CORNERS := ff_lowv_hot,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot
CROSSING_BENCHES := kgain tailfilter cover buf pd seq_cells top
CROSSING_JOBS ?= 8

.PHONY: crossings
crossings: venv seq
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim -j $(CROSSING_JOBS) --out build/crossings/$$bench $(CROSSING_CONFIG) $$bench \
	    --corner $(CROSSING_CORNERS) --samples 0 2>&1 | tee build/crossings/$$bench.log; \
	done
