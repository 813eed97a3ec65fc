# cuyra-tank

A dual-band NMOS LC VCO on SKY130 for the serializer clock of a burst-mode optical line terminal. It covers 2.40 to 2.60 GHz (BAND = 0) and 3.00 to 3.25 GHz (BAND = 1), sleeps between bursts and must reach 90% of its swing within 100 ns of EN. A tail inductor resonates with the capacitance at the pair's common source at twice the oscillation frequency, so bias noise near 2 f0 cannot fold into phase noise. The capacitance at that node switches with BAND, so the filter follows 2 f0 in both bands.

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
                  | VG, PU, FC, HOLD
   vco_bias: IREF diode, R_F C_F gate filter, fast-charge replica, HOLD bypass of R_F
   vco_seq (SystemVerilog, kit cells): REFCLK, EN --> PU, FC, HOLD, READY
```

The varactor gates are AC coupled to the tank and biased from a reference referred to VSS (two diode-connected nfet_01v8 fed by a copy of IREF, 1.24 V at tt) through 0.5 Mohm each, so slow supply changes do not move the frequency and the gate network adds little noise. Waking up takes three phases. While FC is high (3 REFCLK cycles after EN), the fast-charge replica drives VG, and a unity-gain wake-up buffer copies the reference onto the filter node VB and onto both gates. While HOLD is high (from FC's fall to READY, 7 more cycles), the IREF diode finishes VG past R_F and the gates are held on VB through about 1.6 kohm. When READY rises every node that sets the frequency or the swing is at its running value and left to its own filter.

## Getting started

The project needs the `signoff` command (the sign-off tool installed on the design machines), ngspice, Yosys with read_slang, Magic, netgen, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (CI takes /opt/orfs/flow when it is unset), Python 3.11 and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the list of open items in `signoff/pending`.

```
make typical   # builds the sequencer netlist and the drawn core, runs the whole VCO at tt in both bands
make test      # unit tests, then signoff run on signoff/vco_core.toml and signoff/vco.toml, and the open items
```

Both commands set up what they need (a Python environment in `build/venv` from `requirements.txt`, the sequencer netlist, the core's GDS and its extracted netlist). CI runs `.ci/run`, which calls `make test`.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.62 to 1.98 V | core, buffer and bias |
| VDDD | supply | equal to VDDA | sequencer |
| VSS | supply | 0 V | ground and substrate |
| EN | in | CMOS | 1 runs, 0 powers down; asynchronous to REFCLK |
| REFCLK | in | CMOS | 156.25 MHz, keeps running in power-down |
| IREF | in | about 1.0 V at tt | 100 uA sourced into the pin; open in power-down |
| BAND | in | CMOS | 0 selects 2.40 to 2.60 GHz, 1 selects 3.00 to 3.25 GHz |
| TRIM1, TRIM0 | in | CMOS | binary code n adds n trim units (code 1 is nominal) |
| VTUNE | in | 0.2 V to VDDA - 0.2 V | varactor control |
| OUTP, OUTN | out | CML | differential clock into a CML divider's clock pair |
| READY | out | CMOS | 1 once the swing has settled |

EN must be held low for at least 1 ns after VDDD is valid. The sequencer's flip-flops are reset only while EN is low, and a part powered up with EN already high can raise READY before the bias has settled.

The IREF pin sits at the gate voltage of the mirror unit (one nfet_01v8 of W = 4 um, L = 0.5 um at 100 uA), about 0.95 V at tt and up to 1.05 V at ss_cold, not the 0.7 V first planned. The source feeding it needs that much compliance.

## Results

All figures below come from `signoff run signoff/vco.toml` and `signoff run signoff/vco_core.toml` through `.ci/run` in a clean clone on 2026-12-24, at commit 907b9f0 (CI took 1796 s on 8 cores), and again at commits 75daf16 (1512 s) and a3e3cdb (1669 s) with every figure the same. vco_core is simulated from its layout (Magic's extraction, capacitance only, fingers joined as described under Layout), and the other blocks (bias, buffer, sequencer, inductor models) from their schematics with the wire-load estimates of the routes between blocks in blocks/vco_top.spice. Rows marked (*) are newer than those runs: they come from `signoff sim signoff/vco.toml model kgain --corner tt,ss_hot,ss_cold,ff_hot --samples 0` and `signoff sim signoff/vco.toml seq_flow seq_tb seq_reset --corner tt` on 2026-12-24, and the whole sign-off has not been run with them yet. The phase noise is the model's (cuyra/phase_noise.py), fed by .ac and .noise runs of the extracted core at each corner, and ngspice has no periodic noise analysis, so it is an estimate from .noise. Rows marked "own" are the project's.

| Row | Limit | tt, low band | tt, high band | Worst over corners | Status |
|---|---|---|---|---|---|
| band cover margin | 0 MHz or more | 32.7 MHz | 183.8 MHz | 32.7 MHz (tt, low band) | met |
| phase noise at 1 MHz (model, estimate from .noise) | -104 dBc/Hz or better | -116.5 dBc/Hz | -112.0 dBc/Hz | -112.0 dBc/Hz (tt, high band) | met (*) |
| start-up t90 | 100 ns or less | 31.8 ns | 31.8 ns | 49.1 ns (ss_cold, high band) | met |
| start-up t90, 10 mismatch samples | 100 ns or less | | | 31.9 ns (tt, high band, sample 8) | met |
| loop gain k | 2.5 or more at ss_hot | | | 2.65 (ss_hot, high band) | met |
| buffer swing | 400 mVppd or more | 835 mV | 838 mV | 742 mV (ff_hot, low band) | met |
| buffer swing, 10 mismatch samples | 400 mVppd or more | | | 810 mV (tt, low band, sample 5) | met |
| supply current | 9 mA or less at tt | 6.93 mA | 5.49 mA | | met |
| power-down current | 2 uA or less at ff_hot | | | 1.60 uA | met |
| frequency at code 1, mid VTUNE | within 4% of centre at tt | +3.48% | +2.93% | | met |
| READY after 90% swing | 0 ns or more | 43.9 ns | 43.9 ns | 26.9 ns (ss_cold, high band) | met |
| envelope ripple | 5% or less | 0.04% | 0.15% | 0.15% (tt, high band) | met |
| model swing agreement | 20% or less | 23.3% | 25.4% | 27.0% (ss_cold, high band) | open (*) |
| sequencer bench failures | 0 | 0 | | | met (*) |
| sequencer outputs unknown after reset | 0 | 0 | | | met (*) |
| sequencer routing violations (stock flow) | 0 | 0 | | | met (*) |
| sequencer slack, slow and fast corners (5% derate) | 0 ns or more | 0.559 ns, 0.098 ns | | | met (*) |
| EN to READY (own) | 100 ns or less | 75.7 ns | 75.7 ns | 76.0 ns (ss_cold, high band) | met |
| tail current after fast charge (own) | 3% or less | 0.18% | 0.41% | 1.73% (ff_hot, high band) | met |
| tail current after fast charge, mismatch (own) | 3% or less | | | 1.07% (tt, low band, sample 2) | met |
| tail filter resonance over 2 f0 (own) | 0.9 to 1.1 | 1.01 | 1.01 | 0.96 (ss_hot, high band) to 1.05 (ff_hot, high band) | met |
| the same, core and inductors alone (own, vco_core) | 0.9 to 1.1 | 1.01 | 1.02 | 0.98 (ss_hot, low band) to 1.05 (ff_hot, high band) | met |
| oxide stress (own) | 1.98 V or less | 1.23 V | 1.23 V | 1.26 V (ss_hot, high band) | met |
| frequency after READY against settled (own) | within 0.2% | +0.27% | +0.38% | +3.03% (ss_cold, high band) | open |
| frequency after READY, mismatch (own) | within 0.2% | | | +0.40% (tt, high band, sample 4) | open |
| supply pushing, slow (own) | within 100 MHz/V | +10 MHz/V | +24 MHz/V | -44 MHz/V (ss_cold, high band) | met |
| frequency kick of a 10 mV VDDA step after READY | stated | -1.52 MHz | -2.43 MHz | -2.43 MHz (tt, high band) | stated |
| gate noise at 1 MHz, each varactor gate (own) | 4 nV/rtHz or less | 2.83 nV/rtHz | 2.83 nV/rtHz | 3.60 nV/rtHz (ff_hot) | met |
| varactor reference headroom (own) | 0.25 V or more | 0.56 V | 0.56 V | 0.27 V (ss_cold) | met |
| wake-up buffer peaking (own) | 1 dB or less | 0 dB | 0 dB | 0 dB (every corner) | met |

Drawing the core added about 0.32 pF across the tank and 0.3 pF on S, so the fixed tank MIM was removed and C_S made smaller (doc/notes/tank-wiring-capacitance.md). The frequency after READY misses at every corner but ff_hot because the reference settles only after FC falls at the slow corners (doc/notes/varbias-ss-hot-wake.md, four attempts). It stays open in `signoff/pending` with the model's swing agreement (doc/notes/model-swing.md), the datasheet and the long run's claim, and the vco run ends SIGNOFF OPEN. signoff/vco_core.toml (DRC, LVS, the core-alone row, the layout fault and the tail's BAND slip) ends SIGNOFF PASS. That BAND slip is planted in vco_core's schematic, and since the core is simulated from its layout the loop_gain row of signoff/vco.toml no longer gets a figure under it, so that entry is a listed miss in signoff/pending. The buffer's power-down pull-up on the wrong rail is caught by powerdown_current. The 2.5 us run is recorded in doc/longrun.md.

## Phase-noise model

`cuyra/phase_noise.py` is the noise-factor analysis of Tasic, Serdijn and Long, "Spectral Analysis of Phase Noise in Bipolar LC-Oscillators" (Section IV, directly coupled case of Section IV-G), with MOS channel noise in place of shot noise. The model bench (`cuyra/model.py`) simulates at the corner it is called at: R_TK and C_TOT from an AC run of the whole VCO's tank at its operating point, gm from the pair copy's DC transfer (benches/pair_copy.spice, shared with kgain), the pair's drain noise at f0, the tail's noise current into a pinned common source at 2, 4 and 6 f0, and the varactor gates' noise at 1 MHz, all from .noise with the sparse solver. L = 4kT G_TK F |Z|^2 / v_S^2 with F = 1 + F_pair + F_tail, plus the FM term K^2 S_vg / (2 df^2) of the gate network, where K is the steepest slope of the code's small-signal tuning curve. It takes the worst of every trim code at both VTUNE ends.

| Figure (worst point) | tt, low band | tt, high band |
|---|---|---|
| pn_dbc, all four terms | -116.5 dBc/Hz | -112.0 dBc/Hz |
| three terms (tank, pair, tail) | -120.9 dBc/Hz | -117.6 dBc/Hz |
| FM term of the gate network | -118.5 dBc/Hz | -113.3 dBc/Hz |
| F_pair, F_tail | 1.34, 1.24 | 1.26, 0.72 |
| K_VCO, steepest over the codes | 838 MHz/V | 1518 MHz/V |
| swing_err_pct | 23.3% | 25.4% |

The worst phase noise over the four corners is -112.0 dBc/Hz (tt, high band), from the run named above the results table. The FM term of the gate network is the largest single term in the high band.

## Layout

vco_core is drawn by `layout/vco_core.py` with gdstk and checked by signoff with Magic and netgen (LVS) and with both the KLayout deck and Magic's full rules (DRC). `make layout` writes `build/gds/vco_core.gds` and the netlist that the benches simulate. The core measures 195.5 um by 420.8 um (82,603 um², the figure vco_core.area_um2 of `signoff run signoff/vco_core.toml`).

![vco_core layout](doc/vco_core_layout.png)

From the top, the core holds the switched band and trim units, the coupling MIMs with the varactors under them, the cross-coupled pair, the tail with C_S and C_big, and the varactor gate reference. The tank column is mirror-symmetric about its centre line. TANKP and TANKN run on met5 from the pair to the MIM top plates, GP and GN come up the two sides from the reference, and the control and supply lines run on met5 along the outer edges. The pair is interdigitated in ABBA units with a shorted dummy finger at each row end, and the reference's mirrors and input pair are interdigitated or common-centroid. The kit's inverters, gates and delay cells are placed as kit cells with tap cells.

| File | Draws |
|---|---|
| layout/parts.py | transistor rows, poly resistors, MIMs, via stacks and kit cells |
| layout/vco_core.py | pair, varactors, coupling MIMs, placement and routing of the core |
| layout/bank.py | band and trim units with their switches and drivers |
| layout/tail.py | tail mirror, power-down switch, C_big, C_S and its band switch |
| layout/varbias.py | varactor gate reference, wake-up buffer, FC and HOLD paths |

Magic writes each poly finger as a transistor of its own, which made the top bench six times slower. `cuyra/fingers.py` joins the fingers of each device into one instance with nf fingers before simulation (doc/notes/extracted-fingers.md), and signoff checks that netlist against the schematic. Only capacitance is extracted. The picture is drawn by `make layout-png`.

## How it is built

| Folder | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit per file |
| layout/ | the gdstk scripts that draw vco_core |
| benches/ | ngspice decks (top, pd, kgain, tailfilter, buf, inductors, seq_cells, pushing, gatenoise, wakebuf), the common harness and the divider-latch load |
| rtl/ | the sequencer in SystemVerilog |
| scripts/, mk/ | synthesis to sky130_fd_sc_hd, the SPICE netlist writer, and the make targets for the crossings and the long run |
| cuyra/ | measurement code, the trim search (cover bench), the top bench's post-processing, the finger joining of the extracted core and the gm/ID characterisation |
| char/tables/ | gm/ID tables written by `make gmid` (committed with their generator) |
| tests/ | pytest tests; inputs the project writes go in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (the whole VCO, the drawn core), the locked limits and the open items |
| crossings/ | the configuration of the crossing corners that `make crossings` runs outside CI |
| doc/ | the design review table, the crossing and long-run records, and short notes on each design failure met |

Two sweeps are too long for CI and are make targets. `make crossings` runs each block's shortest benches at the corners that cross the specification's ranges (record in doc/crossings.md), and `make longrun` runs the top bench with a 2.5 us settled run (record in doc/longrun.md).

The sequencer netlist (`build/seq/vco_seq.spice`) is generated by `make seq` from the RTL and is not committed.
