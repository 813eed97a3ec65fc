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

`make longrun` at commit c949da3 (the present circuit; later commits change only comments, documents and the readers), on 3 cores beside other runs, about 3.5 hours of CPU time per run. Its readings are those of cuyra/top_post.py at commit 4683d51 (`python3 -m cuyra.top_post --en-ns 0.15 --long build/signoff/longrun/top --runs ...`), extracted core, other blocks schematic, code 1, VTUNE = VDDA/2.

| Run | READY | From READY on | Gates' mean, at READY and at 2.5 us | VB, at READY and at 2.5 us | Settled run's gates | Settled run |
|---|---|---|---|---|---|---|
| tt, low band | 75.7 ns | 2561.30 falling to 2560.65 MHz | 1227.05, 1229.67 mV | 1240.29, 1233.67 mV | 1236.14 mV | 2558.97 MHz |
| ss_cold, high band | 76.0 ns | 3043.19 falling to 3038.91 MHz | 1320.19, 1324.80 mV | 1344.86, 1336.05 mV | 1323.60 mV | 3043.81 MHz |
| tt, high band | 75.7 ns | 3166.56 falling to 3165.76 MHz | 1228.82, 1231.08 mV | 1240.63, 1234.44 mV | 1236.24 mV | 3163.42 MHz |

The frequency follows the gates' mean along a straight line to within 0.003 MHz over every window after the first (-0.246 MHz/mV at tt in the low band, -0.35 MHz/mV in the high band, -0.93 MHz/mV at ss_cold in the high band), so it is the gates that set it. Neither run has settled at 2.5 us. VB, tied to the boosted reference during HOLD, sags as it charges the gates, and the gap between them falls from 13.2 to 4.0 mV at tt and from 24.7 to 11.2 mV at ss_cold over the run, more slowly towards the end.

At tt the reading works as intended. With the gates taken to the settled run's level the final frequency is 2559.05 MHz in the low band and 3163.57 MHz in the high band, the frequency from READY on stays within +0.088% and +0.095% of it (wake_err_pct), and the settled run reads -0.003% and -0.005% from it (settled_err_pct). In the low band a single exponential through the gates' windows ends them at 1231.0 mV instead (2560.30 MHz), but it puts VB's end at 1232.9 mV, so it does not describe the network. The two readings are 0.05% apart, and both keep the wake-up within 0.2%.

At ss_cold in the high band the reading does not hold. During HOLD VB is tied to the boosted reference, which sits about 21 mV above the reference's own DC level there (VB 1344.9 mV at READY, against the 1323.6 mV at which the settled run's gates end, within 0.5 mV of VB's DC level; at tt it is 1240.3 against 1236.1 mV). After READY VB falls and the gates rise, and at 2.5 us the gates are already 1.2 mV past the DC level and still rising while VB is 12 mV above it, so the network is far from settled. At the DC gate level the long run's line gives 3040.08 MHz, against the settled run's 3043.81 MHz (+0.123%, which is why `top_post` fails the run), so at ss_cold the frequency does not follow the gates alone over this run, and no final frequency can be read. A single exponential through the gates' windows ends them at 1330.0 mV (3033.96 MHz), which would put the frequency after READY +0.30% above its end. So the top bench's wake_frequency at ss_cold (+0.13%) is not confirmed, and the open item longrun stays with these figures (doc/notes/longrun-ss-cold-settled.md).

The runs before this one read the settled run's gates at the default reltol. On the extracted core before the wake-up repair (tt, code 1, VTUNE = 0.9 V, 2.5 us settled run) the short readings sat 0.06 to 0.08% (low band) and 0.23 to 0.28% (high band) above the frequency at 2.5 us, while the gates climbed 3 to 11 mV above VB. That climb was the charge error above, and those figures are not the circuit's.
