# Loop gain of 1.0 with a 40 um pair

The first pair (W = 40 um, L = 0.15 um per device) gave gm of 9 to 12 mS at ss_hot in the kgain bench, so k was about 1.0 to 1.3 against the 2.5 that the specification asks.

Cause: at 2.5 mA the devices ran at 62 uA/um, deep in strong inversion, where the nfet_01v8 table gives gm/ID near 4.5 at ss_hot.

Fix: from the table, 8.3 uA/um gives gm/ID of 12.5 at ss_hot, so the pair went to W = 300 um per device. kgain then read k = 2.65 at ss_hot in both bands. The extra gate capacitance was taken out of the fixed tank MIM.
