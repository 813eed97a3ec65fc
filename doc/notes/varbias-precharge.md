# Varactor gates far from VB at READY

In the first wake-up circuit the varactor gates reached READY about 0.35 V below VB (gate mean 0.88 V against VB 1.23 V, tt, both bands), and with a 0.5 Mohm gate resistor they stay there for microseconds. The frequency after READY was then set by the precharge and not by the reference.

Cause: everything waits for VG, which is only at 0.85 V 10 ns after EN. The reference node REF then charged through its 50 uA into the diodes and the buffer's input (REF reached 1.24 V only 25 ns after EN), the 2 mA buffer slewed about 25 pF of gates and filter, and the 500 ohm precharge paths added 5 ns. When FC fell 31 ns after EN the gates were at 0.55 V, and the hold paths, whose small switches made about 4 kohm with the poly, closed only part of the rest before READY.

Fix, in steps, each read from a start-up run with the reference nodes probed (run 1 of the top bench at tt, schematic):

| Change | Gate mean minus VB after READY |
|---|---|
| first circuit | -350 mV |
| diodes at L = 0.15 um, 4 mA buffer, 250 ohm precharge, stronger switch from the buffer to VB | -130 mV, then -30 mV |
| hold switches 500 ohm with 1 kohm of poly | -20 mV, held there by the switches themselves |

The last row showed a second effect. A hold switch that carries a third of the gate swing conducts more on one half of the cycle than on the other, so it rectifies the swing and holds the gates about 20 mV below VB. The hold switches are now a tenth of the poly's resistance, and while HOLD is low a small switch shorts the poly, so that the large switches do not load the tank through 1.5 kohm. Their channel charge at READY is taken up by the buffer, which stays on about 2 ns longer than HOLD.

The replica that the first plan suggested (a copy of the reference at a higher current) does not fit here. Two nfet_01v8 diodes reach 1.2 V only in weak inversion (0.13 uA/um at L = 0.5 um), so a 2 mA replica would need several millimetres of width. A unity-gain buffer from REF does the same job.

With the committed circuit the top bench at tt reads, in run 1 after READY against run 2 from 40 to 70 ns, 2592.6 against 2586.8 MHz (+0.23%, low band) and 3246.8 against 3235.1 MHz (+0.36%, high band). Run 2 is not settled either: a probed copy of it holds the gate mean 12 to 16 mV below VB right after the swing has built up, and that offset decays only through the 5 us gate time constant. The 0.2% goal is not met, and ss_hot is much worse (see varbias-ss-hot-wake.md).
