* Ideal stand-in for the whole VCO at its operating point (model bench known answers)

* tuning curves
.func steep_slope(c) {c == 0 ? 300e6 : c == 1 ? 400e6 : c == 2 ? 350e6 : 250e6}
.func steep_from(c) {c == 0 ? 0.55 : c == 1 ? 1.075 : c == 2 ? 0.2 : 1.425}
.func f_tune(c, v) {2.6e9 - 40e6*c - 100e6*(v - 0.2) - (steep_slope(c) - 100e6)*min(max(v - steep_from(c), 0), 0.175)}

.subckt case_vco vtune
* tank
LP tankp supply {0.5/(pow(6.283185307179586*f_tune(code, vtune_v), 2)*2e-12)}  $ half of the tank L, which tracks the tuning curve so C_TOT stays 2 pF
LN tankn supply {0.5/(pow(6.283185307179586*f_tune(code, vtune_v), 2)*2e-12)}  $ other half, centre tap at the supply
VSUPPLY supply 0 1.8
CT tankp tankn 2p  $ C_TOT
RT tankp tankn 250  $ R_TK
GPAIR tankp tankn tankp tankn -20m  $ the pair's -gm/2 with gm 40 mS, noiseless

* tail current
XLT tail_t tail_s ind_tail
VTAIL tail_t 0 1
ITAIL tail_s 0 {4e-3 + 2e-3*vtune_v}  $ rises with VTUNE so that the AM-PM terms move along the curve

* varactor gates
XCORE bias case_core
VBIAS bias 0 0.9
.ends

.subckt case_core bias
RGP xbank_gp bias {1e3*(1 + vtune_v)}  $ unequal gates, and a mean that moves with VTUNE
RGN xbank_gn bias 4k  $ four times RGP at VTUNE 0, so neither gate alone equals the mean
RVB xbank_vb bias 500  $ reference, read on its own
.ends

.subckt ind_tail a b
L1 a b {100/(6.283185307179586*2*f_tune(code, vtune_v))}  $ 100 ohm of reactance at 2 f0
.ends

XDUT vtune_cmd case_vco
