# ankle-clamp: sizing, netlists, layouts and sign-off of the supply clamps

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH := tclsh

BLOCKS := clamp_1v2 stack_clamp_3v3 clamp_3v3
# Blocks with a floorplan in layout/floorplan and a ring table in layout/rings,
# which the tiler lays out and the LEF writer abstracts
LAYOUT_BLOCKS := clamp_1v2 stack_clamp_3v3 clamp_3v3

include sim/tables.mk
include sim/mc.mk
include sim/cross.mk
include sim/compare_va.mk
include sim/datasheet.mk

.PHONY: all build check-guard-ring signoff $(addprefix signoff-,$(BLOCKS)) unit compare test pending clean

# Steps of all and test run in order even under make -j
all:
	$(MAKE) --no-print-directory build
	$(MAKE) --no-print-directory signoff

# A build remakes only what its inputs changed, by file dates, so a
# fault's build in signoff's copy of the project (which keeps the dates of
# the files it copies) redraws a patched layout without sizing the block
# again. Device tables are made when missing or older than their scripts.
# `make build BLOCKS=NAME` builds one block and leaves the others as they are.
build: $(addprefix build-,$(BLOCKS))

.SECONDEXPANSION:
.DELETE_ON_ERROR:
# Sizings and layouts are kept although only the chain of patterns names them
.SECONDARY:

ENGINE_SOURCES := bin/clampsize $(wildcard lib/clampsize/*.tcl)
LEAF_CELLS := $(wildcard layout/leaf/*.mag)

build-%: build/osdi/rc_clamp.osdi build/%/counts.tcl \
		$$(if $$(filter $$*,$$(LAYOUT_BLOCKS)),build/layout/$$*.mag build/views/$$*.lef)
	@:

# The Verilog-A model
build/osdi/rc_clamp.osdi: models/rc_clamp.va
	mkdir -p build/osdi
	openvaf models/rc_clamp.va -o $@

# Sizing, netlist and Verilog-A view. The engine's closing runs use the
# block's benches, and the view's parameters follow the model's source.
build/%/counts.tcl: spec/%.tcl $(ENGINE_SOURCES) $$(wildcard benches/$$*/*.spice) $(TABLE_FILES) \
		$(LEAF_CELLS) models/rc_clamp.va
	$(TCLSH) bin/clampsize spec/$*.tcl --out build/$*

build/layout/%.mag: build/%/counts.tcl spec/%.tcl layout/floorplan/%.tcl layout/draw.tcl layout/single.tcl $(LEAF_CELLS) \
		$(ENGINE_SOURCES)
	rm -f build/layout/$*.mag build/layout/$*.gds
	TILE_COUNTS=build/$*/counts.tcl TILE_OUT=build/layout TILE_REPORT=build/$*/report.md \
		TILE_SPEC=spec/$*.tcl $(MAGIC) layout/floorplan/$*.tcl </dev/null
	test -f $@

build/views/%.lef: build/layout/%.mag layout/lef.tcl
	rm -f $@
	LEF_CELL=$* LEF_LAYOUT=build/layout/$* LEF_OUT=$@ $(MAGIC) layout/lef.tcl </dev/null

check-guard-ring:
	status=0; for block in $(LAYOUT_BLOCKS); do \
		$(MAGIC) layout/check_guard_ring.tcl layout/rings/$$block.tcl build/layout/$$block.mag </dev/null || status=1; \
	done; exit $$status

# The blocks' sign-offs run side by side, each report kept whole in the
# log, because each spends minutes in single-threaded DRC, LVS and
# extraction while the others can use the remaining cores
signoff:
	$(MAKE) --no-print-directory -j$(words $(BLOCKS)) --output-sync=target $(addprefix signoff-,$(BLOCKS))

$(addprefix signoff-,$(BLOCKS)): signoff-%:
	signoff run signoff/$*.toml

unit:
	$(TCLSH) tests/all.tcl

# Predictions against the benches on the extracted block, after sign-off
compare:
	$(TCLSH) tests/all.tcl tests/after/*.test

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test:
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory build
	$(MAKE) --no-print-directory check-guard-ring
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory compare
	$(MAKE) --no-print-directory compare-va
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
