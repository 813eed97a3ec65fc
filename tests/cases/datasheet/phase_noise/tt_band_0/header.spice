* tt band=0
.temp 27
.param vdd=1.8
.param band=0
