# Device tables of the sizing engine, one target per corner and table

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
TCLSH ?= tclsh

# Keep the includer's default goal; this file may be included before its first rule.
tables_default_goal := $(.DEFAULT_GOAL)
tables_makefile := $(lastword $(MAKEFILE_LIST))

TABLE_CORNERS := $(foreach process,tt ss ff sf fs,$(foreach temp,m40 27 125,$(process)_$(temp)))
TABLE_DEVICES := clamp inv_nfet inv_pfet restorer
# stack_clamp_3v3: drive of the clamp and the chain's nfet, summaries of
# every device kind of its chains
STACK_DEVICES := stack_clamp stack_nfet
STACK_SUMMARIES := stack_clamp stack_nfet stack_pfet weak_nfet weak_pfet
TABLE_NAMES := $(TABLE_DEVICES) $(addsuffix _summary,$(TABLE_DEVICES)) inverter capacitor \
	$(STACK_DEVICES) $(addsuffix _summary,$(STACK_SUMMARIES)) pcap stack_inverter
TABLE_FILES := $(foreach corner,$(TABLE_CORNERS),$(foreach name,$(TABLE_NAMES),build/tables/$(corner)/$(name).tsv)) \
	build/tables/rescap/resistor.tsv
# Block 1's specification names the models of its tables
TABLE_SPEC := spec/clamp_1v2.tcl
TABLE_SCRIPTS := sim/table.tcl $(wildcard sim/*.spice) $(TABLE_SPEC)

.PHONY: tables table-files

# From scratch every time, so a table never outlives the kit or the scripts
# that made it. The second make runs the tables in parallel under the same -j.
tables:
	rm -rf build/tables
	$(MAKE) --no-print-directory -f $(tables_makefile) TCLSH='$(TCLSH)' table-files

table-files: $(TABLE_FILES)

build/tables/%.tsv: $(TABLE_SCRIPTS)
	$(TCLSH) sim/table.tcl $(subst /, ,$*) $@ build/tables/run/$* $(TABLE_SPEC)

ifneq ($(tables_makefile),$(firstword $(MAKEFILE_LIST)))
.DEFAULT_GOAL := $(tables_default_goal)
endif
