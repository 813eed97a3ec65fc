# Gates above VB: a charge error of ngspice, not of the varactor

The varactor gates (GP and GN) are coupled to the tank through 8.1 pF of MIM and biased from VB through 0.5 Mohm, so their mean can only settle on VB. In the 2.5 us long run (doc/longrun.md, tt, extracted core) they climbed 3 to 11 mV above VB instead, and the frequency followed them down. Such a climb needs a DC current through the varactor (an nfet_01v8 MOS capacitor, W = 540 um, L = 0.5 um, nf = 270, source and drain on VTUNE, body on VSS), which no MOS capacitor carries.

The current comes from ngspice's numerics. At the default reltol of 1e-3 Newton's iteration stops at each time step with a small error in the charge of the varactor's nonlinear capacitances. That error does not average out over a cycle, so it acts as a DC current of up to 2 uA in a single-varactor bench, with a sign and size that follow the step. It is mostly larger with a finer step and falls with reltol alone. vntol, abstol and chgtol change nothing down to reltol = 1e-5. At reltol = 1e-7 at most 0.2 nA is left at the gate (5 ps and 1 ps steps), close to the bench's resolution of 0.1 nA. The model itself gives the gate no DC path, so none flows in the real IP either.

## What the model can carry

The kit's card for this size (nshort_model.29, L = 0.5 to 1 um, W = 1 to 3 um per finger) has igcmod = igbmod = 0 (no gate tunnelling), rgatemod = 0 and agidl = 0 with no agisl (no GIDL or GISL). The only DC path is the source and drain junctions to the body (jss = 2.75e-3 A/m2, jsws = 6e-10 A/m) plus gmin, and it runs from VTUNE to VSS without touching the gate. At the bias point (gate 1.24 V, VTUNE 0.9 V) the operating point of the bench reads:

| Temperature | Gate | VTUNE to body |
|---|---|---|
| 27 C | 0 | 2.4 pA |
| 85 C | 0 | 278 pA |

This leakage is real, and the real IP carries it too (both varactors together load VTUNE's source with about 0.56 nA at 85 C). It does not move the gates.

## The bench

`benches/varactor_dc.sp` holds the core's varactor XMVP and its four coupling MIMs. The tank side is driven by a 3.125 GHz sine of 0.45 V peak on 1.8 V, VTUNE is 0.9 V through 1 kohm and the gate is held at 1.24 V through 5 kohm, so that its mean settles in about 50 ns. `make varactor_dc` runs it once for each method, step and tolerance set (`cuyra/varactor_dc.py`) and writes the table to `build/varactor_dc/table.md`. It takes about 3 minutes on two cores.

Each run lasts 1500 drive cycles. The currents are averaged over cycles 1200 to 1500, and the gate current also over cycles 900 to 1200. The two gate readings agree within 1 nA in every run but one (trap at 2 ps with default options, 4.6 nA of 1946 nA), so the windows are in steady state. The averaging is done in Python and not with `meas avg`, because `meas avg` starts at the first time point after `from=`. In a scratch deck of ideal capacitors alone that point was 1.4 ps late, and with a few mA of AC current in them `meas avg` read 31 nA of DC through three capacitors in series. The top deck's own `meas avg` lines average node voltages from a zero crossing, where this matters much less.

The currents are given in nA. Gate is the current from the gate through 5 kohm into the bias, so a positive value lifts the gate above it, and the next column is what that current would do through 0.5 Mohm. VTUNE is the current that the VTUNE source supplies, and body is the current from the body into VSS. Gate and VTUNE are read through resistors. Body and the current of the drive source (in the full table) are read through capacitors, and the trapezoidal average matches only trap's own rule there. The drive's current, which can only pass the MIMs, is below 1 nA in every trap run, so the MIMs are not the cause. Gear with reltol = 1e-6 reads 58 nA there and in the body, an artefact of its varying steps, while its gate reading agrees with trap. All runs are at tt and 27 C unless marked.

| Method | Step | Options | Gate | On 0.5 Mohm | VTUNE | Body |
|---|---|---|---|---|---|---|
| trap | 5 ps | defaults | -59.0 | -29.5 mV | +1207.6 | +1266.7 |
| trap | 2 ps | defaults | +1946.2 | +973 mV | +10583 | +8636 |
| trap | 1 ps | defaults | +754.0 | +377 mV | +5520.6 | +4766.5 |
| trap | 4 ps | defaults | -719.9 | -360 mV | +1617.7 | +2337.7 |
| trap | 8 ps | defaults | +49.7 | +24.8 mV | +629.7 | +580.2 |
| gear, order 2 | 5 ps | defaults | -192.5 | -96.2 mV | +1035.0 | +1227.5 |
| trap | 5 ps | vntol = 1e-8 | -59.0 | -29.5 mV | +1207.6 | +1266.7 |
| trap | 5 ps | reltol = 1e-4 | +35.0 | +17.5 mV | +53.7 | +18.8 |
| trap | 1 ps | reltol = 1e-4 | -949.4 | -475 mV | +971.6 | +1921.0 |
| gear, order 2 | 5 ps | reltol = 1e-4 | +25.7 | +12.9 mV | +39.5 | +13.8 |
| trap | 5 ps | reltol = 1e-5 | +30.4 | +15.2 mV | +46.6 | +16.2 |
| trap | 5 ps | reltol = 1e-5, abstol = 1e-14, vntol = 1e-8, chgtol = 1e-17 | +30.4 | +15.2 mV | +46.6 | +16.2 |
| trap | 1 ps | the same | +7.4 | +3.7 mV | +12.4 | +5.0 |
| gear, order 2 | 1 ps | the same | +5.5 | +2.7 mV | +9.2 | +3.7 |
| trap | 8 ps | reltol = 1e-6 | +1.3 | +0.65 mV | +2.1 | +1.0 |
| trap | 5 ps | reltol = 1e-6 | +1.5 | +0.74 mV | +2.4 | +0.9 |
| trap | 4 ps | reltol = 1e-6 | +2.2 | +1.1 mV | +3.5 | +1.3 |
| trap | 1 ps | reltol = 1e-6 | +7.1 | +3.5 mV | +10.9 | +3.9 |
| trap | 5 ps | reltol = 1e-6, abstol = 1e-15, vntol = 1e-9, chgtol = 1e-18 | +0.7 | +0.33 mV | +1.1 | +0.5 |
| trap | 0.5 ps | the same | +3.5 | +1.8 mV | +5.4 | +1.9 |
| trap | 5 ps | reltol = 1e-7, vntol = 1e-10 | +0.0 | +0.02 mV | +0.1 | +0.1 |
| trap | 1 ps | the same | +0.2 | +0.10 mV | +0.3 | +0.1 |
| trap, 85 C | 5 ps | the same | +0.1 | +0.06 mV | +0.5 | +0.4 |

Three controls were run with the same deck.

- With a linear capacitor of the varactor's mean capacitance over the swing (1.03 pF) and 0.33 pF for its junctions in its place, every current reads 0.0 nA (trap at 5 ps and 1 ps with default options, and at 5 ps with reltol = 1e-5). The bench and its averaging add nothing.
- With VTUNE held at AC ground by 20 pF, as the two varactors of the core hold it by cancelling each other's fundamental, the varactor sees the whole swing. With default options the gate reads -84.9 nA, and with reltol = 1e-6, abstol = 1e-15, vntol = 1e-9, chgtol = 1e-18 it reads +0.4 nA.
- At 85 C with reltol = 1e-7 the body carries 0.4 nA, close to the 0.28 nA of junction leakage at the operating point, and the gate 0.1 nA.

The first single-device table of this note, averaged over 300 to 400 ns (312.5 cycles) with `meas avg`, read -0.154 uA (trap, 5 ps) and -0.072 uA (trap, 2 ps, reltol = 1e-5 and the tight set). Most of the second figure came from the half cycle in its window.

## Method and tolerances for the benches that read the gates

Only reltol matters. A finer step does not help, because at any reltol the error is mostly larger with a finer step. Gear is not clearly better than trap at the same step (-192 against -59 nA at 5 ps with default options, +22 against +30 nA with reltol = 1e-5), and its damping would lower the tank's swing. The tight set with vntol = 1e-9 and abstol = 1e-15 stopped the top bench at 50 fs ("Timestep too small", node en).

We chose by how long each bench lets the error act on the gates.

- The long run (`make longrun`, run 1 to 2.5 us) keeps trap and its 5 ps step and runs with `.options reltol=1e-6`, which mk/longrun.mk appends to the deck that signoff writes. Over microseconds tens of nA through 0.5 Mohm would move the gates by tens of mV, and at reltol = 1e-6 less than 2 nA is left.
- The top bench (150 ns of run 1 and a 70 ns settled run) and the cover bench (20 ns runs) keep the default options. Over their length the error moves the gates by a fraction of a millivolt, and the measurements below show it. With reltol = 1e-6 the top bench's fready_err_pct at tt read 0.283% against 0.282%, and its settled frequency moved by 0.029%, which the step explains and the gates do not. The cover point moved by 0.016 and 0.028%, against band-cover margins of tens of MHz (over 1% of frequency). A top run costs 3.3 times as much with reltol = 1e-6, which would take CI's 28 top runs from about 110 to about 370 CPU-minutes.

The cost was measured on the top bench at tt in the low band, one run each, with `signoff sim signoff/vco.toml top --corner tt --samples 0 -j 1 --at band=0 --out build/dev/top_base` for today's options and with scratch copies for the other rows. Each scratch copy of signoff/vco.toml points its top bench at a copy of `benches/top.sp` with the option line after the includes (for reltol = 1e-6, `signoff sim build/scratch/vco_r6only.toml top --corner tt --samples 0 -j 1 --at band=0 --out build/dev/top_r6only`).

| Options | fsettled_mhz | fready_err_pct | Time points in the settled run | CPU | Wall |
|---|---|---|---|---|---|
| defaults | 2560.706 | 0.282 | 14146 | 237 s | 3 min 58 s |
| reltol = 1e-5 | 2561.002 | 0.283 | 18081 | 401 s | 6 min 42 s |
| reltol = 1e-6 | 2561.444 | 0.283 | 38014 | 787 s | 13 min 21 s |
| reltol = 1e-7 | 2561.598 | 0.283 | 84488 | 1703 s | 28 min 32 s |

A top run costs 3.3 times as much with reltol = 1e-6. The error of the wake-up reading (row wake_frequency) does not move, so that open row is not a numerical effect. The settled frequency rises with each tighter reltol, by 0.30, 0.44 and 0.15 MHz, and most of that is the step and not the gates (their mean moved by 0.2 mV, which is 0.1 MHz). ngspice's step control also reads reltol, so the settled run takes 5, 3.9, 1.8 and 0.8 ps steps on average. Trap lowers the frequency of an LC tank by about (w h)^2 / 12, which is 0.054% at 5 ps and 2.56 GHz, 0.007% at 1.8 ps and 0.0015% at 0.8 ps. The last step of the table (0.15 MHz) is exactly what this predicts, and the settled frequency converges near 2561.63 MHz, 0.036% above today's reading and 0.007% above the reading with reltol = 1e-6. Runs whose frequencies are compared must therefore share their options and their step. The cover bench's 4 ps step against the top bench's 5 ps accounts for most of the 0.022% between the cover point and the settled run in doc/longrun.md.

The cover bench's point mode (code 1, mid tuning, both bands) costs the same factor. It was run with `signoff sim signoff/vco.toml cover --corner tt --samples 0 -j 1 --at cover_point=1 --out build/dev/cover_base` and with a scratch configuration whose cover command runs a copy of `cuyra/cover.py` carrying the option line (build/dev/cover_r6).

| Options | Low band | High band | CPU, both bands |
|---|---|---|---|
| defaults | 2561.104 MHz | 3179.234 MHz | 84 s |
| reltol = 1e-6 | 2561.512 MHz | 3180.124 MHz | 275 s |

With reltol = 1e-6 the cover point and the top bench's settled run (2561.444 MHz) agree within 0.003% in the low band, against 0.016% with today's options.

## The long run with reltol = 1e-6

The same check was made on the whole VCO. Both top decks above (today's options and reltol = 1e-6, tt, low band, extracted core) were run again with ngspice as `make longrun` runs them, with `.param settled_ns=800` appended to a copy of each run.sp (build/dev/long_base and build/dev/long_r6). The profile below is `cuyra.top_post.profile` over 250 ns windows, with the gates' and VB's means over whole cycles.

| Window start | Default: frequency | GP, VB | reltol = 1e-6: frequency | GP, VB |
|---|---|---|---|---|
| 50 ns | 2560.600 MHz | 1236.74, 1238.48 mV | 2561.433 MHz | 1236.20, 1238.46 mV |
| 300 ns | 2560.390 MHz | 1237.58, 1238.20 mV | 2561.410 MHz | 1236.31, 1238.09 mV |
| 550 ns | 2560.194 MHz | 1238.36, 1238.05 mV | 2561.391 MHz | 1236.40, 1237.80 mV |

With the default options the gates climb 0.8 mV in each window and cross VB, which takes about 25 nA into each gate, and the frequency falls 0.2 MHz in each window. With reltol = 1e-6 the gates rise 0.1 mV in each window, which is what the gate network's time constant of 4.6 us gives from 2.3 mV below VB, and the frequency falls 0.02 MHz. GN follows GP within 0.1 mV in both runs. The default run took 17 min and the one with reltol = 1e-6 took 61 min (one core each).

Both runs start with VB 2.5 mV above the bias that the offset pass aimed the gates at. VB reads 1238.76 mV at the start of the settled run, and the top bench's gate_offset_mv (0.19 mV against gp_final = 1236.1 mV) puts it near 1236.3 mV in the offset pass. The settled run's `.ic` lifts the gates by the offset for the initial operating point, and VB follows them through the gate resistors. VB then relaxes through its own filter (about 2.5 us) and takes the gates with it, which is the remaining slow drift. This is a matter of the top deck and not of the numerics. We have not tried holding VB at the offset pass's bias with an `.ic` of its own, which should remove it.

## Reading the long run

The following can go in doc/longrun.md. The gates have no DC path but their resistors, so their final mean is VB, and a DC current in the simulation that moves them is ngspice's. The long run and every short reading compared with it are therefore run with reltol = 1e-6 and the same step, because reltol alone moves the settled frequency by up to 0.04% through the step. The final frequency is read over the last 200 ns as now, and it is taken as final only when the gates' mean over the same cycles is within 0.5 mV of VB and VB has stopped moving. At tt in the low band the frequency moves by about -0.25 MHz for each mV on the gates (from the profile above), so 0.5 mV is 0.005%. At reltol = 1e-6 a 2.5 us band takes about 2.8 hours on one core (3.8 s of CPU for each simulated ns), against 35 minutes today.

## High band at 3125 MHz

In the first long run (schematic, first circuit, gates on 53 kohm) the high band stopped at exactly 3125.000 MHz from about 250 ns, the 20th harmonic of REFCLK, together with a step in VTUNE's mean. The run on the present circuit (doc/longrun.md) ends at 3209 MHz and shows no such lock.
