LAYOUT_MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS = build/layout/barreg_slice.gds build/layout/barreg_halfcol.gds

.PHONY: slice
slice: $(LAYOUT_CELLS)

# One script draws both cells, with device sizes read from the schematic. magic
# reads commands from stdin once the script stops, so a script error ends at
# /dev/null and leaves no GDS behind.
$(LAYOUT_CELLS) &: layout/barreg_slice.tcl layout/shapes.tcl mk/layout.mk spice/barreg_bitcell.spice spice/barreg_localbl.spice spice/barreg_slice.spice
	@test -n "$(PDK_ROOT)" || { echo "slice: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(LAYOUT_MAGICRC)" || { echo "slice: missing $(LAYOUT_MAGICRC)" >&2; exit 1; }
	@mkdir -p build/layout
	rm -f $(LAYOUT_CELLS)
	magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/barreg_slice.tcl </dev/null >build/layout/barreg_slice.log 2>&1
	@for gds in $(LAYOUT_CELLS); do \
	    test -s $$gds || { tail -20 build/layout/barreg_slice.log >&2; echo "slice: magic wrote no $$gds" >&2; exit 1; }; \
	done
	@grep -E '^barreg_(slice|halfcol):' build/layout/barreg_slice.log

COLUMN_BLOCKS := barreg_globalbl barreg_outlatch barreg_wdriver
COLUMN_GDS := $(COLUMN_BLOCKS:%=build/layout/%.gds)

.PHONY: column
column: $(COLUMN_GDS)

# one magic run draws all three blocks
$(COLUMN_GDS) &: layout/barreg_column.tcl layout/shapes.tcl barreg/floorplan.py $(COLUMN_BLOCKS:%=spice/%.spice) mk/layout.mk
	@test -n "$(PDK_ROOT)" || { echo "column: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(LAYOUT_MAGICRC)" || { echo "column: missing $(LAYOUT_MAGICRC)" >&2; exit 1; }
	@mkdir -p build/layout
	rm -f $(COLUMN_GDS)
	magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/barreg_column.tcl </dev/null >build/layout/barreg_column.log 2>&1
	@for gds in $(COLUMN_GDS); do test -s $$gds || { tail -20 build/layout/barreg_column.log >&2; echo "column: magic wrote no $$gds" >&2; exit 1; }; done
	@grep '^barreg_[a-z]*: ' build/layout/barreg_column.log
