* wiring for the results tables' tests
.subckt vco_top vdd vss en out
XCORE a b vdd vss vco_core
XBUF a b out vdd vss vco_buf
.ends
