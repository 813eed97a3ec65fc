* model bench known-answer case: supplies, band and temperature
.param vdd=1.8 vddd=1.8 band=0
.temp 27
