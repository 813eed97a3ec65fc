# via4 over a MIM contact

The first full core failed Magic's rule via3.1 + 2 * via3.4 ("MiM cap contact width < 0.32um") 34 times along the bank's TANKP and TANKN straps, while the bank alone was clean.

Cause: the tank's met5 landed on the straps with via4 cuts along their whole length, right over the trim and band MIMs. Magic keeps a via4 and a MIM contact (via3 on capm) on the same plane, so each via4 clipped the MIM contact under it to a 0.1 um sliver.

Fix: the via4 cuts sit only on the part of the straps past the band unit, where no MIM lies under them. The bank's straps run 15.4 um past the band unit for that.
