# IREF cut-off switch starved the reference diode

With an NMOS switch in series between the IREF pin and the diode, the pin sat at 1.55 V at tt and only 83 uA flowed (the bench's PMOS source ran out of headroom). At ss_hot the tail carried 2.4 mA instead of 5 mA.

Cause: the diode sits near 0.95 V, so the switch's source was there too. With body effect its threshold was about 0.75 V, which left almost no overdrive from a 1.62 to 1.8 V gate.

Fix: the diode's drain goes straight to the pin, and the switch now closes the gate-to-drain connection, where it carries no DC current. In power-down the switch opens, the gate is pulled low, the diode is off and the pin is open.
