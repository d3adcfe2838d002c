BUILD := build
COSIM := $(BUILD)/rtl/sequencer_cosim.vvp

.PHONY: all rtl layout plot conversion test clean crossings bias-crossings flow figures datasheet-plots model-records

GENERATED := spice/pixel_row.spice spice/analog_row.spice benches/sequencer_io.spice benches/sequencer_cosim.sv benches/row_bench.spice \
	benches/row_lines.spice

LAYOUTS := $(BUILD)/layout/pixel_row.gds $(BUILD)/layout/latch.gds

PLOTS := doc/pixel_layout.png doc/pixel_row_layout.png doc/latch_layout.png

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: rtl $(GENERATED) layout

rtl: $(COSIM)

layout: $(LAYOUTS)

plot: $(PLOTS)

$(COSIM): rtl/scan_sequencer.sv benches/sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s sequencer_cosim $^

spice/pixel_row.spice: scripts/pixel_row.tcl
	tclsh $< > $@

benches/sequencer_io.spice: scripts/sequencer_io.tcl
	tclsh $< spice > $@

benches/sequencer_cosim.sv: scripts/sequencer_io.tcl
	tclsh $< verilog > $@

$(BUILD)/layout/%.gds: layout/%.tcl layout/shapes.tcl
	rm -f $@
	$(MAGIC) $< < /dev/null
	test -s $@

# the pixel's own GDS is written with the row's
doc/pixel_layout.png: layout/plot.py $(BUILD)/layout/pixel_row.gds
	$(PYTHON_EXE) $< $(BUILD)/layout/pixel.gds $@

doc/pixel_row_layout.png: layout/plot.py $(BUILD)/layout/pixel_row.gds
	$(PYTHON_EXE) $< $(BUILD)/layout/pixel_row.gds $@

doc/latch_layout.png: layout/plot.py $(BUILD)/layout/latch.gds
	$(PYTHON_EXE) $< $(BUILD)/layout/latch.gds $@

conversion: all
	signoff sim signoff/cunpixrow.toml conversion --corner tt

test: all
	tclsh tests/run.tcl
	tclsh tests/model.tcl

clean:
	rm -rf $(BUILD)

# the scan sequencer through the kit's OpenROAD flow, in build/flow
flow:
	bash flow/run.sh

spice/analog_row.spice: scripts/analog_row.tcl
	tclsh $< > $@

benches/row_bench.spice: scripts/row_bench.tcl
	tclsh $< > $@

benches/row_lines.spice: scripts/row_lines.tcl
	tclsh $< > $@

# crossings of the locked corners, outside CI
CROSSINGS := ss_85c ff_1v71_85c ff_m20c ff_rc_high ss_rc_low

# longest first, so that make -j2 ends sooner
CROSSING_BENCHES := clock_start driver latch ladder reset buffer_loop clock_leak bias_start vtp

CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),$(BUILD)/crossings/$(bench).$(corner).log))

crossings: $(CROSSING_RUNS)
	tclsh scripts/crossings.tcl $(CROSSING_RUNS) > $(BUILD)/crossings/table.txt; \
	status=$$?; cat $(BUILD)/crossings/table.txt; exit $$status

# A failed run still writes its log, with its exit status, so that the other runs go on and
# the table shows the failure.
.SECONDEXPANSION:
$(BUILD)/crossings/%.log: SHELL := /bin/bash
$(BUILD)/crossings/%.log: benches/$$(basename $$*).sp benches/crossings.toml signoff/cunpixrow.toml signoff/cunpixrow.limits.toml $(wildcard spice/*.spice) benches/row_lines.spice $(LAYOUTS)
	mkdir -p $(dir $@)
	status=0; /usr/bin/time -f "cpu_user_s = %U\ncpu_system_s = %S" -o $@.time \
	  signoff sim benches/crossings.toml $(basename $*) --corner $(subst .,,$(suffix $*)) \
	  -D crossing=$(subst .,,$(suffix $*)) > $@.tmp 2>&1 || status=$$?; \
	echo "exit = $$status" >> $@.tmp; cat $@.time >> $@.tmp; rm -f $@.time; mv $@.tmp $@

# the bias's releases at every crossing of process, supply and temperature, outside CI
BIAS_CROSSINGS := tt ss ff ss_85c ff_1v71_85c ff_m20c tt_1v71_m20c tt_1v71_85c tt_1v89_m20c tt_1v89_85c \
	ss_1v89_m20c ss_1v89_85c ff_1v71_m20c
BIAS_RUNS := $(foreach corner,$(BIAS_CROSSINGS),$(BUILD)/crossings/bias_start.$(corner).log)

bias-crossings: $(BIAS_RUNS)
	tclsh scripts/crossings.tcl $(BIAS_RUNS) > $(BUILD)/crossings/bias_table.txt; \
	status=$$?; cat $(BUILD)/crossings/bias_table.txt; exit $$status

# datasheet plots: figures collects from the sign-off run in build/signoff/cunpixrow (RUN
# names it), and datasheet-plots draws them from the collected file with matplotlib
PLOT_PYTHON ?= python3
RUN ?= an unnamed sign-off run

figures:
	mkdir -p doc/plots
	$(PLOT_PYTHON) doc/plots.py collect "$(RUN)" $(BUILD)/signoff/cunpixrow > doc/plots/figures.txt.new
	mv doc/plots/figures.txt.new doc/plots/figures.txt

datasheet-plots:
	$(PLOT_PYTHON) doc/plots.py plot doc/plots/figures.txt doc

# records of the model too long for CI, from the parameters of a characterisation at tt
MODEL_PARAMS ?= $(BUILD)/model_tt/spec/model/tt/model.params

$(BUILD)/model_tt/spec/model/tt/model.params: | all
	signoff sim signoff/cunpixrow.toml model --corner tt --out $(BUILD)/model_tt

model-records: $(MODEL_PARAMS) rtl/scan_sequencer.sv model/cunpixrow_model.sv model/model_tb.sv model/runs.tcl model/records.tcl
	mkdir -p $(BUILD)/model_records
	tclsh model/records.tcl $(MODEL_PARAMS) $(BUILD)/model_records
	cat $(BUILD)/model_records/records.txt

# solver settings of the whole-row benches against the reference, outside CI
# Each setting's decks are the benches' own with the .options line replaced, so CI's decks stay
# as they are. HELD_SETTINGS screen on the held deck, ROW_SETTINGS also run conversion and scan.
SOLVER_reference := reltol=1e-3 bypass=0
# tighter than the reference on both the step's relative and its charge tolerance, to show that
# the reference itself has converged
SOLVER_tight_reltol_5e-4_chgtol_1e-16 := reltol=5e-4 bypass=0 chgtol=1e-16
# tighter than the reference on one tolerance each, to show which of the two moves a count
SOLVER_tight_reltol_5e-4 := reltol=5e-4 bypass=0
SOLVER_tight_chgtol_1e-16 := reltol=1e-3 bypass=0 chgtol=1e-16
SOLVER_reltol_1e-3 := reltol=1e-3 bypass=1
SOLVER_nobypass_reltol_2e-3 := reltol=2e-3 bypass=0
SOLVER_reltol_2e-3 := reltol=2e-3 bypass=1
SOLVER_nobypass_reltol_3e-3 := reltol=3e-3 bypass=0
SOLVER_reltol_3e-3_chgtol_1e-16 := reltol=3e-3 bypass=1 chgtol=1e-16
SOLVER_nobypass_reltol_5e-3_chgtol_1e-16 := reltol=5e-3 bypass=0 chgtol=1e-16
SOLVER_nobypass_reltol_5e-3_gear := reltol=5e-3 bypass=0 method=gear
SOLVER_nobypass_reltol_5e-3_trtol_1 := reltol=5e-3 bypass=0 trtol=1
SOLVER_nobypass_chgtol_1e-16 := reltol=1e-2 bypass=0 chgtol=1e-16
SOLVER_chgtol_1e-17 := reltol=1e-2 bypass=1 chgtol=1e-17
SOLVER_ci := reltol=1e-2 bypass=1

HELD_SETTINGS ?= reference reltol_1e-3 nobypass_reltol_2e-3 reltol_2e-3 nobypass_reltol_3e-3 reltol_3e-3_chgtol_1e-16 \
	nobypass_reltol_5e-3_chgtol_1e-16 nobypass_reltol_5e-3_gear nobypass_reltol_5e-3_trtol_1 nobypass_chgtol_1e-16 chgtol_1e-17 ci
ROW_SETTINGS ?= reference reltol_1e-3 nobypass_reltol_2e-3 reltol_2e-3 nobypass_reltol_5e-3_chgtol_1e-16

CORNER_held := tt
CORNER_conversion := tt
CORNER_scan := ff

# longest first, so that make -j3 ends sooner
CONVERGENCE_RUNS := $(foreach setting,$(ROW_SETTINGS),$(foreach bench,conversion scan,$(BUILD)/convergence/runs/$(bench).$(setting).log)) \
	$(foreach setting,$(HELD_SETTINGS),$(BUILD)/convergence/runs/held.$(setting).log)

.PHONY: convergence convergence-table

convergence: $(CONVERGENCE_RUNS)
	tclsh scripts/convergence.tcl $(CONVERGENCE_RUNS) > $(BUILD)/convergence/table.txt; \
	status=$$?; cat $(BUILD)/convergence/table.txt; exit $$status

# the table of the runs that have finished so far, while others go on
convergence-table:
	tclsh scripts/convergence.tcl $(wildcard $(BUILD)/convergence/runs/*.log)

$(BUILD)/convergence/decks/%.sp: benches/$$(*F).sp
	test -n "$(SOLVER_$(*D))"
	test "$$(grep -c '^\.options klu bypass=[01] reltol=[0-9e.-]*$$' $<)" = 1
	mkdir -p $(dir $@)
	sed 's/^\.options klu bypass=[01] reltol=[0-9e.-]*$$/.options klu $(SOLVER_$(*D))/' $< > $@

# as the crossings, a failed run still writes its log
$(BUILD)/convergence/runs/%.log: SHELL := /bin/bash
$(BUILD)/convergence/runs/%.log: $(BUILD)/convergence/decks/$$(subst .,,$$(suffix $$*))/$$(basename $$*).sp benches/convergence.toml \
		benches/held_post.tcl benches/fit_post.tcl benches/row_bench.spice benches/sequencer_io.spice \
		signoff/cunpixrow.toml signoff/cunpixrow.limits.toml $(wildcard spice/*.spice) $(LAYOUTS) $(COSIM)
	mkdir -p $(dir $@)
	status=0; /usr/bin/time -f "cpu_user_s = %U\ncpu_system_s = %S" -o $@.time \
	  signoff sim -j 1 benches/convergence.toml solver_$(basename $*) --corner $(CORNER_$(basename $*)) \
	  -D setting=$(subst .,,$(suffix $*)) --out $(BUILD)/convergence/runs/$* > $@.tmp 2>&1 || status=$$?; \
	echo "exit = $$status" >> $@.tmp; cat $@.time >> $@.tmp; rm -f $@.time; mv $@.tmp $@
