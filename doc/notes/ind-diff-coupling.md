# Tank inductor read 0.67 nH

The first ind_diff model read 0.665 nH differential in `benches/inductors.sp` instead of 2 nH.

Cause: both halves were written from their tank end to the centre tap, so a differential current ran through them in opposite senses and the mutual term subtracted (2 L (1 - k)).

Fix: the second half is written from the centre tap to its tank end, so the flux adds (2 L (1 + k) = 2.0 nH). The inductors bench now also checks Q over both bands.
