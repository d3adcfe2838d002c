BUILD := build
COSIM := $(BUILD)/rtl/sequencer_cosim.vvp

.PHONY: all rtl conversion test clean

GENERATED := spice/pixel_row.spice spice/analog_row.spice benches/sequencer_io.spice benches/sequencer_cosim.sv benches/row_bench.spice

all: rtl $(GENERATED)

rtl: $(COSIM)

$(COSIM): rtl/scan_sequencer.sv benches/sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s sequencer_cosim $^

spice/pixel_row.spice: scripts/pixel_row.tcl
	tclsh $< > $@

benches/sequencer_io.spice: scripts/sequencer_io.tcl
	tclsh $< spice > $@

benches/sequencer_cosim.sv: scripts/sequencer_io.tcl
	tclsh $< verilog > $@

conversion: all
	signoff sim signoff/cunpixrow.toml conversion --corner tt

test: all
	tclsh tests/run.tcl

clean:
	rm -rf $(BUILD)

spice/analog_row.spice: scripts/analog_row.tcl
	tclsh $< > $@

benches/row_bench.spice: scripts/row_bench.tcl
	tclsh $< > $@
