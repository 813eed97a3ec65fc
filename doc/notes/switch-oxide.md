# Band and trim switches above their oxide rating

The band switch (XMBS), the three trim switches (XMT0, XMT1A, XMT1B) and C_S's band switch (XMSB) now keep their gate oxide within 1.98 V in both states. An off switch's channel idles on VIDLE, a source follower of the varactor reference, and every switch driver runs on SVDD, a little under VDDA.

| Net | Made by | Level at ff_hot | In power-down |
|---|---|---|---|
| VIDLE | XMI (nfet_01v8_lvt follower, gate on REF of vco_varbias) with 10 kohm to VSS and 0.45 pF | about 0.6 V (0.62 V settled, high band, code 0) | VSS, with REF |
| SVDD | 1.8 kohm from VDDA, pulled down by XMSV (a quarter of a mirror unit on VG) | about 75 mV under VDDA (1.906 V) | VDDA, with VG at VSS |

Each unit's two plates go to VIDLE through their idle resistors. While a unit is on, a small NMOS beside it (XMBD, XMT0D, XMT1AD, XMT1BD, W = 1 um, L = 0.15 um) with the switch's own gate pulls one plate to VSS, so the on channel sits within about 20 mV of VSS. XMT1BD sits on its P plate and the others on their N plate. Otherwise the two trim 1 units would be interchangeable, and the extraction would leave their plates without names for the benches to probe. XMSB's source is VSS, so its channel needs no pull-down, and its idle resistor XRSB goes to VIDLE too.

## Failing case

A review of the extracted core at ff_hot (1.98 V, 85 C) found the off trim switches' drains at 2.388 V with their gates at 0 V (low band, code 0, VTUNE = 0.2 V), the band switch's drains at 2.311 V in the high band and SX at 2.165 V. The oxide row of the top bench read only the varactors, the pair and the buffer inputs, so it showed 1.244 V.

The new oxide bench (`cuyra/oxide.py`, row oxide_all) reproduces the review on the core as it was (`signoff sim signoff/vco.toml oxide --corner ff_hot --samples 0 -j 2 -D netlist=build/before/vco_core.fingers.spice`, a copy of the extracted netlist at 8af595b). It reads 2.388 V in the low band and 2.330 V in the high band, both on the off trim 1 switch, and 2.000 V on the on trim 0 switch (code 3).

## Cause

Each off channel idled at VDDA, because its idle resistors went to an inverter output at VDDA, and the tank swing rode on top of it through the unit's MIM. An on switch had its gate at VDDA and its channel at VSS, so the swing that is left on the channel, and the part of it that the channel couples onto the gate, took it just over 1.98 V.

## Fix

With VIDLE near 0.6 V, the tank swing on an off plate (up to 0.41 V at ff_hot) stays above VSS and well within 1.98 V of the grounded gate, so the junctions stay reverse biased and the switch stays off. The drivers' 75 mV under VDDA keeps an on switch and its pull-down under 1.98 V with the ripple that the channel couples onto the gate, which reaches 36 mV at ff_hot. A pull-down's source is VSS, so its gate needs this margin and the channel lift alone would not do. The trim inputs now pass through two inverters on SVDD (XIT0A, XIT0B, XIT1A, XIT1B), and the bias inverters XIB2, XIT0 and XIT1 are gone.

The drawn changes are the bank's driver row and pull-downs (layout/bank.py), XRSB to a VIDLE pin and the tail's inverter row on SVDD (layout/tail.py), the new cell core_levels right of the reference (layout/levels.py), REF out to the top edge of vco_varbias (layout/varbias.py, the route only) and two met5 side lines for VIDLE and SVDD (layout/vco_core.py). DRC and LVS pass (`signoff run signoff/vco_core.toml --only drc,lvs`).

## Wake-up

VIDLE is 0 V in power-down and follows REF. The plates then charge through their idle resistors, and an off band plate charges more slowly than its RC, because the junctions clip the tank swing while the plate is still low. The band unit's resistors were therefore halved to 13.5 kohm. The table gives the plates' 2 ns mean after EN at ff_hot in the high band, code 0 (a 150 ns run of the top bench's first phase with the extracted core, build/dev/wake, READY at 75.6 ns). REF itself is up only 12 to 15 ns after EN at ff_hot, until the reference's own wake-up is repaired (doc/notes/varbias-ss-hot-wake.md).

| Node | 15 ns | 20 ns | 30 ns | 50 ns | 75 ns | 110 ns | 148 ns |
|---|---|---|---|---|---|---|---|
| REF | 1038 | 1086 | 1087 | 1085 | 1084 | 1084 | 1084 mV |
| VIDLE | 499 | 558 | 578 | 596 | 606 | 613 | 616 mV |
| trim plate (off) | 96 | 286 | 469 | 573 | 602 | 606 | 609 mV |
| band plate (off) | 37 | 129 | 264 | 437 | 542 | 588 | 604 mV |
| SX (off) | -298 | -130 | 26 | 260 | 414 | 528 | 580 mV |

VIDLE is within 2% of its final level by READY, and it creeps up by a further 10 mV as the plates draw less current. The off trim plates follow it within 1% by READY. The off band plates are still 10% low at READY (542 against 604 mV) and within 3% 110 ns after EN. SX sets only the tail filter, not the tank frequency. The frequency after READY at ff_hot reads -0.066% (low band) and -0.074% (high band), against -0.068% and -0.067% in the sign-off run at d4b5922, and it has hardly moved at tt and ss_cold, where the late reference still dominates (Figures). At ss_cold REF is up only about 25 ns after EN, and the off band plates are 26% low at READY (450 against 610 mV, same 150 ns run at ss_cold). If the plates are to be settled well inside the wake-up at every corner, a switch from each band plate to VIDLE while FC is high would do it once REF is up within FC.

## Figures

Runs are `signoff sim signoff/vco.toml BENCH --corner C --samples 0 -j 2 --out build/dev/...` with vco_core from its extracted layout. "Before" is the sign-off run of the results table (commit d4b5922), except for oxide_all, which is the run named under Failing case.

| Row | Corner | Before (low band, high band) | After (low band, high band) |
|---|---|---|---|
| oxide_all | ff_hot | 2.388, 2.330 V | 1.985, 1.985 V |
| oxide_all | tt | – | 1.804, 1.805 V |
| oxide_all | ss_cold | – | 1.686, 1.666 V |
| oxide_stress (top, switch nodes added) | ff_hot | 1.244 V worst over the corners (varactors, pair, buffer only) | 1.936, 1.932 V |
| oxide_stress (top, switch nodes added) | tt | 1.215, 1.206 V | 1.746, 1.748 V |
| oxide_stress (top, switch nodes added) | ss_cold | – | 1.564, 1.561 V |
| loop_gain | ss_hot | 2.839, 2.65 | 2.754, 2.589 |
| band_cover | ss_hot | 46.33, 176.4 MHz (worst corner) | 40.63, 184.8 MHz |
| supply_pushing | ss_cold | -37.6, -59 MHz/V (worst corner) | -47, -68 MHz/V |
| powerdown_current | ff_hot | 1.602 uA | 1.611 uA (0.259 uA of it from VDDA) |
| oxide_all | ss_hot | – | 1.623, 1.624 V |
| band_cover | ff_hot | – | 59.31, 189.5 MHz |
| supply_pushing | ff_hot | – | -8, -0.2 MHz/V |
| wake_frequency | ff_hot | -0.068, -0.067% | -0.066, -0.074% |
| wake_frequency | tt | 0.282, 0.39% | 0.289, 0.38% |
| wake_frequency | ss_cold | 2.247, 3.46% | 2.28, 3.431% |
| supply_current | tt | 6.928, 5.495 mA | 7.105, 5.591 mA |
| tail_filter | tt, ss_hot, ff_hot | 1.044, 1.046 at tt, 1.035 to 1.072 | 1.045, 1.040 at tt, 1.028 to 1.065 |
| phase_noise (model) | tt | -116.5, -112.0 dBc/Hz | -116.5, -112.1 dBc/Hz |
| model_swing | tt | 13.93, 12.4% | 14.1, 12.25% |

The oxide bench takes about 110 s of CPU time per corner and band (four settled points of 9 and 6 ns after an operating point).

What is left at 1.985 V is not a switch. XMFNP and XMFPP in vco_varbias, the PMOS halves of the fast-charge paths to the varactor gates, hold their gates on FCB at VDDA while DRIVE is parked at VSS, and the swing coupled onto DRIVE takes the pair 5 mV past 1.98 V in both bands. The largest switch figure is 1.943 V (the band pull-down's gate against VSS, low band, ff_hot), and the largest on-switch figure is 1.906 V (a trim switch's gate against its channel). At tt the same varbias pair reads 1.805 V, 5 mV over VDDA, so it only fails the row where VDDA is 1.98 V. The loop gain lost 2.3% in the high band, mostly because the on trim switches now see 75 mV less gate drive.

## After the wake-up repair

With the wake-up buffer changed as in doc/notes/varbias-ss-hot-wake.md, the same pair reads 1.9817 V at ff_hot in both bands (`signoff sim signoff/vco.toml oxide --corner ff_hot,ss_hot`, extracted core). A probe of the oxide deck showed FCB reaching 1.9828 V, 2.8 mV over VDDA, while DRIVE stays within 0.15 mV of VSS, so the excess is the gates' ripple coupled onto FCB through the switches' overlap. Two ways of keeping DRIVE off VSS were tried, and both were taken back:

| DRIVE while running | oxide_all at ff_hot | What it broke |
|---|---|---|
| floating (parked in power-down only) | 1.943 V | gate noise 4.03 nV/rtHz at ff_hot in both bands, against 4 |
| parked on VGD | not read | tail current 6 to 12% low 80 to 120 ns after FC falls at ss_hot and ss_cold, against 3%; t90 77 ns at ss_hot |
| parked through a diode-connected NMOS (XMDPK, W = 1.5 um, L = 0.5 um) | 1.943 V (low band), 1.934 V (high band) | nothing seen: gate noise 3.59 nV/rtHz at ff_hot, tail_settle 1.1 and 1.5% and oxide_stress 1.559 V at ss_hot |

The third is the circuit now (commit c949da3). With no current but the switches' leakage the diode holds DRIVE some tens of mV above VSS, which is all FCB's few mV of ripple need, and the node stays low and quiet enough that the off switches neither leak nor add noise. Runs: `signoff sim --out /work/runs/ox_ff signoff/vco.toml oxide --corner ff_hot`, the same with gatenoise, and `signoff sim -j 2 signoff/vco.toml top --corner ss_hot --samples 0`, all on the extracted core.
