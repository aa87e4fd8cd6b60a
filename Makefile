# lieflip build and checks

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := $(basename $(notdir $(wildcard cells/*.tcl)))
LAYOUTS := $(CELLS:%=build/gds/%.gds)
CONFIGS := primitives bridge monitor
LIBRARY := $(wildcard lib/*.tcl) scripts/build_cell.tcl

.PHONY: all layouts test straps signoff check clean

all: layouts

layouts: $(LAYOUTS)

# draw one cell in Magic
build/gds/%.gds: cells/%.tcl $(LIBRARY)
	@mkdir -p build/log
	LIEFLIP_CELL=$* $(MAGIC) scripts/build_cell.tcl </dev/null >build/log/$*.log 2>&1 || \
		{ tail -20 build/log/$*.log; exit 1; }
	@grep '^build:' build/log/$*.log

# run the tcltest suite in Magic
test: layouts
	$(MAGIC) tests/all.tcl </dev/null

# hold the power switch straps of every cell to their rated current
straps: layouts
	tclsh checks/straps.tcl $(CELLS:%=build/mag/%.mag)

# sign off every configuration, each one whole
signoff: layouts
	@status=0; for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

# run the tests and every sign-off, and fail when any of them fails
check: layouts
	$(MAKE) --no-print-directory -k -j1 test straps signoff

clean:
	rm -rf build
