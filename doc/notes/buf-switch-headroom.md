# Power-down switch left the tail mirror near triode

At ss_cold the operating point of benches/buf.sp put the pair's sources at 0.58 V and T at 0.39 V. The power-down switch (W=20 L=0.15) dropped 0.2 V, because its source rises with T and it carries the whole tail current at a gate drive of only 1.62 V. That left the mirror with little more than its saturation voltage.

The switch was widened to W=40 nf=20. T is now 0.47 V at ss_cold. The added capacitance sits at a common-mode node.
