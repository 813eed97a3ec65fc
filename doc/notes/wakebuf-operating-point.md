# Wake-up buffer bench loses its FC phase

The wakebuf bench runs the whole VCO at two operating points, one with FC high and one with HOLD high, and reads the closed-loop response of the wake-up buffer from the reference to VB and DRIVE. It sets the sequencer's state with `.nodeset` on both latches of the fc_done and ready_q flops, with REFCLK held low.

In single runs the FC phase first failed at ss_hot in the low band (`signoff sim -j 8 --out build/c_wb signoff/vco.toml wakebuf --corner tt,ss_hot,ss_cold,ff_hot --samples 0`, schematic): the operating point came out with FC low, the buffer off, DRIVE parked at 0 V and the measure of the -3 dB point empty. More `.nodeset` lines on FC, HOLD and the flops' outputs made that run pass, and every corner then read 0 dB of peaking with 16 to 54 MHz of bandwidth. In the CI run of 2026-12-24 (.ci/run in a clean clone) the same bench lost its FC phase at tt in both bands.

Cause: with REFCLK held, each flop is a latch that is stable in either state, so the operating point has several solutions. ngspice reaches it here only after gmin stepping, which can move the latches away from the `.nodeset` values, and which solution it finds depends on small changes elsewhere in the circuit.

Fix: the bench now also forces FC and HOLD with voltage sources on the sequencer's outputs, which win over its output buffers when the latches come up the other way. FC and HOLD are static in both phases, so the sources change nothing in the AC response. With them every corner reads 0 dB of peaking, with 15 to 49 MHz of bandwidth, on the extracted core (`signoff sim -j 8 --out build/sim/wb signoff/vco.toml wakebuf --corner tt,ss_hot,ss_cold,ff_hot --samples 0`). The row wake_buffer_states now only checks that the bench sets the phases it names.
