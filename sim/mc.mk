# Mismatch Monte Carlo of a block: make mc RUNS=N ?BLOCK=NAME?, one target per sample and bench.
# clamp_1v2 (the default) writes build/mc, another block build/mc_NAME.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
TCLSH ?= tclsh
PYTHON ?= python3
RUNS ?= 100
BLOCK ?= clamp_1v2

# Keep the includer's default goal; this file may be included before its first rule.
mc_default_goal := $(.DEFAULT_GOAL)
mc_makefile := $(lastword $(MAKEFILE_LIST))

MC_FOLDER := $(if $(filter clamp_1v2,$(BLOCK)),build/mc,build/mc_$(BLOCK))
MC_TCL = $(TCLSH) sim/mc.tcl -block $(BLOCK)
MC_LAYOUT := build/layout/$(BLOCK).mag
MC_NETLIST := build/extracted/$(BLOCK).spice
MC_SAMPLES := $(shell seq 1 '$(RUNS)' 2>/dev/null)
MC_STEP := $(MC_SAMPLES:%=$(MC_FOLDER)/run/step/%/result.tsv)
MC_TRIP := $(MC_SAMPLES:%=$(MC_FOLDER)/run/trip/%/result.tsv)
MC_SCRIPTS := sim/mc.tcl lib/clampsize/simulate.tcl

.PHONY: mc mc-summary mc-layout

# Collecting and plotting are quick, so they run every time and read
# samples 1 to RUNS, whatever an earlier RUNS left behind.
mc: mc-summary
	@if $(PYTHON) -c 'import matplotlib' 2>/dev/null; then \
		python='$(PYTHON)'; \
	else \
		python=build/venv/bin/python; \
		if ! $$python -c 'import matplotlib' 2>/dev/null; then \
			echo "mc: matplotlib is not importable; installing it into build/venv"; \
			$(PYTHON) -m venv build/venv && \
			build/venv/bin/pip install --no-cache-dir --disable-pip-version-check --quiet matplotlib || exit 1; \
		fi; \
	fi; \
	MPLCONFIGDIR=$(CURDIR)/$(MC_FOLDER)/matplotlib $$python plots/mc_histogram.py $(MC_FOLDER) $(BLOCK)

mc-summary: $(MC_STEP) $(MC_TRIP)
	$(MC_TCL) collect '$(RUNS)' $(MC_FOLDER)

$(MC_STEP): $(MC_FOLDER)/run/step/%/result.tsv: benches/$(BLOCK)/step.spice $(MC_NETLIST) $(MC_SCRIPTS)
	$(MC_TCL) sample step $* $(MC_NETLIST) $(@D)

$(MC_TRIP): $(MC_FOLDER)/run/trip/%/result.tsv: benches/$(BLOCK)/trip.spice $(MC_NETLIST) $(MC_SCRIPTS)
	$(MC_TCL) sample trip $* $(MC_NETLIST) $(@D)

# The layout comes from make build, which this file does not run
$(MC_NETLIST): $(wildcard $(MC_LAYOUT)) | mc-layout
	signoff extract signoff/$(BLOCK).toml
	@test $@ -nt $(MC_LAYOUT) || { echo "mc: signoff extract left $@ older than $(MC_LAYOUT)" >&2; exit 1; }

mc-layout:
	@test -f $(MC_LAYOUT) || { echo "mc: no $(MC_LAYOUT); run make build first" >&2; exit 1; }

ifneq ($(mc_makefile),$(firstword $(MAKEFILE_LIST)))
.DEFAULT_GOAL := $(mc_default_goal)
endif
