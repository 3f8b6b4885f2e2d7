# Datasheet of a block, `make datasheet BLOCK=NAME`. clamp_1v2 (the default): after make test,
# make cross and make mc. clamp_3v3: after make build, the signoff runs of clamp_3v3 and
# stack_clamp_3v3, make cross BLOCK=clamp_3v3 and make mc BLOCK=clamp_3v3. stack_clamp_3v3:
# after make build BLOCKS=stack_clamp_3v3, its signoff run and make cross BLOCK=stack_clamp_3v3.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
TCLSH ?= tclsh
PYTHON ?= python3
BLOCK ?= clamp_1v2

# Keep the includer's default goal; this file may be included before its first rule.
datasheet_default_goal := $(.DEFAULT_GOAL)
datasheet_makefile := $(lastword $(MAKEFILE_LIST))

ifeq ($(BLOCK),clamp_1v2)
DATASHEET_FOLDER := build/datasheet
DATASHEET_TCL = $(TCLSH) sim/datasheet.tcl
DATASHEET_WAVES := hbm_2kv hbm_4kv step ramp
DATASHEET_RUNS := $(DATASHEET_WAVES:%=build/datasheet/run/%/figures.tsv)
DATASHEET_SPEEDS := speed_model speed_schematic speed_extracted
DATASHEET_TIMED := $(DATASHEET_SPEEDS:%=build/datasheet/run/%/figures.tsv)
DATASHEET_PLOT = plots/datasheet.py clamp_1v2 build/datasheet build/mc doc/clamp_1v2
else ifeq ($(BLOCK),clamp_3v3)
DATASHEET_FOLDER := build/datasheet_clamp_3v3
DATASHEET_TCL = $(TCLSH) sim/datasheet.tcl -block clamp_3v3
DATASHEET_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
DATASHEET_NAMES := hbm_2kv hbm_4kv step ramp \
	$(foreach kind,op kit_op kit_hbm_2kv kit_hbm_4kv kit_step kit_leak,$(DATASHEET_CORNERS:%=$(kind)_%))
DATASHEET_RUNS := $(DATASHEET_NAMES:%=$(DATASHEET_FOLDER)/run/%/figures.tsv)
DATASHEET_TIMED :=
DATASHEET_PLOT = plots/datasheet.py clamp_3v3 $(DATASHEET_FOLDER) build/mc_clamp_3v3 doc/clamp_3v3
else ifeq ($(BLOCK),stack_clamp_3v3)
DATASHEET_FOLDER := build/datasheet_stack_clamp_3v3
DATASHEET_TCL = $(TCLSH) sim/datasheet.tcl -block stack_clamp_3v3
DATASHEET_RUNS := $(foreach corner,tt ss_cold ss_hot ff_cold ff_hot,$(DATASHEET_FOLDER)/run/bias_$(corner)/figures.tsv)
DATASHEET_TIMED :=
DATASHEET_PLOT = plots/stack_sweep.py $(DATASHEET_FOLDER)/plot.tsv doc/stack_clamp_3v3/sweep.png
else
# An unknown block leaves no runs, and sim/datasheet.tcl refuses it by name.
DATASHEET_FOLDER := build/datasheet_$(BLOCK)
DATASHEET_TCL = $(TCLSH) sim/datasheet.tcl -block $(BLOCK)
DATASHEET_RUNS :=
DATASHEET_TIMED :=
DATASHEET_PLOT = plots/datasheet.py
endif

.PHONY: datasheet datasheet-runs datasheet-timed

# From scratch every time. The inputs are read before any run, so that a
# missing one stops the target at once; the runs go on in parallel under
# make -j, one single-threaded ngspice each. The timed runs of clamp_1v2 go
# one at a time after them, even under make -j, so that none of them shares
# the machine with another run of ours.
datasheet:
	rm -rf $(DATASHEET_FOLDER)
	$(DATASHEET_TCL) check
	$(MAKE) --no-print-directory -f $(datasheet_makefile) TCLSH='$(TCLSH)' BLOCK='$(BLOCK)' datasheet-runs
	$(MAKE) --no-print-directory -j1 -f $(datasheet_makefile) TCLSH='$(TCLSH)' BLOCK='$(BLOCK)' datasheet-timed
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
	MPLCONFIGDIR=$(CURDIR)/$(DATASHEET_FOLDER)/matplotlib $$python $(DATASHEET_PLOT)
	$(DATASHEET_TCL) write

datasheet-runs: $(DATASHEET_RUNS)

datasheet-timed: $(DATASHEET_TIMED)

build/datasheet/run/%/figures.tsv:
	$(TCLSH) sim/datasheet.tcl run $*

build/datasheet_clamp_3v3/run/%/figures.tsv:
	$(TCLSH) sim/datasheet.tcl -block clamp_3v3 run $*

build/datasheet_stack_clamp_3v3/run/%/figures.tsv:
	$(TCLSH) sim/datasheet.tcl -block stack_clamp_3v3 run $*

ifneq ($(datasheet_makefile),$(firstword $(MAKEFILE_LIST)))
.DEFAULT_GOAL := $(datasheet_default_goal)
endif
