# Wake-up buffer kicked VG at READY

The first top run with the new gate reference read tail_settle_pct = 7.34 (low band) and 7.27 (high band) at tt, against 2.9 and 2.2 before, so the tail current 80 to 120 ns after FC fell sat 7% above the settled run's.

Cause: the wake-up buffer's 2 mA tail was a copy of VG with W = 80 um, L = 0.5 um and its enable switch at the source. When the buffer turned off at READY, the gate charge of that device changed by some tens of fC, and VG, which is no longer driven after FC falls, took the step on its 10.8 pF and kept it through R_F C_F.

Fix: the tail copy is short (W = 48 um, L = 0.15 um, about 12 times less gate area for 4 mA) and the enable switch sits above it, so its source stays at VSS. The next top run at tt read tail_settle_pct = 2.42 (low band) and 2.37 (high band).

Command: `signoff sim -j 2 --out build/signoff/varbias signoff/vco.toml top --corner tt --samples 0`, schematic.
