# IREF drew 1.35 uA in power-down

The pd bench at ff_hot read 1.602 uA in all, 1.350 uA of it into the IREF pin, where the pin should look open. In power-down the bench's PMOS source pulls the open pin to its supply (1.98 V) and the diode's gate (VGD) is held at VSS, so the gate-to-drain switch of the IREF diode has the whole supply across it. Its PMOS half was a low-threshold device. A DC deck of the candidate devices at ff and 85 C (1.98 V across, gate off) read 1.8 uA for pfet_01v8_lvt W = 4 um L = 0.35 um, 0.26 pA for pfet_01v8 of the same size, 0.1 nA for the NMOS half and 17 pA for the diode itself.

The PMOS half is now a regular-threshold pfet_01v8 (W = 8 um, L = 0.35 um, to keep its conductance at ss_cold). `signoff sim -j 1 --schematic --out build/dev/pd1 signoff/vco.toml pd --corner ff_hot --samples 0` then read 0.23 nA into IREF and 0.261 uA in all (vco_bias is a schematic in every run). The project row iref_powerdown holds the pin at 0.1 uA or less at ff_hot.
