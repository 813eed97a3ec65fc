# Code 1 at mid VTUNE ran 5 to 6% fast with the gate at 1.2 V

With the new reference and the old bank, the top bench at tt read fcentre_err_pct = +5.34 (low band, 2633 MHz) and +6.32 (high band, 3322 MHz), against the 4% limit. The gates then sat at 1.27 V.

Cause: the varactor's channel is on VTUNE and its bulk on VSS, so it inverts only while VTUNE is at least a body-affected threshold below the gate. With the gate at 1.2 to 1.27 V that edge sits near VTUNE = 0.7 V, and mid VTUNE (0.9 V) already lands on the flat top of the curve. The small-signal tuning curve (code 1, low band, tt, AC resonance of the tank) shows it:

| VTUNE | 0.2 V | 0.5 V | 0.9 V | 1.2 V | 1.6 V |
|---|---|---|---|---|---|
| f0 | 2287 MHz | 2362 MHz | 2619 MHz | 2633 MHz | 2634 MHz |

We tried the varactor's bulk on VTUNE (an isolated p-well). The edge then moves up, but above VTUNE = 1.2 V the gate is below the bulk and the device accumulates, so the curve turns back (2570 MHz at 1.2 V, 2508 MHz at 1.6 V). A curve that is not monotonic can't be used in a loop, so the bulk stays on VSS. The gate level itself can't rise much: the reference spreads by about +0.1 V from tt to ss_cold, and 0.25 V of headroom at 1.62 V allows 1.37 V there.

First fix: the fixed MIM grew from 0.30 to 0.38 pF differential. The top bench at tt then read +2.29% (low band) and +1.77% (high band). Code 1 no longer reached the top of the low band (2590 MHz at VTUNE = 1.6 V), code 0 covered it at tt (2313 to 2664 MHz, margin 63.8 MHz), but at ss_hot code 0 topped out at 2558 MHz and the cover bench read -41.7 MHz.

Second fix: because mid VTUNE sits so close to the top of each code's range, the codes themselves must reach further. Each trim unit grew from 0.11 to 0.145 pF differential (3.6% steps in the low band), and the fixed MIM went back to 0.31 pF. The cover bench at ss_hot then read 16.3 MHz (low band, code 0 from 2288 to 2616 MHz) and 142.4 MHz (high band). The 25 MHz budget at ss_hot and the 1.5% budget at tt pull against each other with this curve, and neither is met.

Commands: `signoff sim -j 2 --out build/signoff/varbias signoff/vco.toml top --corner tt --samples 0` and the same with `cover`, schematic. The table comes from an AC sweep of the tailfilter deck's operating point with VTUNE stepped.

With the committed bank the cover bench reads, low band and high band: 43.0 and 187.4 MHz at tt, 16.3 and 142.4 MHz at ss_hot, 23.0 and 155.6 MHz at ss_cold, 35.1 and 123.2 MHz at ff_hot. The top bench at tt reads fcentre_err_pct = +3.47 and +3.52, and kgain at ss_hot reads k = 2.91 and 2.71.
