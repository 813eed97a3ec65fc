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
   |  vco_pair: cross-coupled     |
   |  C_S, band-switched          |--S--+
   |  vco_tail: mirror, PD switch,|     | ind_tail 0.5 nH, Q = 8, resonant with C_S at 2 f0
   |  C_big at T                  |--T--+
   +--------------+---------------+
                  | VG, PU
   vco_bias: IREF diode, R_F C_F gate filter, fast-charge replica   <-- FC
   vco_seq (SystemVerilog, kit cells): REFCLK, EN --> PU, FC, READY
```

## Getting started

The project needs the `signoff` command (the sign-off tool installed on the design machines), ngspice, Yosys with read_slang, Python 3.11 and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the list of open items in `signoff/pending`.

```
make typical   # builds the sequencer netlist, runs the whole VCO at tt in both bands
make test      # unit tests, then signoff run on signoff/vco.toml and the open items
```

Both commands set up what they need (a Python environment in `build/venv` from `requirements.txt`). CI runs `.ci/run`, which calls `make test`.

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

All figures below come from one `signoff run signoff/vco.toml` (through `.ci/run`) on 2026-12-23, on the schematic with estimated wire loads. No layout exists yet, so nothing here is extracted, and the phase-noise model is not built, so no figure comes from a model.

| Row | Limit | tt, low band | tt, high band | Worst over corners | Status |
|---|---|---|---|---|---|
| band cover margin | 0 MHz or more | 90.6 MHz | 182.9 MHz | 61.0 MHz (ss_hot, low band) | met |
| phase noise at 1 MHz | -104 dBc/Hz or better | | | | model not built |
| start-up t90 | 100 ns or less | 23.4 ns | 25.2 ns | 31.1 ns (ss_hot, low band) | met |
| start-up t90, 10 mismatch samples | 100 ns or less | | | 32.9 ns (tt, high band) | met |
| loop gain k | 2.5 or more at ss_hot | | | 3.04 (ss_hot, high band) | met |
| buffer swing | 400 mVppd or more | 850 mV | 865 mV | 755 mV (ff_hot, low band) | met |
| supply current | 9 mA or less at tt | 6.76 mA | 5.31 mA | | met |
| power-down current | 2 uA or less at ff_hot | | | 1.41 uA | met |
| frequency at code 1, mid VTUNE | within 4% of centre at tt | +1.51% | +0.48% | | met |
| READY after 90% swing | 0 ns or more | 52.3 ns | 50.5 ns | 44.9 ns (ss_hot, low band) | met |
| envelope ripple | 5% or less | 0.03% | 0.12% | 0.14% (ss_cold, high band) | met |
| model swing agreement | 20% or less | | | | model not built |
| tail current after fast charge (own row) | 3% or less | 2.9% | 2.2% | 9.5% (ff_hot, low band) | open |
| tail filter resonance over 2 f0 (own row) | 0.9 to 1.1 | 1.01 | 1.00 | 0.92 (ss_cold, high band) | met |
| oxide stress (own row) | 1.98 V or less | 1.25 V | 1.25 V | 1.29 V (ss_hot, high band) | met |

The sequencer's bench, reset test and flow, the drawn core and the planted faults are not built yet. `signoff/pending` lists them with every open row, and the run ends SIGNOFF OPEN.

## How it is built

| Folder | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit per file |
| benches/ | ngspice decks (top, pd, kgain, tailfilter, buf, inductors, seq_cells), the common harness and the divider-latch load |
| rtl/ | the sequencer in SystemVerilog |
| scripts/, mk/ | synthesis to sky130_fd_sc_hd and the SPICE netlist writer |
| cuyra/ | measurement code, the trim search (cover bench), the top bench's post-processing and the gm/ID characterisation |
| char/tables/ | gm/ID tables written by `make gmid` (committed with their generator) |
| tests/ | pytest tests; inputs the project writes go in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | the design review table and short notes on each design failure met |

The sequencer netlist (`build/seq/vco_seq.spice`) is generated by `make seq` from the RTL and is not committed.
