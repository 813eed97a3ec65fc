# First tank ran 20 to 40% fast

With the capacitance plan as first written, the top bench oscillated at 3.03 GHz in the low band and 4.28 GHz in the high band (code 1, mid VTUNE, tt).

Cause: the plan expected about 0.7 pF of fixed capacitance from the pair, buffer, winding and switches. The devices as sized gave about 0.5 pF including the varactor's minimum, and the 40 um pair was much smaller than the final one.

Fix: a fixed differential MIM across the tank and a slightly smaller band bank centre both bands. After the pair grew to 300 um the fixed MIM went down to 0.3 pF. The top bench then read -0.3% (low band) and -1.2% (high band) from the band centres at tt.
