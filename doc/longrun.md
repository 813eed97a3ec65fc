# Long run

The varactor gates (GP and GN) are coupled to the tank through 8.1 pF of MIM and biased from VB through large resistors (53 kohm in the first circuit, 0.5 Mohm now). When the swing builds up, the varactor's nonlinear charge moves the gates' mean by about 13 mV, and that offset then relaxes through the gate network's time constant of about 530 ns. A short run that starts with the gates on VB therefore reads a frequency that is still drifting.

The top bench's settled run and every cover run start with an offset pass. It measures the gates' mean over whole cycles once the swing is full and subtracts that offset from VB at t = 0. The following run starts its gates there, so that their mean sits on VB while oscillating. The long run checks that these short readings are the final frequency to within 0.05%.

## How it is run

```
make longrun
```

This runs the top bench at tt in both bands (code 1, VTUNE = VDDA/2) with the settled run stretched to 2.5 us (`settled_ns = 2500`), then the cover bench's point mode at code 1 and mid tuning (`--at cover_point=1`), then `python3 -m cuyra.top_post --long build/signoff/longrun/top --cover-point build/signoff/longrun/cover`, which prints the figures below and exits with 1 when a reading is more than 0.05% off. Each band's long transient takes about 35 minutes, which is longer than signoff allows a run, so ngspice runs the deck that signoff wrote (see doc/notes/longrun-timeout.md).

| Reading | Window | Step |
|---|---|---|
| final frequency | last 200 ns of the 2.5 us settled run | 5 ps |
| settled run (top bench) | 35 to 70 ns of the same run | 5 ps |
| cover point | 12 to 20 ns of its own 20 ns run | 4 ps |

## Results

Run on 2026-12-24 with `make longrun` at tt (1.8 V, 27 C), code 1, VTUNE = 0.9 V, with vco_core extracted from its layout (the present circuit: gates on 0.5 Mohm from the VSS-referred reference). The target took 59 minutes on two cores.

| Band | Final | Settled run | Error | Cover point | Error | Within 0.05% |
|---|---|---|---|---|---|---|
| 0 | 2585.499 MHz | 2587.010 MHz | +0.059% | 2587.602 MHz | +0.081% | no |
| 1 | 3209.173 MHz | 3216.688 MHz | +0.234% | 3218.057 MHz | +0.277% | no |

Both short readings fail in both bands, so the claim that they are final is still not shown. The gates' means over whole cycles, from the same run:

| Window start | Band 0 | GP, GN, VB | Band 1 | GP, GN, VB |
|---|---|---|---|---|
| 50 ns | 2586.916 MHz | 1236.6, 1236.7, 1238.8 mV | 3216.238 MHz | 1237.5, 1237.7, 1238.2 mV |
| 300 ns | 2586.723 MHz | 1237.4, 1237.6, 1238.5 mV | 3215.338 MHz | 1239.7, 1239.6, 1238.1 mV |
| 800 ns | 2586.368 MHz | 1238.7, 1239.1, 1238.2 mV | 3213.686 MHz | 1243.9, 1242.9, 1238.5 mV |
| 1300 ns | 2586.048 MHz | 1240.0, 1240.6, 1238.2 mV | 3212.108 MHz | 1247.6, 1246.1, 1239.5 mV |
| 2050 ns | 2585.618 MHz | 1241.7, 1242.4, 1238.7 mV | 3209.839 MHz | 1252.9, 1250.8, 1241.5 mV |

Each window is 250 ns long. The gates start on their oscillating mean, as intended, and then climb above VB by 3 to 11 mV and keep climbing at 2.5 us, which no time constant of the gate network explains. This is the varactor model's DC gate current under a large swing (doc/notes/longrun-gates-above-vb.md) flowing through the 0.5 Mohm gate resistors, and the frequency follows it down. The run has no final frequency to compare with, so the row longrun stays in signoff/pending.

The first run of this target, on the schematic of the first circuit (gates on 53 kohm from the 0.83 VDDA divider), read the short readings 0.16 to 0.34% above its final frequency. That record is in the history of this file.
