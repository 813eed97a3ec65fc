core bench for the results tables' tests
XCORE tankp tankn s t vg vdda 0 vco_core
.end
