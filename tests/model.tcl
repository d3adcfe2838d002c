#!/usr/bin/env tclsh
# tests of the model and of the figures made from its runs: tclsh tests/model.tcl

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts count.tcl]
source [file join $root scripts snr.tcl]
source [file join $root model runs.tcl]
configure -verbose {body error}

proc fail {message} { error $message }

set folder [file join [makeDirectory model_runs] run]
file mkdir $folder
set seed 1
set dark_amps 0
runs::compile $root

proc case {name} { return [file join $::here cases $name] }
proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# parameters with every noise but shot noise at zero and no C_x
proc quiet_parameters {path {leave {}}} {
    set channel [open [case model_quiet.params] r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    foreach line [split [string trim $text] \n] {
        if {[lindex $line 0] ne $leave} { puts $channel $line }
    }
    close $channel
    return $path
}

# crossing of 0 dB

test zero-db-known {crossing halfway in log between 1 and 4 for -6 and +6 dB} {
    near [runs::zero_db {1 0 0 -6 4 0 0 6}] 2.0 1e-9
} 1

test zero-db-first {the first level above 0 dB is taken, rising and falling after it} {
    list [near [runs::zero_db {1 0 0 -3 2 0 0 3 4 0 0 -1 8 0 0 9}] [expr {sqrt(2)}] 1e-9] \
        [near [runs::zero_db {1 0 0 -9 2 0 0 -3 4 0 0 3 8 0 0 1}] [expr {sqrt(8)}] 1e-9]
} {1 1}

test zero-db-plateau {a level at exactly 0 dB bounds the floor} {
    near [runs::zero_db {1 0 0 0 2 0 0 6}] 1.0 1e-9
} 1

test zero-db-never {SNR below 0 dB everywhere fails} -body {
    runs::zero_db {1 0 0 -6 2 0 0 -1}
} -returnCodes error -match glob -result {*stays below*}

test zero-db-above {SNR above 0 dB at the lowest level fails} -body {
    runs::zero_db {1 0 0 3 2 0 0 6}
} -returnCodes error -match glob -result {*lowest level*}

# model counts

test model-dark {with no light only the first decision is a one, a count of 0.5} {
    runs::dark dark [quiet_parameters [file join $folder quiet.params]] 0 1
} 0.5

test model-quarter {a quarter of full scale counts 64 of 256 beyond one count, within half a count} {
    set parameters [quiet_parameters [file join $folder quiet.params]]
    lassign [runs::snr_sweep quarter $parameters 0 1.6e-14 {0.25} 1] fraction count ideal db
    list [near $count 64 0.5] $ideal
} {1 64.0}

test model-gain {gain 3 takes the gain 3 packet, an eighth of gain 0} {
    set parameters [quiet_parameters [file join $folder quiet.params]]
    set counts [runs::scan gain3 $parameters 3 [lrepeat 16 [expr {0.25 * 1.6e-14 / 320e-9}]] 1]
    set count [runs::mean [runs::gather $counts $runs::columns]]
    expr {$count >= 255}
} 1

test model-cx {packets grow as pd falls below vthr, so a large C_x lowers the count at half scale} {
    set path [file join $folder cx.params]
    set channel [open $path w]
    puts $channel [string map {"cx0_ff 0" "cx0_ff 100"} [read [set in [open [case model_quiet.params] r]]]]
    close $in
    close $channel
    lassign [runs::snr_sweep cx $path 0 1.6e-14 {0.5} 1] fraction count ideal db
    expr {$count > 100 && $count < 126}
} 1

test model-missing-file {a missing parameter file is fatal} -body {
    runs::run missing [file join $folder none.params] {+run_us=1}
} -returnCodes error -match glob -result {*cannot open*}

test model-missing-name {a parameter missing from the file is fatal} -body {
    runs::run missing [quiet_parameters [file join $folder short.params] cpd_ff] {+run_us=1}
} -returnCodes error -match glob -result {*cpd_ff missing*}

set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
