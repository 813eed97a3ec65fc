# Tail current 32% low after the fast charge

In the first top runs the tail current 80 to 120 ns after FC fell was 32% below the settled run's.

Cause: two faults. The NMOS switch from the replica to VG sat with its source near 0.9 V, so it was slow and VG was still 60 mV short when FC fell. And the regular-threshold PMOS mirror needed 1.1 to 1.36 V of VSG, which left the current copy at 0.68 V of VDS against the diode's 0.95 V, so the replica's current, and its voltage, were low by about 18 mV.

Fix: a transmission gate (NMOS plus low-threshold PMOS) from the replica to VG, and a low-threshold, long-channel PMOS mirror (pfet_01v8_lvt, L = 1 um), whose drain sits near the diode's voltage. tail_settle_pct then read 2.5% (low band) and 2.3% (high band) at tt.

## Later attempts

The first tail_settle numbers above were read while the settled run's operating point sometimes had FC high, which made the settled run replica-driven too. With the sequencer's done flags set at that operating point (checked by the settled_run_valid row), a second fault showed at ss_cold: the NMOS switch that closes the diode's gate to its drain had almost no overdrive, so D charged slowly and the replica copied a low current. A low-threshold PMOS now completes that switch, and the enables of the PMOS mirror moved into its sources, where FCB drives them with the full supply.

Attempts on the replica's own error, read from the top bench on the schematic (`signoff sim signoff/vco.toml top` at tt for attempt 1, `signoff run signoff/vco.toml` for attempts 2 and 3):

| Attempt | Change | tail_settle_pct |
|---|---|---|
| 1 | regular-threshold PMOS mirror, NMOS switch to VG | 32 at tt |
| 2 | low-threshold, long PMOS mirror, source enables, transmission gate | 5.1 at ss_cold, 2.9 at tt, 9.5 at ff_hot |
| 3 | XMP2 made 2.5% wider than XMP1 to centre the error | 11.6 at ff_hot, 4.9 at tt, 3.5 at ss_cold |

Attempts 2 and 3 showed that the error moves by about 15% of tail current between ss_cold and ff_hot, so no fixed ratio can centre it, and the equal widths of attempt 2 were restored. The error comes from the difference between the mirror's drain voltages and the diode's, which changes with the PMOS threshold and the supply. A cascoded or amplifier-regulated replica is the likely fix. The row stays open, and start-up (t90) meets 100 ns at every corner with this error.
