# gm/ID tables (char/README.md)

PYTHON ?= python3

.PHONY: gmid
gmid:
	$(PYTHON) -m cuyra.gmid --out char/tables
