# Drawn core: GDS from the layout scripts, Magic's netlist with its fingers joined

LAYOUT_SCRIPTS := $(wildcard layout/*.py)
CORE_GDS := build/gds/vco_core.gds
CORE_NETLIST := build/extracted/vco_core.fingers.spice

.PHONY: layout layout-png
layout: $(CORE_NETLIST)

$(CORE_GDS): $(LAYOUT_SCRIPTS) $(VENV)/.installed
	$(VENV_PYTHON) layout/vco_core.py $@

# the extraction is matched against the core's schematic, so it follows that too
$(CORE_NETLIST): $(CORE_GDS) cuyra/fingers.py blocks/vco_core.spice blocks/vco_pair.spice \
		blocks/vco_tail.spice blocks/vco_capbank.spice blocks/vco_varbias.spice
	signoff extract signoff/vco_core.toml vco_core --out build/signoff/extract -D netlist=
	$(VENV_PYTHON) -m cuyra.fingers build/extracted/vco_core.spice $@

# the picture in doc/, drawn from the GDS
layout-png: $(CORE_GDS)
	klayout -b -r scripts/layout_png.py -rd gds=$(CORE_GDS) -rd png=doc/vco_core_layout.png
