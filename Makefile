# gelcol

CONFIG := signoff/gelcol.toml
CORNER ?= typical
BENCH ?= frame
RTL := rtl/gelcol_sequencer.sv
COSIM := benches/gelcol_sequencer_cosim.sv

.PHONY: all rtl sim frame crossings test clean

all: rtl

# Build the sequencer for co-simulation
rtl: build/rtl/gelcol_sequencer.vvp

build/rtl/gelcol_sequencer.vvp: $(RTL) $(COSIM)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL) $(COSIM)

# Run one bench at one corner
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the frame at the typical corner
frame: rtl
	signoff sim $(CONFIG) frame --corner typical

# Run the block benches at the crossings, outside CI
crossings: rtl
	signoff run crossings/gelcol_crossings.toml

# Run the project's own tests, then the whole sign-off
test: rtl
	tclsh tests/run.tcl
	signoff run $(CONFIG)

clean:
	rm -rf build
