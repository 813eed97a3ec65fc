# Tail filter resonance read wrongly, then sat 35% high

The tailfilter bench first took the peak of |Z| at node S. With the pair biased, S sees about 1/(2 gm), near 15 ohm, and the tank's common-mode resonance, so the peak was shallow and fell at 7.4 GHz for no clear reason.

Fix of the measurement: the resonance is now the rising zero of the susceptance at S (from inductive to capacitive), with the pair at its operating point and every load present.

That measurement then gave 1.33 times 2 f0 in the low band and 1.25 in the high band. The capacitance at S had been sized from hand estimates that left out the pair's path to the tank's common mode, and the 60 um band switch added about 10 ohm in series with the band capacitor. The fixed C_S went to 2.0 pF, the band part to 1.8 pF with a 240 um switch, and the bench read 0.99 (low band) and 0.98 (high band) at tt.

That biased reading turned out to be the wrong one. While the VCO oscillates the pair's sources see the filter alone, and with the pair off the filter sized that way resonated at 0.90 of 2 f0 in the low band and 0.875 in the high band, so the pair drew 3.55 mA of 2 f0 current through S at tt and the model's swing missed by up to 27% (doc/notes/model-swing.md). The benches now read S with the core powered down, and C_S is 0.54 pF fixed plus 1.2 pF switched, which reads 1.044 and 1.046 at tt.
