# Datasheet plots in doc/: the runs are long and stay outside CI (record in doc/datasheet_runs.md)

DATASHEET_DIR ?= build/datasheet
DATASHEET_TOP := $(DATASHEET_DIR)/top
DATASHEET_TUNING := $(DATASHEET_DIR)/tuning
DATASHEET_CONFIG := datasheet/vco_datasheet.toml
DATASHEET_CORNERS := tt,ss_hot,ff_hot
DATASHEET_JOBS ?= 3
# the model bench's folders of the last whole sign-off run
PHASE_NOISE_RUN ?= build/signoff/vco/spec/model

.PHONY: datasheet-runs datasheet-top datasheet-waves datasheet-tuning datasheet-plots \
	results-tables

datasheet-runs: venv seq layout
	$(MAKE) --no-print-directory datasheet-top
	$(MAKE) --no-print-directory datasheet-waves
	$(MAKE) --no-print-directory datasheet-tuning

# The top run only has to write its decks. It fails on the open row wake_frequency, so its
# verdict is ignored and the next step fails instead when a deck is missing.
datasheet-top:
	-signoff sim -j 2 --out $(DATASHEET_TOP) signoff/vco.toml top --corner tt --samples 0

# Run 1 again for 150 ns in the low band, with waveforms. The frequency after EN is drawn from
# make longrun's runs, which have the tight reltol that microseconds need.
datasheet-waves:
	$(VENV_PYTHON) -m cuyra.datasheet $(DATASHEET_TOP)/spec/top/tt_band_0/run.sp \
	  $(DATASHEET_TOP)/spec/top/tt_band_0/waves.sp --stop 150e-9 --data waves.txt
	cd $(DATASHEET_TOP)/spec/top/tt_band_0 && \
	  SPICE_USERINIT_DIR=$(CURDIR)/$(DATASHEET_TOP)/spice ngspice -b waves.sp > waves.log 2>&1

datasheet-tuning:
	signoff sim -j $(DATASHEET_JOBS) --out $(DATASHEET_TUNING) $(DATASHEET_CONFIG) tuning \
	  --corner $(DATASHEET_CORNERS) --at band=0,1 --samples 0

# COMMIT names the commit that the runs were made at, for the plots' footnotes
datasheet-plots: venv
	@test -n "$(COMMIT)" || { echo 'usage: make datasheet-plots COMMIT=hash'; exit 1; }
	$(VENV_PYTHON) scripts/plot_tuning.py $(DATASHEET_TUNING) doc/tuning_curves.png --commit $(COMMIT)
	$(VENV_PYTHON) scripts/plot_startup.py $(DATASHEET_TOP)/spec/top/tt_band_0 doc/startup.png \
	  --commit $(COMMIT)
	$(VENV_PYTHON) scripts/plot_frequency_after_en.py $(LONGRUN)/top doc/frequency_after_en.png \
	  --commit $(COMMIT)
	$(VENV_PYTHON) scripts/plot_phase_noise.py $(PHASE_NOISE_RUN) doc/phase_noise.png --commit $(COMMIT)

# Results tables of doc/datasheet.md and README.md from one run's values.csv:
#   make results-tables VALUES=build/signoff/vco/spec/values.csv RUN="signoff run in ..., commit ..."
# VALUES may also name vco_core's values.csv, and NOT_RUN lists rows absent from the run.
results-tables: venv
	@test -n "$(VALUES)" -a -n "$(RUN)" || \
	  { echo 'usage: make results-tables VALUES=path RUN="text" [NOT_RUN=row,row]'; exit 1; }
	$(VENV_PYTHON) scripts/results_tables.py $(VALUES) --run "$(RUN)" \
	  $(if $(NOT_RUN),--not-run $(NOT_RUN))
