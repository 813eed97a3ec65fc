# Long run at ss_cold: no final frequency at 2.5 us

`make longrun` at commit c949da3 ran run 1 of the top bench to 2.5 us with reltol = 1e-6. At ss_cold in the high band VB leaves HOLD at 1344.9 mV, the level of the boosted reference it is tied to, while the reference's own DC level is about 1323.6 mV (the settled run's gates end there, within 0.5 mV of VB's DC level). After READY VB falls and the gates rise from 1320.2 mV. At 2.5 us the gates are at 1324.8 mV, past the DC level and still rising by about 0.45 mV in each 250 ns, and VB is still 12 mV above it. At the DC gate level the long run's straight line gives 3040.08 MHz, but the settled run reads 3043.81 MHz there (+0.12%), so the frequency does not follow the gates alone over this run and no final frequency can be read. A single exponential through the gates ends them at 1330.0 mV (3033.96 MHz), which would put the frequency after READY +0.30% above its end, against 0.2%. At tt both readings hold (doc/longrun.md).

Likely cause (read from VB at READY, REF itself was not probed): VB is tied to the boosted reference during HOLD, so the boosted REF sits about 21 mV above the normal one at ss_cold (4 mV at tt). The booster runs four more units of current into four more units of the reference's diodes, which keeps REF's level only while the added units match. VB is therefore set about 21 mV high at READY and the gate network then needs several microseconds to come back. The 70 ns settled run cannot show this.

Fix: none yet. The item stays open as longrun in signoff/pending. A first step would be to match the booster's level at ss_cold (the same current density in the added diodes, or VB tied to the unboosted reference for the last part of HOLD), and then to run the long run again.
