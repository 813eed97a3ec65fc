# HOLD switch on the IREF pin leaked 13 uA in power-down

The first layout of the HOLD path tied VG to the diode's drain (the IREF pin) through an NMOS and a pfet_01v8_lvt of W = 48 um. The power-down current at ff_hot then read 13.32 uA, of which 13.26 uA flowed into the IREF pin (`signoff sim -j 1 --out build/signoff/bias/a4_pd signoff/vco.toml pd --corner ff_hot --samples 0`, schematic).

Cause: in power-down the bench's source pulls the open IREF pin up to the supply while VG is held at VSS, so the off switch had the full 1.98 V across it. A low-threshold PMOS with its gate at VDDA and its source near VDDA has no negative gate drive left and leaks about 0.27 uA per um at 85 C.

Fix: the switch now ties VG to D, the diode's gate, which sits at VSS with VG in power-down, so the off switch has no voltage across it. The power-down current went back to 1.41 uA with the same command, whose folder now holds that later run. The charging current now also passes XMIN, but that only raises the IREF pin by a few mV during HOLD, because the settling time is set by C_F with the diode's 1/gm plus the HOLD switch, not by the resistance in the gate path.
