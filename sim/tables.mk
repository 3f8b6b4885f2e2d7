# Device tables of the sizing engine, one target per corner and table

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
TCLSH ?= tclsh

# Keep the includer's default goal; this file may be included before its first rule.
tables_default_goal := $(.DEFAULT_GOAL)
tables_makefile := $(lastword $(MAKEFILE_LIST))

TABLE_CORNERS := $(foreach process,tt ss ff sf fs,$(foreach temp,m40 27 125,$(process)_$(temp)))
TABLE_DEVICES := clamp inv_nfet inv_pfet restorer
# clamp_3v3: the same tables of its thick-oxide leaves
THICK_DEVICES := hv_clamp hv_inv_nfet hv_inv_pfet hv_restorer
# stack_clamp_3v3: drive of the clamp and the chain's nfet, summaries of
# every device kind of its chains
STACK_DEVICES := stack_clamp stack_nfet
STACK_SUMMARIES := stack_clamp stack_nfet stack_pfet weak_nfet weak_pfet
BLOCK_NAMES := $(TABLE_DEVICES) $(addsuffix _summary,$(TABLE_DEVICES)) inverter capacitor
THICK_NAMES := $(THICK_DEVICES) $(addsuffix _summary,$(THICK_DEVICES)) hv_inverter hv_capacitor
STACK_NAMES := $(STACK_DEVICES) $(addsuffix _summary,$(STACK_SUMMARIES)) pcap stack_inverter
table_files = $(foreach corner,$(TABLE_CORNERS),$(foreach name,$(1),build/tables/$(corner)/$(name).tsv))
BLOCK_TABLE_FILES := $(call table_files,$(BLOCK_NAMES)) build/tables/rescap/resistor.tsv
THICK_TABLE_FILES := $(call table_files,$(THICK_NAMES))
STACK_TABLE_FILES := $(call table_files,$(STACK_NAMES))
TABLE_FILES := $(BLOCK_TABLE_FILES) $(THICK_TABLE_FILES) $(STACK_TABLE_FILES)
# Each block's specification names the models of its leaves' tables, so
# an edit to one remakes only that block's tables. The resistor table is
# block 1's and serves clamp_3v3 too; the stack's tables name no roles.
TABLE_SCRIPTS := sim/table.tcl $(wildcard sim/*.spice)

.PHONY: tables table-files

# From scratch every time, so a table never outlives the kit or the scripts
# that made it. The second make runs the tables in parallel under the same -j.
tables:
	rm -rf build/tables
	$(MAKE) --no-print-directory -f $(tables_makefile) TCLSH='$(TCLSH)' table-files

table-files: $(TABLE_FILES)

$(BLOCK_TABLE_FILES): build/tables/%.tsv: $(TABLE_SCRIPTS) spec/clamp_1v2.tcl
	$(TCLSH) sim/table.tcl $(subst /, ,$*) $@ build/tables/run/$* spec/clamp_1v2.tcl

$(THICK_TABLE_FILES): build/tables/%.tsv: $(TABLE_SCRIPTS) spec/clamp_3v3.tcl
	$(TCLSH) sim/table.tcl $(subst /, ,$*) $@ build/tables/run/$* spec/clamp_3v3.tcl

$(STACK_TABLE_FILES): build/tables/%.tsv: $(TABLE_SCRIPTS)
	$(TCLSH) sim/table.tcl $(subst /, ,$*) $@ build/tables/run/$*

ifneq ($(tables_makefile),$(firstword $(MAKEFILE_LIST)))
.DEFAULT_GOAL := $(tables_default_goal)
endif
