Inductor models: Q over each band
.include blocks/ind_diff.spice
.include blocks/ind_tail.spice

* tank inductor, differential drive
Itank b a dc 0 ac 1
Xdiff a b 0 ind_diff

* tail inductor
Itail 0 s dc 0 ac 1
Xtail s 0 ind_tail

.control
* tank inductor over both bands
ac lin 86 2.4e9 3.25e9
let zdiff = v(a)-v(b)
let qtank = imag(zdiff)/real(zdiff)
let ltank = imag(zdiff)/(2*pi*frequency)
meas ac qtank_min min qtank
meas ac qtank_max max qtank
meas ac ltank_h find ltank at=2.5e9

* tail inductor over 2 f0
ac lin 171 4.8e9 6.5e9
let qtail = imag(v(s))/real(v(s))
meas ac qtail_min min qtail
meas ac qtail_max max qtail
.endc
.end
