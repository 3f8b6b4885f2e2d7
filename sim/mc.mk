# Mismatch Monte Carlo of clamp_1v2: make mc RUNS=N, one target per sample and bench

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
TCLSH ?= tclsh
PYTHON ?= python3
RUNS ?= 100

# Keep the includer's default goal; this file may be included before its first rule.
mc_default_goal := $(.DEFAULT_GOAL)
mc_makefile := $(lastword $(MAKEFILE_LIST))

MC_LAYOUT := build/layout/clamp_1v2.mag
MC_NETLIST := build/extracted/clamp_1v2.spice
MC_SAMPLES := $(shell seq 1 '$(RUNS)' 2>/dev/null)
MC_STEP := $(MC_SAMPLES:%=build/mc/run/step/%/result.tsv)
MC_TRIP := $(MC_SAMPLES:%=build/mc/run/trip/%/result.tsv)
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
	MPLCONFIGDIR=$(CURDIR)/build/mc/matplotlib $$python plots/mc_histogram.py build/mc

mc-summary: $(MC_STEP) $(MC_TRIP)
	$(TCLSH) sim/mc.tcl collect '$(RUNS)' build/mc

$(MC_STEP): build/mc/run/step/%/result.tsv: benches/clamp_1v2/step.spice $(MC_NETLIST) $(MC_SCRIPTS)
	$(TCLSH) sim/mc.tcl sample step $* $(MC_NETLIST) $(@D)

$(MC_TRIP): build/mc/run/trip/%/result.tsv: benches/clamp_1v2/trip.spice $(MC_NETLIST) $(MC_SCRIPTS)
	$(TCLSH) sim/mc.tcl sample trip $* $(MC_NETLIST) $(@D)

# The layout comes from make build, which this file does not run
$(MC_NETLIST): $(wildcard $(MC_LAYOUT)) | mc-layout
	signoff extract signoff/clamp_1v2.toml
	@test $@ -nt $(MC_LAYOUT) || { echo "mc: signoff extract left $@ older than $(MC_LAYOUT)" >&2; exit 1; }

mc-layout:
	@test -f $(MC_LAYOUT) || { echo "mc: no $(MC_LAYOUT); run make build first" >&2; exit 1; }

ifneq ($(mc_makefile),$(firstword $(MAKEFILE_LIST)))
.DEFAULT_GOAL := $(mc_default_goal)
endif
