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

## Attempts after the review of the drawn core

A 1.2 us wake-up run of the drawn core showed the gates 29 mV (tt) to 160 mV (ss_cold) short of their running value at READY, and VB then dragged down by the gates over microseconds. We probed the wake-up nodes with a copy of top.sp that also writes REF, DRIVE, VB, HPP, VG and the buffer's tail (a scratch configuration beside signoff/vco.toml, run as `signoff sim -j 4 --schematic --out build/dev/eN build/dev/dev.toml topdev --corner ... --at band=0,1 --samples 0`, schematic, not committed). At tt in the high band the buffer's output was still slewing when FC fell (VB 0.57 V and the gates 0.59 V at 20 to 30 ns against 1.24 V), because its tail and the reference current were both mirrored from VG, which itself takes about 20 ns to come up.

| Attempt | Change | tt, high band | ss_cold, low, high | ss_hot, low, high | ff_hot, high band |
|---|---|---|---|---|---|
| 5 | reference current and buffer tail mirrored from VGD, the IREF diode's own gate ahead of R_F, which is up within a few ns of EN | +0.14% | +0.63, +1.07% | not run | not run |
| 6 | as 5, with VB tied to REF during HOLD instead of to the buffer | +0.25% | +0.65, +1.09% | not run | not run |
| 7 | as 5, with a booster that runs four more units of current into four more units of diodes during the wake-up, so REF keeps its level but is five times as stiff, VB tied to it during HOLD, and the buffer on VB during FC only | +0.13% | not run, +0.54% | not run | +0.15% |
| 8 | as 7, with the buffer's tail doubled to about 8 mA | +0.13% | 0.00, -0.05% | +0.36, +0.64% | +0.12% |

Three effects remain, each seen in the probed nodes:

1. The buffer is a five-transistor OTA in unity gain. Its output sits near REF, so the output-side PMOS has only VDDA less REF across it (0.27 V at ss_cold) while the diode side has a whole VSG (0.69 V). The low-threshold PMOS at L = 0.5 um has a gm/gds of only about 15, so the two sides carry currents 20% apart. A DC deck of the buffer alone read DRIVE 40 mV below REF at ss_cold and 44 mV above it at ff_hot, and neither longer channels nor less current nor a cascode biased from MID or from the buffer's tail brought that under 15 mV at every corner. This is why attempt 7 takes VB from the reference during HOLD.
2. While FC is high the tank already oscillates in the high band, and the precharge switches sit on the gates, whose channel rides the full gate swing. They rectify it and hold the gates' mean 30 to 90 mV below DRIVE. The hold path does not add such an offset because its switch sits at VB: with HOLD forced high in a settled oscillation the gates sat 0.2 to 0.4 mV under VB.
3. HOLD has 44 ns to pull the gates the rest of the way through about 1.6 kohm, a 17 ns time constant at tt and about 30 ns at ss_hot. Halving the hold resistor (XRHP and XRHN at L = 1 um) lowered the swing under HOLD below 90% of the final one, so t90 moved to READY at every corner (ready_after_swing -0.7 to -1.1 ns), and it was taken back.

Attempt 8 is the circuit now. At ss_hot the gates still sit about 20 mV under their running value at READY in both bands, so wake_frequency stays open there. At ss_cold the gates are 22 mV short as well, but the settled run's own gates sit 26 mV under VB there (gp_final 1.321 V against VB 1.347 V), so the row reads near zero. That reference is itself part of the long run's question (doc/notes/longrun-gates-above-vb.md).

## Attempt 9

The third effect above suggested a stronger hold path that lets go before READY, so that the swing it damps can grow back before READY is judged. The sequencer got a third flag that drops HOLD one REFCLK cycle (6.4 ns) before READY rises, and XRHP and XRHN were shortened to L = 1 um (about 800 ohm), redrawn and extracted (DRC and LVS clean). The top bench's decks took the renamed flops. Runs: `signoff sim -j 2 signoff/vco.toml top --corner ss_hot --samples 0`, and the same at ss_cold, extracted core, on a scratch copy of commit 804b861.

| Corner | wake_frequency (low, high band) | startup_stretch (at most 40 ns) |
|---|---|---|
| ss_hot | +0.375, +0.538% (attempt 8: +0.39, +0.57%) | 35.1, 44.4 ns |
| ss_cold | +0.587, +0.844% (attempt 8: met) | 49.2, 70.3 ns |

The shorter HOLD gave the gates less time than the stronger path gained, and the 800 ohm paths slowed the start-up in the high band. It was taken back, and the circuit keeps attempt 8.

## Attempt 10

If the precharge switches' rectification came from their NMOS halves being weaker than the PMOS halves at ss_hot (the NMOS sees only VDDA less DRIVE, about 0.4 V, on its gate), a low-threshold NMOS half would balance them. XMFPN and XMFNN were made nfet_01v8_lvt at the same size, redrawn and extracted (DRC and LVS clean), on a scratch copy of commit 5d34e71. `signoff sim -j 2 signoff/vco.toml top --corner ss_hot --samples 0` read wake_frequency +0.36% (low band) and +0.52% (high band), against +0.39 and +0.57% without it, with t90 34.3 ns and tail_settle 1.6%. At ff_hot it read +0.065 and +0.073%. So most of the offset at ss_hot does not come from the switches' imbalance, and the change was taken back.

