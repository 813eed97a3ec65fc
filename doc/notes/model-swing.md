# Model swing below the transient swing

## What failed

The model bench's swing, (2/pi) I_TAIL R_TK, read 18.8 to 27.0% below the transient tank swing of the extracted core, against the 20% that the specification allows. At tt in the low band (code 0, VTUNE = 1.6 V) the model gave 0.774 V with R_TK = 251 ohm and I_TAIL = 4.84 mA, and the transient gave 1.008 V peak differential. These figures come from `signoff sim signoff/vco.toml model kgain --corner tt,ss_hot,ss_cold,ff_hot --samples 0` on 2026-12-24 (extracted core, other blocks schematic).

## Cause

The pair's summed current was far from constant. The filter at S resonated below 2 f0 while the VCO oscillated, so the pair's sources saw a low, capacitive impedance there, and the 2 f0 current that flowed through it raised the fundamental of the pair's differential current above (2/pi) I_TAIL.

We found it in three steps, all in scratch decks under build/dev/swing made from the model bench's own decks at tt, low band, code 0, VTUNE = 1.6 V.

1. The pair correction. A DC drive of the tank nodes through sources in series with the inductor gives -16.770 mS for everything on the tank of the extracted VCO, against -16.772 mS for the pair copy that the model uses, so R_TK = 1/(gnet + gm/2) removes exactly the pair.
2. A power balance. With 0 V sources in series with the inductor, the buffer, the pair and each part of the bank (schematic core), the mean power over 20 whole cycles gives the tank's large-signal conductance. The inductor, band bank, trim bank, varactors and buffer take 2.69, 0.62, 0.05, 0.53 and 0.00 mS in oscillation, against 2.71, 0.57, 0.04, 0.47 and 0.01 mS from the AC run at the operating point. So the tank loses as much as R_TK says, and the pair must be delivering more current than the formula allows.
3. Fourier components over whole cycles (extracted core, sources in series with the pair's drains and sources). The current leaving the pair's sources was 4.88 mA DC with 3.55 mA at 2 f0, S swung 77 mV at 2 f0, and the rest of S (C_S, the tail inductor with C_big, wiring) presented 11.6 - j18.3 ohm at 2 f0. The in-phase fundamental of the pair's differential drain current was 3.97 mA, 1.28 times (2/pi) I_TAIL.

Attempt 1 had assumed that about 130 ohm at S kept the 2 f0 current near 0.6 mA. It did not check that figure, and it was wrong by a factor of six.

The tailfilter bench had hidden this. It read the S node with the pair biased at its balanced operating point, where the pair adds about 35 mS and an inductive path through the tank's common mode to S, and it found the resonance at 1.00 of 2 f0 at tt. With the pair off the same node resonates at 0.90 (low band) and 0.875 (high band). An earlier sizing from hand estimates without the pair had been closer, and was then enlarged to satisfy the biased measurement (doc/notes/tail-filter-measure.md).

## Fix

C_S was tuned for the filter as the switching pair sees it. XCSF went from 26 to 16.4 um square (0.54 pF) and XCSB from 29.4 to 24.6 um (1.2 pF), and the tailfilter and core_tail benches now read S with the core powered down, against the same 0.9 to 1.1 of 2 f0. Scaled copies of the extracted netlist at every corner, with the model's own swing decks, gave 10.6 to 16.2% (XCSF area 0.4 and XCSB area 0.7 of the old), against 11.2 to 22.3% with both at 0.6 and 10.4 to 15.9% in the high band with XCSF at 0.4.

After the layout change (DRC and LVS pass), `signoff sim signoff/vco.toml model --corner tt` gave swing_err_pct 13.9% (low band) and 12.4% (high band) with the transient swing at 0.900 and 0.785 V, and `signoff sim signoff/vco.toml tailfilter --corner tt` gave 1.044 and 1.046. R_TK, I_TAIL and the phase-noise terms did not move.

About 11% remains at every corner. With the filter at its peak, S still presents about 50 ohm at 2 f0, because the band switch and the tail inductor's loss load it, so some 2 f0 current still flows.

## Attempts

1. R_TK from the AC run of the whole VCO at its balanced operating point, pair removed through its DC transfer (the first model bench). Best figure 18.8% (ff_hot, low band), worst 27.0%.
2. C_S tuned with the core powered down (this note). 13.9% and 12.4% at tt. The other corners come from the scaled netlists above and from the sign-off run.
