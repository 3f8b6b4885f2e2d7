# Device tables of the sizing engine, one target per corner and table

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
TCLSH ?= tclsh

# Keep the includer's default goal; this file may be included before its first rule.
tables_default_goal := $(.DEFAULT_GOAL)
tables_makefile := $(lastword $(MAKEFILE_LIST))

TABLE_CORNERS := $(foreach process,tt ss ff sf fs,$(foreach temp,m40 27 125,$(process)_$(temp)))
TABLE_DEVICES := clamp inv_nfet inv_pfet restorer
TABLE_NAMES := $(TABLE_DEVICES) $(addsuffix _summary,$(TABLE_DEVICES)) inverter capacitor
TABLE_FILES := $(foreach corner,$(TABLE_CORNERS),$(foreach name,$(TABLE_NAMES),build/tables/$(corner)/$(name).tsv)) \
	build/tables/rescap/resistor.tsv
TABLE_SCRIPTS := sim/table.tcl $(wildcard sim/*.spice)

.PHONY: tables table-files

# From scratch every time, so a table never outlives the kit or the scripts
# that made it. The second make runs the tables in parallel under the same -j.
tables:
	rm -rf build/tables
	$(MAKE) --no-print-directory -f $(tables_makefile) TCLSH='$(TCLSH)' table-files

table-files: $(TABLE_FILES)

build/tables/%.tsv: $(TABLE_SCRIPTS)
	$(TCLSH) sim/table.tcl $(subst /, ,$*) $@ build/tables/run/$*

ifneq ($(tables_makefile),$(firstword $(MAKEFILE_LIST)))
.DEFAULT_GOAL := $(tables_default_goal)
endif
