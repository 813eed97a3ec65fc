# One varactor under the tank's swing: DC currents against method, step and tolerances
# (doc/notes/longrun-gates-above-vb.md), table in build/varactor_dc/table.md

.PHONY: varactor_dc
varactor_dc: venv
	$(VENV_PYTHON) -m cuyra.varactor_dc --out build/varactor_dc -j 2
