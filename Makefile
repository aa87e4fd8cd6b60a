# lieflip build and checks

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := $(basename $(notdir $(wildcard cells/*.tcl)))
LAYOUTS := $(CELLS:%=build/gds/%.gds)
CONFIGS := primitives elements bridge_ci monitor monitor_schematic
FULL_CONFIGS := $(CONFIGS) bridge bridge_schematic
LIBRARY := $(wildcard lib/*.tcl) scripts/build_cell.tcl
PARASITICS := benches/bridge_parasitics.inc

.PHONY: all layouts test straps rings signoff signoff-full check pictures characterise study bridge-study clean

all: layouts $(PARASITICS)

layouts: $(LAYOUTS)

# draw one cell in Magic
build/gds/%.gds: cells/%.tcl $(LIBRARY)
	@mkdir -p build/log
	LIEFLIP_CELL=$* $(MAGIC) scripts/build_cell.tcl </dev/null >build/log/$*.log 2>&1 || \
		{ tail -20 build/log/$*.log; exit 1; }
	@grep '^build:' build/log/$*.log

# test instances that draw their element and its bias in the same session
build/gds/mdde_n_test.gds: cells/mdde_n.tcl cells/mdde_bias.tcl
build/gds/mdde_p_test.gds: cells/mdde_p.tcl cells/mdde_bias.tcl

# add the junctions that extraction leaves out to the bridge benches
#
# The test instance rewrites the element's .mag files in its own session, so the
# include also waits for it.
$(PARASITICS): scripts/bridge_parasitics.tcl scripts/stress_scan.tcl checks/mag.tcl \
		$(wildcard cells/*.spice) $(LIBRARY) build/gds/mdde_p.gds build/gds/mdde_p_test.gds
	@mkdir -p build/log
	LIEFLIP_PARASITICS=$@ $(MAGIC) scripts/bridge_parasitics.tcl </dev/null >build/log/bridge_parasitics.log 2>&1 || \
		{ tail -20 build/log/bridge_parasitics.log; exit 1; }
	@grep '^parasitics:' build/log/bridge_parasitics.log

# run the tcltest suite in Magic
test: layouts $(PARASITICS)
	$(MAGIC) tests/all.tcl </dev/null

# hold the power switch straps of every cell to their rated current
straps: layouts
	tclsh checks/straps.tcl $(CELLS:%=build/mag/%.mag)

# require a guard ring of the right kind around every gate of every cell
rings: layouts
	LIEFLIP_RING_CELLS="$(CELLS)" LIEFLIP_RING_PATH=build/mag $(MAGIC) checks/rings.tcl </dev/null

# sign off every configuration of the check, each one whole
signoff: layouts $(PARASITICS)
	@status=0; for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

# run the tests and sign off every configuration, the nine-corner bridge too,
# before a release
signoff-full: layouts $(PARASITICS)
	@status=0; $(MAKE) --no-print-directory -k -j1 test straps rings || status=1; \
	for config in $(FULL_CONFIGS); do \
		signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

# run the tests and every sign-off, and fail when any of them fails
check: layouts $(PARASITICS)
	$(MAKE) --no-print-directory -k -j1 test straps rings signoff

# characterise the matched pair's threshold mismatch, outside CI
characterise: layouts
	signoff sim -j 1 --out build/characterise/layout signoff/pair_mismatch.toml pair_offset
	signoff sim -j 1 --out build/characterise/schematic --schematic signoff/pair_mismatch.toml pair_offset

# run the MDDE design study, outside CI
study:
	tclsh scripts/mdde_study.tcl

# run the bridge study of the switch size, low supply and time step, outside CI
bridge-study:
	tclsh scripts/bridge_study.tcl

# render the layout pictures of the user guide
pictures: layouts
	@mkdir -p doc/images
	for cell in $(CELLS); do \
		klayout -zz -rd gds_in=build/gds/$$cell.gds -rd png_out=doc/images/$$cell.png \
			-rd width=800 -r scripts/render_layout.py || exit 1; \
	done

clean:
	rm -rf build
