# Drawn core 7 to 11% low in frequency

The first extraction of the drawn core put the tank at 2364 MHz in the low band and 2807 MHz in the high band (tailfilter bench, tt, code 1, VTUNE at 0.9 V, `signoff sim -j 2 signoff/vco.toml tailfilter --corner tt --samples 0` on the extracted core, and the same with `--schematic`), against 2549 and 3153 MHz on the schematic. The top bench read in_band_typical at -4.6% and -8.6%, outside the specification's 4%.

Cause: the core's wiring adds about 0.32 pF across the tank in both bands. The largest parts are the pair's drain and gate lines against S and against each other, the tank's met5 over the varactor rows, and the bottom plates of the coupling MIMs to the substrate (GP and GN to VSS, 166 fF each), which sit in series with the couplers. The schematic's estimate for the tank routes was 12 fF a side.

Fix: the fixed MIM XCFIX (0.31 pF differential) was removed, since the wiring now supplies what it did. The tank then resonates at 2561 and 3154 MHz, within 0.5% of the schematic.

The same wiring puts about 0.3 pF more on S, so the S-node resonance fell to 0.94 and 0.90 of twice the tank frequency at tt, at the edge of the tail_filter row. C_S (XCSF) went from 31 x 31 um to 26 x 26 um. Tried in scratch copies of the project with the schematic and the extracted netlist changed together (tailfilter at tt, ss_hot and ff_hot, extracted core), 28 um gave 0.91 to 1.00 and 26 um gave 0.96 to 1.05 over both bands.
