# layout

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := rx_tia rx_ctle rx_slicer rx_lpf
LAYOUT_GDS := $(DRAWN:%=build/gds/%.gds)

.PHONY: layout
layout: $(LAYOUT_GDS)

# Draw one block from the kit's generators; the script writes build/gds/CELL.gds
build/gds/%.gds: layout/%.tcl layout/batch.tcl
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/batch.tcl layout/$*.tcl </dev/null >build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	test -s $@ || { echo "layout: $* wrote no $@"; exit 1; }
