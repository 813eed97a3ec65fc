# cuyra-tank

A dual-band NMOS LC VCO on SKY130 for the serializer clock of a burst-mode optical line terminal. It covers 2.40 to 2.60 GHz (BAND = 0) and 3.00 to 3.25 GHz (BAND = 1), sleeps between bursts and must reach 90% of its swing within 100 ns of EN. A large capacitor at the tail mirror's drain shunts the mirror's noise near 2 f0, and a tail inductor from there to the pair's common source resonates with the capacitance at that node at twice the oscillation frequency. The common source then sees a high impedance at 2 f0, so the pair's summed current stays steady and the switching pair does not load the tank. The capacitance at the common source switches with BAND, so the filter follows 2 f0 in both bands.

```
             VDDA
               | centre tap
        ind_diff  2 nH, Q = 10 (lumped model)
        TANKP |      | TANKN
   +----------+------+-----------+
   | vco_core                     |  VTUNE BAND TRIM0 TRIM1
   |  vco_capbank: varactors,     |-----------------------> vco_buf --> OUTP/OUTN
   |  band and trim MIM banks     |                          CML       (divider input)
   |  vco_varbias: gate reference,|
   |  wake-up buffer, hold paths  |
   |  vco_pair: cross-coupled     |
   |  C_S, band-switched          |--S--+
   |  vco_tail: mirror, PD switch,|     | ind_tail 0.5 nH, Q = 8, resonant with C_S at 2 f0
   |  C_big at T                  |--T--+
   +--------------+---------------+
                  | VG, VGD, PU, FC, HOLD
   vco_bias: IREF diode, R_F C_F gate filter, fast-charge replica, HOLD bypass of R_F
   vco_seq (SystemVerilog, kit cells): REFCLK, EN --> PU, FC, HOLD, READY
```

The varactor gates are AC coupled to the tank and biased from a reference referred to VSS (two diode-connected nfet_01v8 fed by a copy of IREF, 1.24 V at tt) through 0.5 Mohm each, so slow supply changes do not move the frequency and the gate network adds little noise. An off band or trim switch, and C_S's band switch, idles with its channel on VIDLE, a source follower of that reference (about 0.6 V), and every switch driver runs on SVDD, 50 to 70 mV under VDDA, so the tank swing keeps each switch's oxide within 1.98 V in both states (doc/notes/switch-oxide.md). Waking up takes three phases. The reference's current and the wake-up buffer's tail are mirrored from VGD, the IREF diode's own gate ahead of the bias filter, which is up a few nanoseconds after EN, so the reference does not wait for VG. While FC is high (3 REFCLK cycles after EN), the fast-charge replica drives VG, a unity-gain wake-up buffer drives the filter node VB and both gates, and a booster runs four more units of current into four more units of the reference's diodes, so REF is five times as stiff and nearly keeps its level (VB leaves HOLD 4 mV above its DC level at tt, but about 21 mV above it at ss_cold, which the long run leaves open). While HOLD is high (from FC's fall to READY, 7 more cycles), the IREF diode finishes VG past R_F, VB is tied to the boosted reference past its filter, and the gates are held on VB through about 1.6 kohm. The buffer's output sits close to VDDA, so it is off by up to about 40 mV at the slow and fast corners, and the tie to REF takes that off VB before READY. When READY rises the nodes that set the frequency and the swing are left to their own filters.

## Getting started

The project needs the `signoff` command (the sign-off tool installed on the design machines), ngspice, Yosys with read_slang, Magic, netgen, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (CI takes /opt/orfs/flow when it is unset), Python 3.11 and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the list of open items in `signoff/pending`.

```
make typical   # builds the sequencer netlist and the drawn core, runs the whole VCO at tt in both bands
make test      # unit tests, then signoff run on signoff/vco_core.toml and signoff/vco.toml, and the open items
```

`make typical` takes about 5 minutes on 8 cores. It prints one line for each row of the top bench (start-up, swing, supply current, READY, the frequency after READY and the rest) with its figure at tt in both bands, ends with "Not a sign-off" and the list of blocks simulated from their schematics, and exits with 0 when every row is met. The runs, each with its deck and log, are in build/signoff/vco.sim.top/spec, with the table in spec/table.md. Both commands set up what they need (a Python environment in `build/venv` from `requirements.txt`, the sequencer netlist, the core's GDS and its extracted netlist). CI runs `.ci/run`, which calls `make test`.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.62 to 1.98 V | core, buffer and bias |
| VDDD | supply | equal to VDDA | sequencer |
| VSS | supply | 0 V | ground and substrate |
| EN | in | CMOS | 1 runs, 0 powers down; asynchronous to REFCLK |
| REFCLK | in | CMOS | 156.25 MHz, keeps running in power-down |
| IREF | in | about 0.95 V at tt, up to 1.05 V at ss_cold | 100 uA sourced into the pin, from a source with that much compliance; open in power-down |
| BAND | in | CMOS | 0 selects 2.40 to 2.60 GHz, 1 selects 3.00 to 3.25 GHz |
| TRIM1, TRIM0 | in | CMOS | binary code n adds n trim units (code 1 is nominal) |
| VTUNE | in | 0.2 V to VDDA - 0.2 V | varactor control |
| OUTP, OUTN | out | CML | differential clock into a CML divider's clock pair |
| READY | out | CMOS | 1 from 10 REFCLK cycles after the synchronised EN (70 to 77 ns), what it means is measured below |

EN must be held low for at least 1 ns after VDDD is valid. The sequencer's flip-flops are reset only while EN is low, and a part powered up with EN already high can raise READY before the bias has settled.

## Results

<!-- results: generated by scripts/results_tables.py from the signoff run of signoff/vco.toml and signoff/vco_core.toml in .ci/run on a clean clone, commit 4683d51, 2026-12-25 (CI took 2209 s on 8 cores, with make longrun on 3 of them), do not edit -->
Every figure below comes from the signoff run of signoff/vco.toml and signoff/vco_core.toml in .ci/run on a clean clone, commit 4683d51, 2026-12-25 (CI took 2209 s on 8 cores, with make longrun on 3 of them). "Worst" is taken over every corner and mismatch sample that the row is run at, and rows marked (own) are the project's. The source column says what was simulated. In "extracted layout" rows vco_core is Magic's extraction (capacitance only, fingers joined as described under Layout) and the other blocks are schematics with the estimated wire loads of blocks/vco_top.spice. "schematic" rows run the buffer, the inductor models or the sequencer's cells alone, "model" rows come from the phase-noise model (an estimate from .noise), and "RTL/flow" rows from the sequencer's RTL bench and the stock flow. An open row is on the list of open items in `signoff/pending` and is not met. The datasheet's electrical table holds the same figures by band.

| Row | Limit | tt (low band, high band) | Worst | Unit | Source | Status |
|---|---|---|---|---|---|---|
| Band cover margin | 0 or more | 65.1, 205.3 | 40.64 (ss_hot, low band) | MHz | extracted layout | met |
| Frequency from band centre | -4 to 4 | 2.33, 1.18 | 1.18 (tt, high band) to 2.33 (tt, low band) | % | extracted layout | met |
| Supply pushing, slow (own) | -100 to 100 | -0.8, 14.2 | -70.6 (ss_cold, high band) to 14.2 (tt, high band) | MHz/V | extracted layout | met |
| Frequency after READY against settled (own) | -0.2 to 0.2 | 0.093, 0.09 | 0.036 (tt, high band, sample 10) to 0.567 (ss_hot, high band) | % | extracted layout | open |
| Phase noise at 1 MHz (estimate from .noise) | -104 or less | -116.5, -112.1 | -112.1 (tt, high band) | dBc/Hz | model | met |
| Phase noise at 1 MHz, stretch | -110 or less | -116.5 | -116.5 (tt, low band) | dBc/Hz | model | met (stretch) |
| Model swing against transient swing | 20 or less | 14.08, 12.26 | 14.94 (ss_cold, high band) | % | model | met |
| Varactor gate noise at 1 MHz (own) | 4 or less | 2.832, 2.83 to 2.831 | 3.595 (ff_hot, low band) | nV/rtHz | extracted layout | met |
| Start-up, EN to 90% swing | 100 or less | 32.78, 32.77 | 40.11 (ss_cold, high band) | ns | extracted layout | met |
| Start-up, stretch | 40 or less | 32.78, 32.77 | 40.11 (ss_cold, high band) | ns | extracted layout | missed (stretch) |
| EN to READY (own) | 100 or less | 75.72, 75.72 | 76.02 (ss_cold, low band) | ns | extracted layout | met |
| READY after 90% swing | 0 or more | 42.94, 42.95 | 35.9 (ss_cold, high band) | ns | extracted layout | met |
| Tail current error after fast charge (own) | 3 or less | 0.4558, 0.1462 | 2.167 (ss_cold, low band) | % | extracted layout | met |
| EN to READY, sequencer cells alone (own) | 80 or less | 72.87 | 73.28 (ss_cold) | ns | schematic | met |
| Output swing, OUTP - OUTN | 400 or more | 810.3, 796.4 | 710.4 (ff_hot, high band) | mV | extracted layout | met |
| Supply current | 9 or less | 7.104, 5.591 | 7.104 (tt, low band) | mA | extracted layout | met |
| Power-down current | 2 or less | – | 0.264 (ff_hot) | uA | extracted layout | met |
| IREF current in power-down (own) | 0.1 or less | – | 0.0002336 (ff_hot) | uA | extracted layout | met |
| Buffer swing, buffer alone (own) | 480 or more | – | 707.2 (ff_hot) | mV | schematic | met |
| Buffer tail current (own) | 1.5 to 2 | 1.761 | 1.717 (ss_hot) to 1.785 (ff_hot) | mA | schematic | met |
| Buffer input capacitance (own) | 40 or less | 30.67 | 31.05 (ss_cold) | fF | schematic | met |
| Small-signal loop gain k | 2.5 or more | –, – | 2.589 (ss_hot, high band) | – | extracted layout | met |
| Envelope ripple, settled | 5 or less | 0.072, 0.071 | 0.091 (ss_hot, high band) | % | extracted layout | met |
| Largest gate-oxide voltage (own) | 1.98 or less | 1.748, 1.746 | 1.935 (ff_hot, low band) | V | extracted layout | met |
| Largest gate-oxide voltage, every switch state (own) | 1.98 or less | 1.758, 1.75 | 1.943 (ff_hot, low band) | V | extracted layout | met |
| Tail filter resonance over 2 f0 (own) | 0.9 to 1.1 | 1.045, 1.04 | 1.028 (ss_hot, high band) to 1.065 (ff_hot, low band) | – | extracted layout | met |
| Tail filter resonance over 2 f0, core alone (own) | 0.9 to 1.1 | 1.04, 1.029 | 1.018 (ss_hot, high band) to 1.058 (ff_hot, low band) | – | extracted layout | met |
| Tank inductor Q (own) | 9.7 to 10.3 | 9.713 to 9.87 | 9.713 (tt) to 9.87 (tt) | – | schematic | met |
| Tail inductor Q (own) | 7.76 to 8.24 | 7.891 to 7.984 | 7.891 (tt) to 7.984 (tt) | – | schematic | met |
| Varactor reference headroom (own) | 0.25 or more | 0.5637, 0.5637 | 0.2732 (ss_cold, low band) | V | extracted layout | met |
| Wake-up buffer peaking (own) | 1 or less | 0.1885, 0.1885 | 0.1885 (tt, high band) | dB | extracted layout | met |
| Sequencer bench failures | 0 or less | 0 | 0 (tt) | – | RTL/flow | met |
| Sequencer outputs unknown after reset | 0 or less | 0 | 0 (tt) | – | RTL/flow | met |
| Sequencer routing violations | 0 or less | 0 | 0 (tt) | – | RTL/flow | met |
| Sequencer slack | 0 or more | 0.0976 to 0.5588 | 0.0976 (tt) | ns | RTL/flow | met |
<!-- end results -->

READY rises 10 REFCLK cycles after the synchronised EN, 70 to 77 ns after EN. In the top bench the swing is past 90% of its final value well before READY at every corner (the row READY after 90% swing), and the frequency from READY to the end of the run is within 0.2% of the settled run's at tt, ss_cold and ff_hot. At ss_hot it is still 0.4% (low band) and 0.6% (high band) high in the run of the table above (extracted core), because the varactor gates are about 20 mV short of their running value at READY and then settle through the gate network's time constant of about 5 us (doc/notes/varbias-ss-hot-wake.md). Ten attempts at that row are recorded in the note. It stands open in `signoff/pending` with its best figure, beside the listed fault miss tail_segment_polarity, so the vco run ends SIGNOFF OPEN. The long run (doc/longrun.md) confirms the frequency after READY at tt in both bands (within +0.095% of the final frequency) but finds no final frequency at ss_cold in the high band, where VB leaves HOLD 21 mV above its DC level and has not settled at 2.5 us (doc/notes/longrun-ss-cold-settled.md), and that item is open as well. signoff/vco_core.toml (DRC, LVS, the core-alone row and two faults) ends SIGNOFF PASS. The planted faults and what catches each are listed in doc/design_review.rst, and the long run's method in doc/longrun.md.

## Phase-noise model

`cuyra/phase_noise.py` is the noise-factor analysis of Tasic, Serdijn and Long, "Spectral Analysis of Phase Noise in Bipolar LC-Oscillators" (Section IV, directly coupled case of Section IV-G), with MOS channel noise in place of shot noise. The model bench (`cuyra/model.py`) simulates at the corner it is called at: R_TK and C_TOT from an AC run of the whole VCO's tank at its operating point, gm from the pair copy's DC transfer (benches/pair_copy.spice, shared with kgain), the pair's drain noise at f0, the tail's noise current into a pinned common source at 2, 4 and 6 f0, and the varactor gates' noise at 1 MHz, all from .noise with the sparse solver and strict pivoting (doc/notes/noise-pivoting.md). The pair copy's drains move with its input, so its DC transfer gives gm - gds of one device, and R_TK = 1/(Re Y + gm/2) is the tank without the pair. k is the pair's net negative conductance over the tank's loss; a device's full gm with the pair's gds counted as tank loss gives a lower k. L = 4kT G_TK F |Z|^2 / v_S^2 with F = 1 + F_pair + F_tail, plus the FM term K^2 S_vg / (2 df^2) of the gate network, where K is the steepest slope of the code's small-signal tuning curve. It takes the worst of every trim code at both VTUNE ends.

Taking the steepest slope at the VTUNE ends makes the FM term an upper bound, because the tuning curves are steepest near mid-range. The bench therefore also evaluates each code in the middle of its steepest step of the 9-point curve, with every term (tank, pair, tail and FM) taken there and K the slope of that step, and prints the worst of these as pn_kmax_dbc with its code and VTUNE (pn_kmax_code, pn_kmax_vtune_v). pn_dbc stays the worst end with the steepest K. The second point needs its own AC and .noise runs (model_steepest.sp in the run folder), which take about 16 s of CPU time for each band, next to about 80 s for the deck of the tuning curves and the ends.

The bench's decks, parser and arithmetic are held by known answers in tests/test_model.py, which runs them through ngspice on an ideal stand-in for the VCO (tests/cases/model/).

The figures below are the model bench's at tt in the sign-off run named above the results table (commit 4683d51). They come from the model, fed by .ac and .noise runs with vco_core from its extracted layout.

| Figure (worst point) | tt, low band | tt, high band |
|---|---|---|
| pn_dbc, all four terms | -116.5 dBc/Hz | -112.1 dBc/Hz |
| three terms (tank, pair, tail) | -120.8 dBc/Hz | -117.6 dBc/Hz |
| FM term of the gate network | -118.5 dBc/Hz | -113.5 dBc/Hz |
| F_pair, F_tail | 1.34, 1.24 | 1.26, 0.72 |
| K_VCO, steepest over the codes | 835 MHz/V | 1493 MHz/V |
| swing_err_pct | 14.1% | 12.3% |

The worst phase noise over the four corners is -112.1 dBc/Hz (tt, high band), from the run named above the results table. The FM term of the gate network is the largest single term in the high band.

At the steepest step, pn_kmax_dbc at tt is -117.1 dBc/Hz in the low band and -112.9 dBc/Hz in the high band, both for code 0 at VTUNE = 0.6375 V, where pn_dbc of the same run is -116.5 and -112.1 dBc/Hz. These come from the same sign-off run, with vco_core from its extracted layout. pn_dbc, the worst VTUNE end with the steepest slope, is the figure that the phase-noise row judges.

## Layout

vco_core is drawn by `layout/vco_core.py` with gdstk and checked by signoff with Magic and netgen (LVS) and with both the KLayout deck and Magic's full rules (DRC). `make layout` writes `build/gds/vco_core.gds` and the netlist that the benches simulate. The core measures 205.9 um by 447.1 um (92,058 um², the figure vco_core.area_um2 of `signoff run signoff/vco_core.toml`).

![vco_core layout](doc/vco_core_layout.png)

From the top, the core holds the switched band and trim units, the coupling MIMs with the varactors under them, the cross-coupled pair, the tail with C_S and C_big, and the varactor gate reference with the switch levels (VIDLE, SVDD) to its right. The tank column is mirror-symmetric about its centre line. TANKP and TANKN run on met5 from the pair to the MIM top plates, GP and GN come up the two sides from the reference, and the control and supply lines run on met5 along the outer edges. The pair is interdigitated in ABBA units with a shorted dummy finger at each row end, and the reference's mirrors and input pair are interdigitated or common-centroid. The kit's inverters, gates and delay cells are placed as kit cells with tap cells.

| File | Draws |
|---|---|
| layout/parts.py | transistor rows, poly resistors, MIMs, via stacks and kit cells |
| layout/vco_core.py | pair, varactors, coupling MIMs, placement and routing of the core |
| layout/bank.py | band and trim units with their switches and drivers |
| layout/tail.py | tail mirror, power-down switch, C_big, C_S and its band switch |
| layout/varbias.py | varactor gate reference, wake-up buffer, FC and HOLD paths |
| layout/levels.py | switch idle level VIDLE (follower of the reference) and the drivers' supply SVDD |

Magic writes each poly finger as a transistor of its own, which made the top bench six times slower. `cuyra/fingers.py` joins the fingers of each device into one instance with nf fingers before simulation (doc/notes/extracted-fingers.md), and signoff checks that netlist against the schematic. Only capacitance is extracted. The picture is drawn by `make layout-png`.

## How it is built

| Folder | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit per file |
| layout/ | the gdstk scripts that draw vco_core |
| benches/ | ngspice decks (top, pd, kgain, tailfilter, buf, inductors, seq_cells, pushing, gatenoise, wakebuf), the common harness and the divider-latch load |
| rtl/ | the sequencer in SystemVerilog |
| scripts/, mk/ | synthesis to sky130_fd_sc_hd, the SPICE netlist writer, and the make targets for the crossings and the long run |
| cuyra/ | measurement code, the trim search (cover bench), the oxide bench over every device on the tank and S, the top bench's post-processing, the finger joining of the extracted core and the gm/ID characterisation |
| char/tables/ | gm/ID tables written by `make gmid` (committed with their generator) |
| tests/ | pytest tests; inputs the project writes go in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (the whole VCO, the drawn core), the locked limits and the open items |
| crossings/ | the configuration of the crossing corners that `make crossings` runs outside CI |
| doc/ | the design review table, the crossing and long-run records, and short notes on each design failure met |

Two sweeps are too long for CI and are make targets. `make crossings` runs each block's shortest benches at the corners that cross the specification's ranges (record in doc/crossings.md), and `make longrun` runs the top bench's wake-up run to 2.5 us (record in doc/longrun.md).

The sequencer netlist (`build/seq/vco_seq.spice`) is generated by `make seq` from the RTL and is not committed.
