# Model swing below the transient swing

## What failed

The model bench's swing, (2/pi) I_TAIL R_TK, reads 18.8 to 27.0% below the transient tank swing of the extracted core, against the 20% that the specification allows. At tt in the low band (code 0, VTUNE = 1.6 V) the model gives 0.774 V with R_TK = 251 ohm and I_TAIL = 4.84 mA, and the transient gives 1.008 V peak differential. These figures come from `signoff sim signoff/vco.toml model kgain --corner tt,ss_hot,ss_cold,ff_hot --samples 0` on 2026-12-24 (extracted core, other blocks schematic).

## What was ruled out

- The tail current. Its mean through the tail inductor is 4.88 mA while oscillating against 4.84 mA at the operating point.
- The pair's correction. R_TK is 1/(gnet + gm/2), where gm is the pair copy's differential DC transfer (gm less gds). The copy's differential admittance has a real part of 33.54 mS at 2.7 GHz against 33.54 mS at DC, so the correction holds at the tank frequency.
- The tail resonance. The tail inductor carries 6 mA of 2 f0 current, but at the S node's parallel resonance most of it circulates through C_S. With 77 mV of 2 f0 swing at S and about 130 ohm at resonance, the pair draws only about 0.6 mA at 2 f0, which raises the fundamental by a few percent at most.

## Where the loss sits

With an ideal tank inductor the loaded tank's conductance beyond the pair is 1.0 mS, and 1.66 mS without the buffer (the buffer's input has a negative real part of about 0.65 mS). The inductor adds 2.95 mS at 2.68 GHz. The transient swing implies about 3.1 mS in all. So roughly 0.9 mS of the small-signal loss at the balanced operating point is not there in steady oscillation. The varactors and the band and trim switches are the likely places, and they are the next thing to separate.

## Attempts

1. R_TK from the AC run of the whole VCO at its balanced operating point, pair removed through its DC transfer (the first model bench). Best figure 18.8% (ff_hot, low band), worst 27.0%.
