# Tail current 32% low after the fast charge

In the first top runs the tail current 80 to 120 ns after FC fell was 32% below the settled run's.

Cause: two faults. The NMOS switch from the replica to VG sat with its source near 0.9 V, so it was slow and VG was still 60 mV short when FC fell. And the regular-threshold PMOS mirror needed 1.1 to 1.36 V of VSG, which left the current copy at 0.68 V of VDS against the diode's 0.95 V, so the replica's current, and its voltage, were low by about 18 mV.

Fix: a transmission gate (NMOS plus low-threshold PMOS) from the replica to VG, and a low-threshold, long-channel PMOS mirror (pfet_01v8_lvt, L = 1 um), whose drain sits near the diode's voltage. tail_settle_pct then read 2.5% (low band) and 2.3% (high band) at tt.

## Later attempts

The first tail_settle numbers above were read while the settled run's operating point sometimes had FC high, which made the settled run replica-driven too. With the sequencer's done flags set at that operating point (checked by the settled_run_valid row), a second fault showed at ss_cold: the NMOS switch that closes the diode's gate to its drain had almost no overdrive, so D charged slowly and the replica copied a low current. A low-threshold PMOS now completes that switch, and the enables of the PMOS mirror moved into its sources, where FCB drives them with the full supply.

Attempts on the replica's own error, read from the top bench on the schematic (`signoff sim signoff/vco.toml top` at tt for attempt 1, `signoff run signoff/vco.toml` for attempts 2 and 3, the command below for attempt 4):

| Attempt | Change | tail_settle_pct |
|---|---|---|
| 1 | regular-threshold PMOS mirror, NMOS switch to VG | 32 at tt |
| 2 | low-threshold, long PMOS mirror, source enables, transmission gate | 5.1 at ss_cold, 2.9 at tt, 9.5 at ff_hot |
| 3 | XMP2 made 2.5% wider than XMP1 to centre the error | 11.6 at ff_hot, 4.9 at tt, 3.5 at ss_cold |
| 4 | HOLD ties VG to the diode past R_F until READY (below) | 1.87 at ss_cold (high band), 0.23 at tt, 1.36 at ff_hot |

Attempts 2 and 3 showed that the error moves by about 15% of tail current between ss_cold and ff_hot, so no fixed ratio can centre it, and the equal widths of attempt 2 were restored. The error comes from the difference between the mirror's drain voltages and the diode's, which changes with the PMOS threshold and the supply.

## Attempt 4: the diode finishes VG during HOLD

Rather than make the replica exact, we let the reference diode itself finish the job. The sequencer's HOLD output is high from FC's fall until READY (about 45 ns). During that time a transmission gate (XMHOLD, XMHOLDP) ties VG to D, the diode's gate, past R_F. VG then settles with C_F against the diode's own 1/gm instead of R_F, and the value it settles to is exactly the one that the settled run has, because it is the same diode. The replica still charges C_F in nanoseconds while FC is high. Its error of -11 to +13 mV at FC's fall now only has to shrink by a factor of about five before READY.

| Corner | 1/gm of the diode | HOLD switch | Time constant on C_F |
|---|---|---|---|
| ss_cold | 2.1 kohm | 0.4 kohm (PMOS alone) | 29 ns |
| ff_hot | about 2 kohm | 0.1 kohm | about 25 ns |

The diode's 1/gm sets the time constant, and it is fixed by the mirror unit (W = 4 um, L = 0.5 um at 100 uA), so a wider switch would not help much. The charging current also passes XMIN between the IREF pin and D, but that only lifts the pin by about 5 mV and does not slow VG. These figures and the release steps below were read from VG, D and IREF in a scratch deck of the bias alone, with the sequencer's cells and the tail and buffer mirrors as its load (kept out of the project, in build/scratch of the bias worktree, on the schematic). Its tail_settle figures agreed with the top bench's within 0.2% of tail current.

A first version with a 16 um PMOS in the switch and no dummies read 1.84% at ss_cold and 1.91% at ff_hot in the low band (`signoff sim -j 2 --out build/signoff/bias/a4_sscold signoff/vco.toml top --corner ss_cold --samples 0`, and a4_ffhot at ff_hot). The switch then took about 1.3 kohm at ss_cold, where its NMOS is off and the PMOS has body effect, so it was widened to 48 um.

When HOLD falls, the switch leaves its channel charge on C_F. With a half-size PMOS dummy the release step was +0.7 to +1.2 mV (+0.4 to +0.7% of tail current, with the switch then on the IREF pin). The dummies on VG (XMHOLDPD, XMHOLDD) turn on one inverter delay after the switch turns off, and the PMOS dummy was widened to 32 um, which brought the step within 0.3 mV at every corner. The switch sits on D and not on the IREF pin for the power-down current (see hold-switch-leakage.md).

Once HOLD is low, the switch has D and VG at the same voltage, so it carries no leakage across R_F, and its off resistance is far above R_F's 167 kohm, so it adds no noise to the filtered gate. What it does add is capacitance from VG to VDDA, mainly the PMOS junctions in their n-well and the inverted dummy's channel. By hand that is about 30 fF against 11.6 pF, so a 10 mV VDDA step moves VG by about 25 uV (0.03% of tail current).

tail_settle_pct from the top bench on the schematic, `signoff sim -j 2 --out build/signoff/bias/a4_top signoff/vco.toml top --corner tt,ss_hot,ss_cold,ff_hot --samples 0`:

| Corner | Low band | High band | t90, low band | t90, high band |
|---|---|---|---|---|
| tt | 0.23% | 0.03% | 23.7 ns | 25.6 ns |
| ss_hot | 1.28% | 0.70% | 31.4 ns | 30.9 ns |
| ss_cold | 1.34% | 1.87% | 30.7 ns | 30.0 ns |
| ff_hot | 1.23% | 1.36% | 19.5 ns | 20.1 ns |

The remaining error is what the diode has not yet removed at READY, so its sign still follows the replica's (low at ss, high at ff_hot). READY comes 44.6 to 56.1 ns after t90 in the same runs (ready_after_swing), and the power-down current at ff_hot stays at 1.41 uA (`signoff sim -j 1 --out build/signoff/bias/a4_pd signoff/vco.toml pd --corner ff_hot --samples 0`).

Over the ten mismatch samples at tt (`signoff sim -j 2 --out build/signoff/bias/a4_mismatch signoff/vco.toml top --corner tt --samples 10`, schematic), tail_settle_mismatch reads at most 2.42%, which meets 3%. That largest figure is not a valid one, though. In sample 3 the settled run came up with FC high in both bands (fc_settled_v = 1.8 V), so the replica drove its VG as well, and the same sample gave startup_mismatch its 95.7 ns. The settled run's flop hints are the cause, and the settled_run_valid row only covers the nominal runs. Without sample 3 the largest figures are 0.73% in the low band (sample 9) and 0.36% in the high band (sample 10). Sample 3 has to be run again once the top deck sets the flops' latches.
