#!/usr/bin/env tclsh
# the sequencer's testbench around the row model, then its reset test: tclsh tb/run.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/tb"}]
file mkdir $work

# ROW_MODEL names another model source, for trying one that has not landed yet
set model [expr {[info exists env(ROW_MODEL)] ? $env(ROW_MODEL) : "model/cunpixrow_model.sv"}]

proc run {what args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        puts $output
        puts stderr "$what failed"
        exit 1
    }
    return $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\d+)$" $output -> value]} {
        puts stderr "no line '$name = number' was printed"
        exit 1
    }
    return $value
}

# testbench around the model
run "compiling sequencer_tb" iverilog -g2012 -o $work/sequencer_tb.vvp -s sequencer_tb \
    rtl/scan_sequencer.sv tb/sequencer_tb.sv $model
set output [run "running sequencer_tb" vvp -n $work/sequencer_tb.vvp +model_params=tests/cases/model_nominal.params]
puts $output
figure $output failures

# reset test
run "compiling reset_tb" iverilog -g2012 -o $work/reset_tb.vvp -s reset_tb rtl/scan_sequencer.sv tb/reset_tb.sv
set output [run "running reset_tb" vvp -n $work/reset_tb.vvp]
puts $output
figure $output reset_unknowns
