# Gate noise lost its filter at ff_hot in .noise

## What failed

After C_S was resized, the sign-off run in .ci/run (2026-12-24, commit a043b78) gave phase_noise -98.99 dBc/Hz (low band) and -94.49 dBc/Hz (high band) at ff_hot, against -104. The FM term carried it all: the model bench read 23.9 nV/rtHz at both varactor gates and at VB at 1 MHz, against 3.6 and 8.1 nV/rtHz in the model run before the change. The gatenoise bench, on the same netlist and corner, still read 3.6 nV/rtHz.

## Cause

The two netlists differ only in the MIMs at S and the wiring capacitance around them, and the operating points agree to within 0.1 mV at every node. Swept from 10 kHz to 10 MHz, the noise at VB of the old netlist fell with the R_F C_F filter above about 60 kHz, and that of the new one fell by only a third of a decade per decade, as if the filter were not there. With `.options pivrel=0.1` or `.options rshunt=1e12` the new netlist gave 8.149 nV/rtHz at VB, the old figure. The sparse solver's default pivoting (pivrel = 1e-3) had picked pivots that lost the filter, so the 23.9 nV/rtHz was a numerical result and not the circuit's.

The same 23.9 nV/rtHz appeared in the fourth attempt on the wake-up frequency (doc/notes/varbias-ss-hot-wake.md), where larger precharge switches moved nothing in the operating point. That was probably this fault as well.

## Fix

The model bench and the gatenoise bench set `.options pivrel=0.1` as a card of the deck. Set with `option pivrel=0.1` inside .control, beside `option sparse`, it did not hold through the model bench's resets, and the bench at ff_hot still read 23.9 nV/rtHz. With the card, `signoff sim signoff/vco.toml gatenoise --corner ff_hot` reads 3.597 nV/rtHz as before.

Commands: copies of the model bench's small-signal deck for ff_hot in the high band with the old and the new extracted core, with `noise v(xdut.xcore.xbank_vb) vnoiseref dec 4 1e4 1e7` (build/dev/ffn, not committed).

## Again after the reference booster

The reference booster added nodes that only leakage holds while it is off (the bottom of its diode stack, their midpoint and its mirror leg's source). The sign-off run after it read 22.5 nV/rtHz on both gates at ff_hot in one band and 3.59 nV/rtHz in the other, and the same deck gave 22.5 or 3.59 nV/rtHz as pivrel went from 0.02 to 0.9 with no pattern. With `rshunt=1e12` (1 Tohm from every node to ground) it read 3.593 and 3.594 nV/rtHz in both bands at pivrel = 0.1, and 3.593 with rshunt = 1e10 or gmin = 1e-10 as well (ngspice on the gatenoise decks of `signoff sim signoff/vco.toml gatenoise --corner ff_hot`, extracted core). The gatenoise and model benches now set `.options pivrel=0.1 rshunt=1e12`. 1 Tohm draws 1 pA per volt, which moves nothing that the benches read.

Earlier in the same work, leaving the wake-up buffer's output floating while running (instead of parked at VSS) gave 22.5 nV/rtHz at ff_hot as well. With rshunt it read 4.03 nV/rtHz in both bands, against 3.59 with the output parked, so a floating output adds noise of its own, and it is parked at VSS again.
