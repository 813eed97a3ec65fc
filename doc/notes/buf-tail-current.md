# Buffer tail current at the low edge of its range

With 16 mirror units (W=64 L=0.5 nf=32) the buffer drew 1.50 mA at ss_hot and 1.55 mA at tt in benches/buf.sp, against a target of 1.5 to 2 mA.

The cause is the mirror's drain voltage. T sits at 0.4 to 0.9 V, below the reference diode's VDS of about 0.95 V, so each unit carries a few percent less than 100 uA.

The mirror was raised to 18 units (W=72 nf=36). The bench now gives 1.72 to 1.79 mA across tt, ss_hot, ss_cold and ff_hot.
