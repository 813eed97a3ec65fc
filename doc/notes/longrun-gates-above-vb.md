# Gates settle above VB, and the high band locks to REFCLK

The long run (doc/longrun.md, tt, code 1, mid tuning, schematic) read the settled run 0.278% (band 0) and 0.160% (band 1) above the final frequency, and the cover point 0.344% and 0.278% above it, where 0.05% was wanted.

The offset pass assumes that the gates' mean settles on VB, because their only DC path is the 53 kohm resistor. In the run it does not. In band 0 the gates reach 1506.2 mV after 2 us while VB reaches 1497.5 mV (1492.6 mV at the operating point), so each gate sources about 160 nA into VB. The frequency moves by about -0.43 MHz for each mV on the gates, which is the whole error. The nfet_01v8 model has igcmod = igbmod = 0 and the MIM and res_high_po models are linear, so the source of that current is not known yet. A small deck with one varactor (W = 540 um, L = 0.5 um), its four MIM plates and its 53 kohm resistor, driven by an ideal 3.125 GHz sine of 0.55 V peak on the tank side, VB held at 1.4926 V and VTUNE at 0.9 V through 1 kohm, shows the same current with nothing else around it. After 1 us the gate's mean sat at 1.570 V with a 5 ps step and 1.636 V with a 1 ps step, and about 1.3 uA (5 ps) and 2.4 uA (1 ps) flowed from VTUNE through the varactor into the gate and out to VB. The current grows with a finer step, so it is not plain integration error that vanishes as the step shrinks. It comes from the varactor's model as ngspice evaluates it under a large swing, and its cause is still open.

In band 1 the frequency stops at exactly 3125.000 MHz from about 250 ns, the 20th harmonic of REFCLK. The oscillator injection-locks to the sequencer's clock. The earlier 400 ns diagnostic run showed the same jump at about 240 ns, together with a step in VTUNE's mean. The high band's long-run figure is therefore not its free-running frequency.

A second single-device deck (the same varactor and MIM, the gate tied to a 1.49 V source through 5 kohm, so that it settles within 400 ns) gave the steady current directly. Averaged from 300 to 400 ns, 0.11 uA flowed out of the gate into the source with a 5 ps step and 0.68 uA with a 1 ps step, all of it supplied from VTUNE. A real gate passes no such current.

Nothing is fixed yet. The wake_frequency row reads against the settled run, so it carries the same error of about +0.2% on the first circuit. The gate resistors are now 0.5 Mohm, so the same current would take the gates much further from VB, but with a 5 us time constant. The long run has not been repeated on the new gate bias.
