#!/usr/bin/env tclsh
# tests of the count, fit, snr, mosfet and convergence scripts: tclsh tests/run.tcl

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts count.tcl]
source [file join $root scripts fit.tcl]
source [file join $root scripts snr.tcl]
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

test count-rising {known counts, ones less a half, rising along the row} {
    counts stream_rising.txt 16
} {-0.5 0.5 1.5 2.5 3.5 4.5 5.5 6.5 7.5 8.5 9.5 10.5 11.5 12.5 13.5 14.5}

test count-falling {known counts, falling along the row} {
    counts stream_falling.txt 16
} {14.5 13.5 12.5 11.5 10.5 9.5 8.5 7.5 6.5 5.5 4.5 3.5 2.5 1.5 0.5 -0.5}

test count-second-frame {the second frame is counted on its own} {
    counts stream_rising.txt 16 1
} {0.5 1.5 2.5 3.5 4.5 5.5 6.5 7.5 8.5 9.5 10.5 11.5 12.5 13.5 14.5 15.5}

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

# snr of a list of counts

test snr-known {9 and 11 about 10 are 1 count rms, 20 log10(10) = 20 dB} {
    near [snr::db {9 11 9 11} 10] 20
} 1

# 10 log10 would give 20 dB
test snr-twenty-log {99 and 101 about 100 are 1 count rms, 20 log10(100) = 40 dB} {
    near [snr::db {99 101} 100] 40
} 1

# the variance, 4, would give 20 log10(25) = 27.959 dB
test snr-rms-not-variance {98 and 102 about 100 are 2 counts rms, 20 log10(50) = 33.979 dB} {
    near [snr::db {98 102} 100] 33.979400087 1e-6
} 1

# the mean distance, 1, gives 26.021 dB, division by n - 1 gives 18.751 dB and the
# deviation about the mean count, sqrt(3), gives 21.249 dB
test snr-rms-over-n {one count in four 4 off, rms sqrt(16 / 4) = 2 about 20, so 20 dB} {
    near [snr::db {20 20 24 20} 20] 20
} 1

# errors 7 and -1 against 50 are 5 rms. The mean count 53 in place of the ideal gives
# 20.506 dB, the deviation about the mean, 4, gives 21.938 dB.
test snr-ideal-not-mean {57 and 49 against 50, rms 5, 20 log10(10) = 20 dB} {
    near [snr::db {57 49} 50] 20
} 1

# errors -7 and 1, the mirror of the case above. The mean count 47 in place of the ideal
# gives 19.463 dB.
test snr-sign {43 and 51 against 50, rms 5, 20 log10(10) = 20 dB} {
    near [snr::db {43 51} 50] 20
} 1

# the first count taken as the ideal gives 12.553 dB in this order and 9.031 dB in the other
test snr-operands {a count of 60 among 40s against 50, rms 10, 20 log10(5) = 13.979 dB} {
    list [near [snr::db {60 40 40 60} 50] 13.979400087 1e-6] \
        [near [snr::db {40 60 60 40} 50] 13.979400087 1e-6]
} {1 1}

test snr-third {64 frames of 85 or 86 at 256 / 3: errors 1/3 and 2/3, 48.165 and 42.144 dB} {
    set ideal [expr {256 / 3.0}]
    list [near [snr::db [lrepeat 64 85] $ideal] 48.164799306 1e-6] \
        [near [snr::db [lrepeat 64 86] $ideal] 42.144199393 1e-6]
} {1 1}

test snr-unbounded {counts equal to the ideal fail} -body {
    snr::db {12 12 12} 12
} -returnCodes error -match glob -result {*unbounded*}

test snr-empty {no counts fail} -body {
    snr::db {} 12
} -returnCodes error -match glob -result {*no counts*}

test snr-not-a-number {a count that is not a number fails} -body {
    snr::db {12 x 12} 10
} -returnCodes error -match glob -result {*'x' is not a number*}

test snr-infinite {an infinite count fails} -body {
    snr::db {12 Inf} 10
} -returnCodes error -match glob -result {*'Inf' is not a number*}

test snr-ideal-zero {an ideal count of zero fails} -body {
    snr::db {1 2} 0
} -returnCodes error -match glob -result {*must be a positive number*}

test snr-ideal-negative {a negative ideal count fails} -body {
    snr::db {-9 -11} -10
} -returnCodes error -match glob -result {*must be a positive number*}

test snr-ideal-not-a-number {an ideal count that is not a number fails} -body {
    snr::db {1 2} ten
} -returnCodes error -match glob -result {*must be a positive number*}

# snr of a stream

proc snr_of {name column ideal} { snr::from_stream [case $name] 64 $column $ideal }

test snr-stream-counts {pixel c alternates 32 + s and 32 - s ones, s = c + 1 rising, 16 - c falling} {
    list [counts snr_rising.txt 64 0] [counts snr_rising.txt 64 3] \
        [counts snr_falling.txt 64 0] [counts snr_falling.txt 64 1]
} {{32.5 33.5 34.5 35.5 36.5 37.5 38.5 39.5 40.5 41.5 42.5 43.5 44.5 45.5 46.5 47.5} {30.5 29.5 28.5 27.5 26.5 25.5 24.5 23.5 22.5 21.5 20.5 19.5 18.5 17.5 16.5 15.5} {47.5 46.5 45.5 44.5 43.5 42.5 41.5 40.5 39.5 38.5 37.5 36.5 35.5 34.5 33.5 32.5} {15.5 16.5 17.5 18.5 19.5 20.5 21.5 22.5 23.5 24.5 25.5 26.5 27.5 28.5 29.5 30.5}}

# counts 31.5 + s and 31.5 - s against 31.5 are s off, and 20 log10(31.5 / s) for s = 1, 2, 4,
# 8 and 16 is 29.966, 23.946, 17.925, 11.904 and 5.884 dB
test snr-stream-rising {rising: columns 0, 1, 3, 7 and 15 about 31.5} {
    lmap column {0 1 3 7 15} expected {29.966211076 23.945611163 17.925011249 11.904411336 5.883811423} {
        near [snr_of snr_rising.txt $column 31.5] $expected 1e-6
    }
} {1 1 1 1 1}

test snr-stream-falling {falling: columns 0, 8, 12, 14 and 15 about 31.5} {
    lmap column {0 8 12 14 15} expected {5.883811423 11.904411336 17.925011249 23.945611163 29.966211076} {
        near [snr_of snr_falling.txt $column 31.5] $expected 1e-6
    }
} {1 1 1 1 1}

# 47.5 and 15.5 against 19.5 are 28 and -4 off, rms sqrt((784 + 16) / 2) = 20. The mean count
# 31.5 in place of the ideal gives 3.946 dB, and the deviation about the mean, 16, gives 1.718 dB.
test snr-stream-offset {the s = 16 pixel against an ideal of 19.5 is 20 log10(19.5 / 20) = -0.220 dB} {
    list [near [snr_of snr_rising.txt 15 19.5] -0.219907686 1e-6] [near [snr_of snr_falling.txt 0 19.5] -0.219907686 1e-6]
} {1 1}

# 35.5 and 27.5 against 34.5 are 1 and -7 off, rms 5
test snr-stream-above-mean {rising column 3 against 34.5 is 20 log10(6.9) = 16.777 dB} {
    near [snr_of snr_rising.txt 3 34.5] 16.776981815 1e-6
} 1

# 100 of the last frame's 1024 decisions are cut, which leaves 57 rounds of sixteen and 12
# more, so pixels 0 to 11 stop at 58 samples and pixels 12 to 15 at 57
test snr-stream-truncated {a stream cut inside its last frame fails} -body {
    snr_of snr_cut.txt 15 32
} -returnCodes error -match glob -result {*pixel 0: last frame cut short at 58 of 64*}

test snr-stream-truncated-any {the cut stream fails for every pixel} {
    lmap column {0 5 11 12 15} { catch {snr_of snr_cut.txt $column 32} }
} {1 1 1 1 1}

test snr-stream-one-frame {one frame fails} -body {
    snr_of snr_one_frame.txt 0 32
} -returnCodes error -match glob -result {*pixel 0 needs two or more complete frames, got 1*}

test snr-stream-wrong-length {frames of 32 samples in a stream of 64 fail} -body {
    snr::from_stream [case snr_rising.txt] 32 0 16
} -returnCodes error -match glob -result {*outside a frame*}

test snr-stream-column {a column outside the row fails} -body {
    snr_of snr_rising.txt 16 32
} -returnCodes error -match glob -result {*from 0 to 15*}

test snr-stream-ideal-above {an ideal count above the samples fails} -body {
    snr_of snr_rising.txt 0 65
} -returnCodes error -match glob -result {*at most 64*}

test snr-command {the command prints the rising column 15 figure, 20 log10(31.5 / 16)} {
    exec tclsh [file join $root scripts snr.tcl] -samples 64 -column 15 -ideal 31.5 \
        [case snr_rising.txt]
} {snr_db = 5.884}

test snr-command-fails {the command exits non-zero on a cut stream} -body {
    exec tclsh [file join $root scripts snr.tcl] -samples 64 -column 0 -ideal 32 \
        [case snr_cut.txt]
} -returnCodes error -match glob -result {*cut short*}

test snr-command-usage {the command exits non-zero without its ideal count} -body {
    exec tclsh [file join $root scripts snr.tcl] -samples 64 -column 0 [case snr_rising.txt]
} -returnCodes error -match glob -result {*usage*}

# solver convergence table

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a finished scan run at ff whose sixteen counts are the pixel numbers, one of them raised
proc scan_run {folder setting {raised {}} {status 0}} {
    set figures ""
    for {set column 0} {$column < 16} {incr column} {
        append figures "count$column = [expr {$column + 0.5 + ($column in $raised)}]\n"
    }
    append figures "packet_fc = 10.2\nfit_error_counts = 0.48\nslope_error_pct = 4.5\n"
    set run [file join $folder spec solver_scan ff]
    write [file join $folder scan.$setting.log] "exit = $status\ncpu_user_s = 600\ncpu_system_s = 6\n"
    write [file join $folder scan.$setting spec solver_scan ff post.log] $figures
    write [file join $folder scan.$setting spec solver_scan ff run.sp] ".options klu $setting\n"
    return [file join $folder scan.$setting.log]
}

proc table {args} {
    exec tclsh [file join $::root scripts convergence.tcl] {*}$args
}

test convergence-compare {counts against the reference's, and the CPU of the run} -setup {
    set folder [makeDirectory convergence_compare]
} -body {
    set table [table [scan_run $folder reference] [scan_run $folder candidate {3 9}]]
    list [regexp -line {^scan\s+reference\s+0\s+10\.1\s.*\ssame\s} $table] \
        [regexp -line {^scan\s+candidate\s.*\s1 on 2 px\s} $table]
} -cleanup {
    removeDirectory convergence_compare
} -result {1 1}

test convergence-failed-run {a run that exited non-zero fails the table} -setup {
    set folder [makeDirectory convergence_failed]
} -body {
    table [scan_run $folder reference] [scan_run $folder candidate {} 1]
} -cleanup {
    removeDirectory convergence_failed
} -returnCodes error -match glob -result {*1 runs failed*}

test convergence-missing-figure {a run without its fit error fails the table} -setup {
    set folder [makeDirectory convergence_missing]
} -body {
    set log [scan_run $folder reference]
    write [file join $folder scan.reference spec solver_scan ff post.log] "count0 = 0.5\n"
    table $log
} -cleanup {
    removeDirectory convergence_missing
} -returnCodes error -match glob -result {*1 runs failed*}

set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
