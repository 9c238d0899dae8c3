# gelcol

CONFIG := signoff/gelcol.toml
CORNER ?= typical
BENCH ?= frame
RTL := rtl/gelcol_sequencer.sv rtl/gelcol_index_store.sv
COSIM := benches/gelcol_sequencer_cosim.sv
GDS := build/gds/gelcol_column.gds

.PHONY: all rtl layout sim frame crossings reconstruct test clean

all: rtl

# Build the sequencer for co-simulation, and its schedule for the frame bench
rtl: build/rtl/gelcol_sequencer.vvp build/rtl/gelcol_schedule.spice

build/rtl/gelcol_sequencer.vvp: $(RTL) $(COSIM)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL) $(COSIM)

build/rtl/gelcol_schedule.spice: build/rtl/gelcol_sequencer.vvp
	tclsh scripts/schedule_params.tcl $< $@

# Draw the leaves once before the first simulation
$(GDS): layout/gelcol_column.tcl
	$(MAKE) layout

# Run one bench at one corner
sim: rtl $(GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the frame at the typical corner
frame: rtl $(GDS)
	signoff sim $(CONFIG) frame --corner typical

# Run the block benches at the crossings, outside CI
crossings: rtl $(GDS)
	signoff run crossings/gelcol_crossings.toml

# Split the fourth sample's error into its parts at one corner, outside CI
reconstruct: rtl $(GDS)
	signoff sim diagnostics/gelcol_diagnostics.toml reconstruct --corner $(CORNER)

# Run the project's own tests, then the whole sign-off
test: rtl layout
	tclsh tests/run.tcl
	signoff run $(CONFIG)
	signoff run signoff/gelcol_column.toml

# Draw the column and its leaves into build/gds
layout:
	rm -rf build/layout build/gds
	mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		../../layout/gelcol_column.tcl
	for cell in gelcol_pixel gelcol_sample gelcol_comparator gelcol_level_shifter \
		gelcol_line_driver gelcol_creset_driver gelcol_column; do test -s build/gds/$$cell.gds || exit 1; done

clean:
	rm -rf build
