* tt band=1
.temp 27
.param vdd=1.8
.param band=1
