# Verilog-A view of clamp_1v2 against its schematic at tt: step, ramp, leak and hbm at 2 and 4 kV

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
TCLSH ?= tclsh

# Keep the includer's default goal; this file may be included before its first rule.
compare_va_default_goal := $(.DEFAULT_GOAL)
compare_va_makefile := $(lastword $(MAKEFILE_LIST))

.PHONY: compare-va

# From scratch every time. The ten runs go in parallel inside one tclsh,
# CLAMPSIZE_JOBS at a time. A failed run does not stop the judge, which
# names it and fails.
compare-va:
	rm -rf build/compare_va
	$(TCLSH) sim/compare_va.tcl check
	-$(TCLSH) sim/compare_va.tcl run
	$(TCLSH) sim/compare_va.tcl judge

ifneq ($(compare_va_makefile),$(firstword $(MAKEFILE_LIST)))
.DEFAULT_GOAL := $(compare_va_default_goal)
endif
