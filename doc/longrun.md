# Long run

The varactor gates (GP and GN) are coupled to the tank through 8.1 pF of MIM and biased from VB through 0.5 Mohm each. With about 10 pF on each gate that gives the gate network a time constant of about 5 us in the drawn core (4.6 us at tt). Any error left on the gates at READY, and any offset that the swing puts on them as it builds up, decays only with that time constant, so the top bench's 150 ns run 1 cannot show where the frequency ends. The long run runs run 1 itself, from EN, to 2.5 us.

## How it is run

```
make longrun
```

This lets signoff write the top decks at tt and ss_cold, then runs run 1 of three of them again with ngspice, with `startup_ns = 2500` and `.options reltol=1e-6` appended: tt in the low band, tt in the high band and ss_cold in the high band. ngspice runs the decks directly because signoff stops a run after 30 minutes (doc/notes/longrun-timeout.md). Then `python3 -m cuyra.top_post --long build/signoff/longrun/top` prints, for each run, the frequency in 250 ns windows from READY on with the gates' and VB's means over the same whole cycles, and these figures:

| Figure | What it is | Limit |
|---|---|---|
| final_mhz | frequency with the gates' mean at its DC level, from a straight line through the 250 ns windows after the first against the gates' mean | the line misses no window by more than 0.02% |
| wake_err_pct | the window from READY on that is furthest from final_mhz | 0.2% |
| settled_err_pct | the top bench's settled run (35 to 70 ns of its own run) against final_mhz | 0.05% |

It exits with 1 when a figure is beyond its limit or a run has no final frequency.

The tighter reltol is there because at the default reltol of 1e-3 the varactors' charge error puts tens of nA of DC on the gates, which over microseconds moves them by tens of mV through 0.5 Mohm. At reltol = 1e-6 less than 2 nA is left (doc/notes/longrun-gates-above-vb.md). The gates have no DC path but their resistors, so they end on VB's DC level, which the top bench's settled run reads as the gates' mean (gp_final, gn_final, within 1 mV of VB at the DC operating point). VB itself is not there at 2.5 us. It was tied to the boosted reference during HOLD and sags a few mV while it charges the gates, so a reading taken when the gates meet VB would not be final either. Over a few mV the frequency moves in proportion to the gates' mean, so the windows give the frequency at the DC level by a straight line. A run whose gates move less than 0.5 mV, or end more than four times their movement away from the DC level, gives none.

## Results

The target has not been run on the present circuit. At reltol = 1e-6 each run takes about 2.8 hours on one core (measured as 61 minutes for 800 ns at tt in the low band, doc/notes/longrun-gates-above-vb.md), which did not fit in the session that built it. The open item longrun in signoff/pending stays until it has run.

The runs before it read the settled run's gates at the default reltol. On the extracted core before the wake-up repair (tt, code 1, VTUNE = 0.9 V, 2.5 us settled run) the short readings sat 0.06 to 0.08% (low band) and 0.23 to 0.28% (high band) above the frequency at 2.5 us, while the gates climbed 3 to 11 mV above VB. That climb was the charge error above, and those figures are not the circuit's.
