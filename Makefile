# cuyra-tank: dual-band LC VCO on SKY130

PYTHON ?= python3
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all venv typical test check signoff pending clean

all: seq

include mk/seq.mk
include mk/gmid.mk
include mk/crossings.mk
include mk/longrun.mk
include mk/varactor_dc.mk
include mk/layout.mk
include mk/datasheet.mk

# Python environment for the measurement code, the model and the tests
venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install -q -r requirements.txt
	touch $@

# the VCO at typical, both bands
typical: venv seq layout
	signoff sim signoff/vco.toml top --corner tt --samples 0

# unit tests, then the whole sign-off run and the open items
# each job prints its wall and CPU time, for the CI record
TIMED = bash -c 'TIMEFORMAT="time of $$0: %R s wall, %U s user, %S s sys"; time "$$@"'

test: venv seq layout
	$(TIMED) pytest $(VENV_PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

signoff: venv seq layout
	$(TIMED) vco_core signoff run signoff/vco_core.toml
	$(TIMED) vco signoff run signoff/vco.toml
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
