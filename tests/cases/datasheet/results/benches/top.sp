top bench for the results tables' tests
.include blocks/top.spice
.include build/seq/vco_seq.spice
XDUT vdd 0 en out vco_top ps=1
.end
