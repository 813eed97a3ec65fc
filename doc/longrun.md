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

Run on 2026-12-24 with `make longrun` at tt (1.8 V, 27 C), code 1, VTUNE = 0.9 V, on the schematic with estimated wire loads, on the first circuit (gates on 53 kohm from the 0.83 VDDA divider, before the VSS-referred gate bias and its wake-up paths). It has not been repeated on the present circuit. The long transients ran as in the target's second step, after a first attempt inside signoff had been stopped.

| Band | Final | Settled run | Error | Cover point | Error | Within 0.05% |
|---|---|---|---|---|---|---|
| 0 | 2525.164 MHz | 2532.184 MHz | +0.278% | 2533.857 MHz | +0.344% | no |
| 1 | 3125.000 MHz | 3129.994 MHz | +0.160% | 3133.680 MHz | +0.278% | no |

Both short readings fail in both bands, so the claim that they are final is not shown. The gates' means over whole cycles, from the same run:

| Window start | Band 0 | GP, GN, VB | Band 1 | GP, GN, VB |
|---|---|---|---|---|
| 50 ns | 2531.244 MHz | 1493.7, 1493.8, 1492.9 mV | 3126.402 MHz | 1497.3, 1497.4, 1494.1 mV |
| 300 ns | 2529.679 MHz | 1497.0, 1497.0, 1494.1 mV | 3125.000 MHz | 1499.5, 1499.5, 1495.1 mV |
| 800 ns | 2527.496 MHz | 1501.5, 1501.5, 1495.8 mV | 3125.000 MHz | 1499.5, 1499.5, 1495.1 mV |
| 1300 ns | 2526.183 MHz | 1504.1, 1504.3, 1496.8 mV | 3125.000 MHz | 1499.5, 1499.5, 1495.1 mV |
| 2050 ns | 2525.251 MHz | 1506.1, 1506.2, 1497.5 mV | 3125.000 MHz | 1499.5, 1499.5, 1495.1 mV |

Each window is 250 ns long. VB at the operating point is 1492.6 mV.

## What the run shows

The offset pass does what it was meant to do: the settled gates start on VB (0.74 mV below it in band 0 and 0.43 mV in band 1 over the 35 to 70 ns reading). They then do not stay there. In band 0 they climb 8.7 mV above VB within 2 us, and VB itself rises 5 mV, so a DC current of about 160 nA flows into each gate and out through its 53 kohm. The kit's nfet model has no gate current (igcmod = 0, igbmod = 0) and the MIM and poly resistor models are linear, so we have not found where that current comes from. The frequency follows the gates at about -0.43 MHz/mV.

Band 1 settles at exactly 3125.000 MHz from about 250 ns on. That is the 20th harmonic of REFCLK (156.25 MHz), so the oscillator injection-locks to the reference clock running in the sequencer, and its free-running final frequency is not seen at all. At code 1 and mid tuning the high band's free-running frequency lies within a few MHz of a REFCLK harmonic, so any long run in that band can lock.

Both findings are recorded in doc/notes/longrun-gates-above-vb.md. The 0.05% claim stays open until the gate current is explained and the settled reading is taken where the gates actually settle, and band 1 is checked at a point away from a REFCLK harmonic (or with REFCLK stopped after READY in the bench).
