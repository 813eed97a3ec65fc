# Cover decks lose relative includes in their work folder

## What failed

The cover bench writes and runs its decks in `$SIGNOFF_DIR`, and each deck includes `blocks/vco_top.spice` by its full path. That file includes `build/seq/vco_seq.spice` by a path relative to the project root. A two-file check (a deck in one folder including a file that includes a second one by a root-relative path) stopped with `Could not find include file`. It ran cleanly when started from the root.

## Cause

ngspice resolves a relative `.include` against its working directory and then the folders in `sourcepath`. It does not look next to the including file.

## Fix

Under signoff nothing has to be done, because the start-up file that signoff hands to ngspice (through `SPICE_USERINIT_DIR`) already adds the project root to `sourcepath`. When `SPICE_USERINIT_DIR` is not set, `cuyra/cover.py` writes its own start-up file into the work folder with the same `sourcepath`, `num_threads=1` and `ngbehavior=hsa`. It then points ngspice at that file. The cover runs at tt in both bands were made this way, outside signoff.
