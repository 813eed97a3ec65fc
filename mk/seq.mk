# Wake-up sequencer: RTL to a SPICE netlist of kit cells

SEQ_BUILD := build/seq

.PHONY: seq
seq: $(SEQ_BUILD)/vco_seq.spice

$(SEQ_BUILD)/vco_seq.v: rtl/vco_seq.sv scripts/seq_synth.tcl
	@test -n "$$PDK_ROOT" || { echo "seq: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(SEQ_BUILD)
	yosys -q -l $(SEQ_BUILD)/synth.log -c scripts/seq_synth.tcl

$(SEQ_BUILD)/vco_seq.spice: $(SEQ_BUILD)/vco_seq.v scripts/seq_spice.py
	python3 scripts/seq_spice.py $< $@

# Sign-off benches, run outside signoff
# Outside signoff, SIGNOFF_DIR points each run at its own folder under build/

.PHONY: seq-tb seq-reset seq-flow
seq-tb:
	SIGNOFF_DIR=build/seq_tb scripts/seq_sim.sh tb/vco_seq_tb.sv failures

seq-reset:
	SIGNOFF_DIR=build/seq_reset scripts/seq_sim.sh tb/vco_seq_reset_tb.sv unknown

seq-flow:
	SIGNOFF_DIR=build/seq_flow scripts/seq_flow.sh
