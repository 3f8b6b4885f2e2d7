# Datasheet of clamp_1v2: make datasheet, after make test, make cross and make mc

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
TCLSH ?= tclsh
PYTHON ?= python3

# Keep the includer's default goal; this file may be included before its first rule.
datasheet_default_goal := $(.DEFAULT_GOAL)
datasheet_makefile := $(lastword $(MAKEFILE_LIST))

DATASHEET_WAVES := hbm_2kv hbm_4kv step ramp
DATASHEET_RUNS := $(DATASHEET_WAVES:%=build/datasheet/run/%/figures.tsv)
DATASHEET_SPEEDS := speed_model speed_schematic speed_extracted
DATASHEET_TIMED := $(DATASHEET_SPEEDS:%=build/datasheet/run/%/figures.tsv)

.PHONY: datasheet datasheet-runs datasheet-timed

# From scratch every time. The inputs are read before any run, so that a
# missing one stops the target at once; the waveform runs go on in parallel
# under make -j, one single-threaded ngspice each. The timed runs go one at
# a time after them, even under make -j, so that none of them shares the
# machine with another run of ours.
datasheet:
	rm -rf build/datasheet
	$(TCLSH) sim/datasheet.tcl check
	$(MAKE) --no-print-directory -f $(datasheet_makefile) TCLSH='$(TCLSH)' datasheet-runs
	$(MAKE) --no-print-directory -j1 -f $(datasheet_makefile) TCLSH='$(TCLSH)' datasheet-timed
	@if $(PYTHON) -c 'import matplotlib' 2>/dev/null; then \
		python='$(PYTHON)'; \
	else \
		python=build/venv/bin/python; \
		if ! $$python -c 'import matplotlib' 2>/dev/null; then \
			echo "datasheet: matplotlib is not importable; installing it into build/venv"; \
			$(PYTHON) -m venv build/venv && \
			build/venv/bin/pip install --no-cache-dir --disable-pip-version-check --quiet matplotlib || exit 1; \
		fi; \
	fi; \
	MPLCONFIGDIR=$(CURDIR)/build/datasheet/matplotlib $$python plots/datasheet.py build/datasheet build/mc doc/clamp_1v2
	$(TCLSH) sim/datasheet.tcl write

datasheet-runs: $(DATASHEET_RUNS)

datasheet-timed: $(DATASHEET_TIMED)

build/datasheet/run/%/figures.tsv:
	$(TCLSH) sim/datasheet.tcl run $*

ifneq ($(datasheet_makefile),$(firstword $(MAKEFILE_LIST)))
.DEFAULT_GOAL := $(datasheet_default_goal)
endif
