# Wake-up at ss_hot: buffer starved and tank stopped during FC

At ss_hot the top bench fails ready_after_swing in the high band (-0.70 ns, t90 = 76.7 ns) and the frequency after READY sits far from the settled run's (run 1 after READY against run 2 from 40 to 70 ns: +1.45% low band, +2.17% high band). At tt the same comparison reads +0.23% and +0.36%, and every locked row of top is met.

A start-up run with the reference nodes probed (ss_hot, low band, schematic) shows two causes:

| Time after EN | REF | VB | gate mean |
|---|---|---|---|
| 20 ns | 0.64 V | 0.02 V | 0.03 V |
| 30 ns | 1.12 V | 0.58 V | 0.31 V |
| 50 ns | 1.16 V | 1.03 V | 0.71 V |
| 80 ns (after READY) | 1.17 V | 1.13 V | 0.95 V |

1. The wake-up buffer has an NMOS input pair at REF (1.15 V at ss_hot). Its tail node sits at REF less one VGS of the pair, which leaves the 4 mA tail source almost no VDS on a 1.62 V supply, and while REF is still rising it has none. The buffer then slews at a fraction of its current and the gates are still 0.2 V low at READY.
2. The two precharge paths meet at DRIVE and load the tank differentially. At ss_hot the tank stops oscillating during FC with 250 ohm paths and still with 600 ohm paths (envelope below 1 mV from 5 to 25 ns), and it starts again from numerical residue when FC falls. With no noise in the transient this is what the start-up bench warned about. The hold paths then load the high-band tank enough that the swing steps by 6% at READY, so 90% of the final swing comes after READY.

The first of these was fixed, the second only in part (see below). Likely fixes at the time were: a PMOS-input or folded buffer (or a source follower with a matched level shift) that keeps its tail in saturation at 1.62 V, and a precharge that charges the gates through current sources rather than resistors, so that it has a high differential impedance and does not damp the tank.

Commands: `signoff sim -j 2 --out build/signoff/varbias/top_ss_hot signoff/vco.toml top --corner ss_hot --samples 0` and a copy of top's run 1 with v(xdut.xcore.xbank.gp), gn, vb and xvb.ref saved (not committed).

## Attempts on the wake-up frequency

A start-up run with the reference nodes probed at ss_cold in the high band (a copy of top's run 1, not committed) showed where the time goes. VG reaches 92% of its value about 20 ns after EN. The reference node REF was charged by 50 uA into about 0.7 pF of diodes and buffer input, so it reached its value only near 35 ns, after FC had fallen. VB then lagged the buffer's output while it fed the hold paths, and the gates were still about 0.2 V low at READY. The settled swing is taken with the gates on VB, so 90% of it came only at READY (t90 = 76.6 ns, ready_after_swing -0.57 ns).

Each attempt below was read from `signoff sim -j 4 --out build/c_top signoff/vco.toml top --corner tt,ss_hot,ss_cold,ff_hot --samples 0` on the schematic. The figures are wake_frequency (run 1 from READY against the settled run, %) and the least ready_after_swing.

| Attempt | Change | tt (low, high) | ss_hot | ss_cold | ff_hot | ready_after_swing |
|---|---|---|---|---|---|---|
| 1 | first wake-up circuit (50 uA reference, buffer with an nfet_01v8 input pair, 600 ohm precharge) | 0.33, 0.44 | 1.53, 2.28 | 2.10, 3.09 | -0.05, -0.05 | -0.57 ns (ss_cold, high band) |
| 2 | reference at 100 uA, small low-threshold input pair (REF sees 0.13 pF), buffer feedback taken from VB, 300 ohm precharge | 0.13, 0.16 | 0.89, 1.31 | 1.30, 1.92 | -0.08, -0.10 | 18.9 ns |
| 3 | as 2, with the feedback back on DRIVE | 0.20, 0.27 | 1.25, 1.84 | 1.70, 2.51 | -0.08, -0.10 | 16.7 ns |
| 4 | as 3, with 150 ohm precharge switches | 0.14, 0.18 | 1.07, 1.57 | 1.57, 2.33 | -0.08, -0.10 | 18.5 ns |

Attempt 2 was dropped because the wake-up buffer's output peaked by 6.5 dB near 500 MHz with HOLD high (closed-loop response from REF, AC run at tt). With the feedback from VB the switch and the 7.2 pF of the filter sit inside the loop.

Attempt 4 was dropped as well. With its larger precharge switches the gatenoise bench read 23.9 nV/rtHz on each gate at ff_hot, against 3.9 nV/rtHz with the switches of attempt 3 (`signoff sim -j 1 --out build/gn signoff/vco.toml gatenoise --corner ff_hot --samples 0`, schematic). Doubling either the NMOS or the PMOS half alone gave the same 23.9 nV/rtHz, while the operating point of the gates, VB and DRIVE did not move, so we had not found the cause. The same 23.9 nV/rtHz came back later in the model bench from a numerical fault of the sparse solver's pivoting, which `.options pivrel=0.1` removes (doc/notes/noise-pivoting.md), so this figure was probably not the circuit's either. Attempt 4 was not run again. The circuit keeps attempt 3, whose buffer shows no peaking at any corner (wakebuf bench).

At tt and ff_hot the row is met. At the slow corners the whole chain waits for VG, and the gates get only the HOLD phase (about 17 ns time constant for 44 ns) to close an error of several hundred millivolts. A hold path strong enough to finish in time loads the tank by about 10%, so the swing would step past 90% at READY. The fix needs the reference to settle well inside FC at ss, for example a reference current taken from the diode's unfiltered gate, or a faster VG fast charge. The rows wake_frequency and wake_frequency_mismatch stay open.
