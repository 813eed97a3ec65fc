# compose read a list of numbers as a subtraction

The first wakebuf deck kept its worst peaking with `compose peaks values $peak_worst $&peak_vb $&peak_drive` and `vecmax`. At tt it printed peaking_db = -102.72 where every reading was near -0.7 dB.

Cause: ngspice parses the values of `compose` as an expression, so a negative number after a space is taken as a minus sign, and "-100 -0.67 -0.67" became one number.

Fix: the wakebuf and pushing decks pick their worst value with `if` and `set` instead. The two `compose` lines left in benches/top.sp only ever hold values that are positive (an absolute gate error and oxide voltages).
