# ankle-clamp: sizing, netlists, layouts and sign-off of the supply clamps

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH := tclsh

BLOCKS := clamp_1v2 stack_clamp_3v3
# Blocks with a floorplan in layout/floorplan and a ring table in layout/rings,
# which the tiler lays out and the LEF writer abstracts
LAYOUT_BLOCKS := clamp_1v2 stack_clamp_3v3

include sim/tables.mk
include sim/mc.mk
include sim/cross.mk
include sim/compare_va.mk
include sim/datasheet.mk

.PHONY: all build osdi check-guard-ring signoff unit compare test pending clean

# Steps of all and test run in order even under make -j
all:
	$(MAKE) --no-print-directory build
	$(MAKE) --no-print-directory signoff

# The sizing and the layout are redone on every build, because faults patch
# sources in a copy and rebuild there. Device tables are made only when
# missing or older than their scripts. `make build BLOCKS=NAME` builds one
# block and leaves the others as they are.
build: $(addprefix build-,$(BLOCKS))

# The Verilog-A model, compiled on every build like the sizing
osdi:
	mkdir -p build/osdi
	openvaf models/rc_clamp.va -o build/osdi/rc_clamp.osdi

build-%: osdi
	$(TCLSH) bin/clampsize spec/$*.tcl --out build/$*
	rm -f build/layout/$*.mag build/layout/$*.gds build/views/$*.lef
	$(if $(filter $*,$(LAYOUT_BLOCKS)),TILE_COUNTS=build/$*/counts.tcl TILE_OUT=build/layout \
		TILE_REPORT=build/$*/report.md TILE_SPEC=spec/$*.tcl \
		$(MAGIC) layout/floorplan/$*.tcl </dev/null)
	$(if $(filter $*,$(LAYOUT_BLOCKS)),LEF_CELL=$* LEF_LAYOUT=build/layout/$* LEF_OUT=build/views/$*.lef \
		$(MAGIC) layout/lef.tcl </dev/null)

check-guard-ring:
	status=0; for block in $(LAYOUT_BLOCKS); do \
		$(MAGIC) layout/check_guard_ring.tcl layout/rings/$$block.tcl build/layout/$$block.mag </dev/null || status=1; \
	done; exit $$status

signoff:
	for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done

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
