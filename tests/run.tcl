#!/usr/bin/env tclsh
# tests of the count and fit scripts: tclsh tests/run.tcl

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts count.tcl]
source [file join $root scripts fit.tcl]
source [file join $root scripts mosfets.tcl]
configure -verbose {body error}

proc case {name} { return [file join $::here cases $name] }
proc counts {name samples {frame 0}} { stream::counts [stream::read [case $name]] $samples $frame }
proc near {a b {tolerance 1e-9}} { expr {abs($a - $b) <= $tolerance} }

# mosfet count

test mosfets-known {two inverters, an included nand and one primitive, continuation and comments} {
    mosfets::count [case mosfets_deck.sp] $root
} 9

test mosfets-subcircuit {one subcircuit, including an included one} {
    list [mosfets::subcircuit [case mosfets_deck.sp] $root inverter] \
        [mosfets::subcircuit [case mosfets_deck.sp] $root nand]
} {2 4}

test mosfets-missing-subcircuit {a subcircuit the deck does not define fails} -body {
    mosfets::subcircuit [case mosfets_deck.sp] $root column_driver
} -returnCodes error -match glob -result {*no subcircuit column_driver*}

test mosfets-missing-include {an include that cannot be found fails} -body {
    mosfets::count [case mosfets_missing.sp] $root
} -returnCodes error -match glob -result {*cannot find*}

# counts

test count-rising {known counts, rising along the row} {
    counts stream_rising.txt 16
} {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

test count-falling {known counts, falling along the row} {
    counts stream_falling.txt 16
} {15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0}

test count-second-frame {the second frame is counted on its own} {
    counts stream_rising.txt 16 1
} {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}

test count-wrong-length {frames of 32 samples in a stream of 16 fail} -body {
    counts stream_rising.txt 32
} -returnCodes error -match glob -result {*cut short*}

test count-truncated {a stream cut inside a frame fails} -body {
    counts stream_cut.txt 16
} -returnCodes error -match glob -result {*ends before frame 0*}

test count-garbled {a garbled line fails} -body {
    counts stream_garbled.txt 16
} -returnCodes error -match glob -result {*stream_garbled.txt:41:*}

test count-empty {an empty stream fails} -setup {
    set path [makeFile {} empty_stream.txt]
} -body {
    stream::read $path
} -cleanup {
    removeFile empty_stream.txt
} -returnCodes error -match glob -result {*no decisions*}

test count-command-fails {the command exits non-zero on a cut stream} -body {
    exec tclsh [file join $root scripts count.tcl] -samples 16 [case stream_cut.txt]
} -returnCodes error -match glob -result {*ends before*}

# fit

test fit-line {slope and offset of an exact line} {
    lassign [fit::line {1 2 3 4} {3 5 7 9}] slope offset
    list [near $slope 2] [near $offset 1]
} {1 1}

# x = 0 1 2 and y = 0 1 0 fit the flat line 1/3, so the middle point sits 2/3 off
test fit-error-known {known largest distance} {
    near [fit::largest_distance {0 1 2} {0 1 0}] [expr {2.0 / 3}]
} 1

# residuals 1, -1.8, 0.6 and 0.2 about y = 2x + 1 are orthogonal to the line, so they stay
test fit-error-order {unequal residuals, in both orders} {
    list [near [fit::largest_distance {0 1 2 3} {2 1.2 5.6 7.2}] 1.8] \
         [near [fit::largest_distance {3 2 1 0} {7.2 5.6 1.2 2}] 1.8]
} {1 1}

test fit-error-swapped {two pixels' counts swapped show as fit error} {
    set light {1 2 3 4 5 6}
    list [near [fit::largest_distance $light {10 20 30 40 50 60}] 0] \
         [expr {[fit::largest_distance $light {10 20 40 30 50 60}] > 5}]
} {1 1}

test fit-error-scale {twice the counts give twice the error} {
    near [fit::largest_distance {0 1 2} {0 2 0}] [expr {4.0 / 3}]
} 1

test fit-slope-error {slope within and outside its tolerance} {
    list [near [fit::slope_error {0 1 2} {0 2 4} 2.0] 0] \
         [near [fit::slope_error {0 1 2} {0 2 4} 1.0] 100] \
         [near [fit::slope_error {0 1 2} {5 5 5} 2.0] 100]
} {1 1 1}

test fit-flat-light {one light level fails} -body {
    fit::line {1 1 1} {1 2 3}
} -returnCodes error -match glob -result {*two distinct*}

test fit-short {one pair fails} -body {
    fit::largest_distance {1} {1}
} -returnCodes error -match glob -result {*two or more*}

set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
