# A block beyond its sign-off corners, `make cross BLOCK=NAME`. clamp_1v2 (the default) and
# clamp_3v3: leak, standby and step at sf and fs, res high and low, and leak at twice its leak at
# sf and fs, res high, -40 C. stack_clamp_3v3: bias at sf and fs, res high and low, -40 and 125 C, 3.0 and 3.6 V,
# on its schematic or on CROSS_NETLIST.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
TCLSH ?= tclsh
BLOCK ?= clamp_1v2
CROSS_NETLIST ?=

# Keep the includer's default goal; this file may be included before its first rule.
cross_default_goal := $(.DEFAULT_GOAL)
cross_makefile := $(lastword $(MAKEFILE_LIST))

ifeq ($(BLOCK),clamp_1v2)
CROSS_FOLDER := build/cross
CROSS_TCL = $(TCLSH) sim/cross.tcl
CROSS_BENCHES := leak standby step
CROSS_CORNERS := $(foreach process,sf fs,$(foreach res,high low,$(foreach temp,m40 27 125,$(process)_$(res)_$(temp))))
CROSS_TWICE_CORNERS := sf_high_m40 fs_high_m40
CROSS_RESULTS := $(foreach bench,$(CROSS_BENCHES),$(foreach corner,$(CROSS_CORNERS),build/cross/run/$(bench)/$(corner)/result.tsv)) \
	$(foreach corner,$(CROSS_TWICE_CORNERS),build/cross/run/leak_twice/$(corner)/result.tsv)
else ifeq ($(BLOCK),clamp_3v3)
CROSS_FOLDER := build/cross_clamp_3v3
CROSS_TCL = $(TCLSH) sim/cross.tcl -block clamp_3v3
CROSS_CORNERS := $(foreach process,sf fs,$(foreach res,high low,$(foreach temp,m40 27 125,$(process)_$(res)_$(temp))))
CROSS_RESULTS := $(foreach bench,leak standby step,$(foreach corner,$(CROSS_CORNERS),$(CROSS_FOLDER)/run/$(bench)/$(corner)/result.tsv)) \
	$(foreach corner,sf_high_m40 fs_high_m40,$(CROSS_FOLDER)/run/leak_twice/$(corner)/result.tsv)
else ifeq ($(BLOCK),stack_clamp_3v3)
CROSS_FOLDER := build/cross_stack_clamp_3v3
CROSS_TCL = $(TCLSH) sim/cross.tcl -block stack_clamp_3v3
CROSS_CORNERS := $(foreach process,sf fs,$(foreach res,high low,$(foreach temp,m40 125,$(foreach supply,3v0 3v6,$(process)_$(res)_$(temp)_$(supply)))))
CROSS_RESULTS := $(foreach corner,$(CROSS_CORNERS),$(CROSS_FOLDER)/run/bias/$(corner)/result.tsv)
else
# An unknown block leaves no runs, and sim/cross.tcl refuses it by name.
CROSS_FOLDER := build/cross_$(BLOCK)
CROSS_TCL = $(TCLSH) sim/cross.tcl -block $(BLOCK)
CROSS_RESULTS :=
endif

.PHONY: cross cross-runs

# From scratch every time. The runs go on past a failed one so that the
# judge can list every failure, and the judge fails any run without a result.
cross:
	rm -rf $(CROSS_FOLDER)
	$(CROSS_TCL) netlist$(if $(CROSS_NETLIST), $(CROSS_NETLIST))
	-$(MAKE) --no-print-directory -k -f $(cross_makefile) TCLSH='$(TCLSH)' cross-runs
	$(CROSS_TCL) judge

cross-runs: $(CROSS_RESULTS)

build/cross/run/%/result.tsv:
	$(TCLSH) sim/cross.tcl run $(subst /, ,$*)

build/cross_clamp_3v3/run/%/result.tsv:
	$(TCLSH) sim/cross.tcl -block clamp_3v3 run $(subst /, ,$*)

build/cross_stack_clamp_3v3/run/%/result.tsv:
	$(TCLSH) sim/cross.tcl -block stack_clamp_3v3 run $(subst /, ,$*)

ifneq ($(cross_makefile),$(firstword $(MAKEFILE_LIST)))
.DEFAULT_GOAL := $(cross_default_goal)
endif
