# Supply pushing of -250 to -724 MHz/V

The pushing bench (benches/pushing.sp) reads the frequency at code 1 with VTUNE held at 0.9 V in two settled runs, with VDDA 25 mV below and above vdd. The supply_pushing row allows 100 MHz/V either way, and every corner misses it by a wide margin (schematic, `signoff sim -j 2 --out build/signoff/bias/push_tt signoff/vco.toml pushing --corner tt --samples 0` and the same with `--out build/signoff/bias/push_corners --corner ss_hot,ss_cold,ff_hot`):

| Corner | Pushing, low band | Pushing, high band | Kick, low band | Kick, high band |
|---|---|---|---|---|
| tt | -384 MHz/V | -724 MHz/V | -2.38 MHz | -3.74 MHz |
| ss_hot | -282 MHz/V | -531 MHz/V | -2.53 MHz | -4.31 MHz |
| ss_cold | -250 MHz/V | -487 MHz/V | -2.80 MHz | -4.80 MHz |
| ff_hot | -375 MHz/V | -693 MHz/V | -0.83 MHz | -1.00 MHz |

Cause: the varactor gates are biased at 0.83 VDDA by the divider in vco_capbank, while VTUNE comes from a loop filter referred to VSS. A slow rise of VDDA raises the gates against their channels and lowers the frequency. This is finding 9 of the design review, which read -433 MHz/V from 1.80 to 1.85 V at tt in the low band. The bench reads -384 MHz/V there from 1.775 to 1.825 V.

Fix: the gate bias is to come from a reference referred to VSS and made from IREF. That change is being made in vco_capbank outside this branch, and the row stays failed until it is merged.

The kick is the frequency change over the 10 ns after a 10 mV step of VDDA at 105 ns, about 30 ns after READY. It is stated and not limited. It comes from the coupling capacitors, which carry the tank's common mode (VDDA) onto the gates faster than the gate resistors can pull them back, so it stays after the slow pushing is fixed. Note that the present divider opens in power-down and wakes the gates at VDDA, so at 85 to 116 ns they are still far above their bias (the low band runs near 2393 MHz at tt, against about 2540 MHz settled). The varactors then sit where their C-V curve is flatter, which is why the kick reads below ten times the slow pushing, most of all at ff_hot. It should be read again once the gates are precharged at wake-up.

## Reading the bench

Two first readings of the bench were wrong, and both are worth knowing for any bench that reads frequency from a settled run.

The slow runs first read the frequency 10 ns after starting from the operating point, with the gates at VB. The gates then sit off their bias by what the varactors rectify at once, and that offset changes steeply with the bias (-41 mV at 1.775 V and about 0 at 1.825 V, tt, low band). The bench read -766 MHz/V at tt in the low band and -1449 MHz/V in the high band. Each slow run now has an offset pass, as in the top deck, that starts the gates where they sit on VB while oscillating.

The second slow run also came up with FC high now and then. A `.nodeset` on the outputs of the fc_done and ready_q flops decided their state in only some operating points (in two sweeps over five supply values, one and then two of them came up with FC high). The bench now sets both latches of both flops with `.ic`, as the top deck does, and refuses to print a pushing figure when FC or HOLD rises in a slow run.
