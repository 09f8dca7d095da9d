LAYOUT_MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: slice
slice: build/layout/barreg_slice.gds

# magic reads commands from stdin once the script stops, so a script error ends
# at /dev/null and leaves no GDS behind
build/layout/barreg_slice.gds: layout/barreg_slice.tcl mk/layout.mk
	@test -n "$(PDK_ROOT)" || { echo "slice: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(LAYOUT_MAGICRC)" || { echo "slice: missing $(LAYOUT_MAGICRC)" >&2; exit 1; }
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/barreg_slice.tcl </dev/null >build/layout/barreg_slice.log 2>&1
	@test -s $@ || { tail -20 build/layout/barreg_slice.log >&2; echo "slice: magic wrote no $@" >&2; exit 1; }
	@grep '^barreg_slice:' build/layout/barreg_slice.log
