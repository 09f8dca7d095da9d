LAYOUT_MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SIZES = spice/barreg_bitcell.spice spice/barreg_localbl.spice spice/barreg_slice.spice

.PHONY: slice
slice: build/layout/barreg_slice.gds build/layout/barreg_halfcol.gds

# One script draws both cells. magic reads commands from stdin once the script
# stops, so a script error ends at /dev/null and leaves no GDS behind.
build/layout/barreg_halfcol.gds: build/layout/barreg_slice.gds
	@test -s $@ || { tail -20 build/layout/barreg_slice.log >&2; echo "slice: magic wrote no $@" >&2; exit 1; }

build/layout/barreg_slice.gds: layout/barreg_slice.tcl mk/layout.mk $(LAYOUT_SIZES)
	@test -n "$(PDK_ROOT)" || { echo "slice: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(LAYOUT_MAGICRC)" || { echo "slice: missing $(LAYOUT_MAGICRC)" >&2; exit 1; }
	@mkdir -p build/layout
	rm -f $@ build/layout/barreg_halfcol.gds
	magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/barreg_slice.tcl </dev/null >build/layout/barreg_slice.log 2>&1
	@test -s $@ || { tail -20 build/layout/barreg_slice.log >&2; echo "slice: magic wrote no $@" >&2; exit 1; }
	@test -s build/layout/barreg_halfcol.gds || { tail -20 build/layout/barreg_slice.log >&2; echo "slice: magic wrote no build/layout/barreg_halfcol.gds" >&2; exit 1; }
	@grep -E '^barreg_(slice|halfcol):' build/layout/barreg_slice.log
