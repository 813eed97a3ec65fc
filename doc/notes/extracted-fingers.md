# Extracted core six times slower to simulate

Magic writes every poly finger of the drawn core as a transistor of its own, so the extracted vco_core has 1977 device lines against 43 in the schematic. To see what that costs before drawing was finished, the top bench was run at tt on the schematic with every multi-finger device of the core written out as single fingers (a throwaway copy of the blocks, `signoff sim -j 2 signoff/vco.toml top --corner tt --samples 0`). Both bands took 21 min 40 s, against about 3.5 min for the schematic. With cover's 16 transients per corner and band, CI would have run for hours.

Fix: cuyra/fingers.py joins the fingers of each device back into one instance (same model, gate, bulk, length and finger width, and the same pair of source and drain nets), summing the widths and the junction areas that Magic gave each finger. Wiring capacitors are copied as they are. The joined netlist is what signoff simulates (`extracted` in signoff/vco.toml and signoff/vco_core.toml), and signoff checks it against the schematic before every run. The top bench on the extracted core then took 3 min 42 s for both bands at tt, the same as the schematic.

The fingers of one device share one mismatch draw in the joined netlist, as they do in the schematic, where each device is one instance with nf fingers.
