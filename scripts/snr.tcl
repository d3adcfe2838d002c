#!/usr/bin/env tclsh
# snr of one pixel's frame counts: tclsh scripts/snr.tcl -samples N -column K -ideal X stream.txt

source [file join [file dirname [file normalize [info script]]] count.tcl]

namespace eval snr {}

# Inf passes string is double, and NaN fails later with an unclear message, so both are
# refused here.
proc snr::finite {value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} below]} {
        return 0
    }
    return $below
}

# 20 log10 of the ideal count over the rms of count - ideal
proc snr::db {counts ideal} {
    if {![finite $ideal] || $ideal <= 0} {
        error "ideal count must be a positive number, got '$ideal'"
    }
    if {![llength $counts]} {
        error "no counts"
    }
    set sum 0.0
    foreach count $counts {
        if {![finite $count]} {
            error "count '$count' is not a number"
        }
        set sum [expr {$sum + ($count - $ideal) ** 2}]
    }
    if {$sum == 0} {
        error "every count equals the ideal count $ideal, so the SNR is unbounded"
    }
    return [expr {20 * log10($ideal / sqrt($sum / [llength $counts]))}]
}

# every frame of one pixel in a stream, against its ideal count
proc snr::from_stream {path samples column ideal} {
    if {![string is entier -strict $samples] || $samples < 1} {
        error "samples must be a positive integer, got '$samples'"
    }
    if {![string is entier -strict $column] || $column < 0 || $column > 15} {
        error "column must be an integer from 0 to 15, got '$column'"
    }
    if {![finite $ideal] || $ideal <= 0 || $ideal > $samples} {
        error "ideal count must be above 0 and at most $samples, got '$ideal'"
    }
    set records [stream::read $path]
    set frames [stream::frames $records $samples]

    # stream::frames drops a frame still open at the end, so the tail is checked here
    set decisions [dict create]
    foreach record $records {
        dict incr decisions [lindex $record 1]
    }
    dict for {pixel number} $decisions {
        if {$number % $samples} {
            error "$path: pixel $pixel: last frame cut short at [expr {$number % $samples}] of $samples samples"
        }
    }

    set counts {}
    if {[dict exists $frames $column]} {
        foreach frame [dict get $frames $column] {
            lappend counts [stream::count $frame]
        }
    }
    if {[llength $counts] < 2} {
        error "$path: pixel $column needs two or more complete frames, got [llength $counts]"
    }
    return [db $counts $ideal]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create -samples {} -column {} -ideal {}]
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        if {![dict exists $options $option]} {
            puts stderr "unknown option $option"
            exit 2
        }
        dict set options $option $value
    }
    if {[llength $argv] != 1 || {} in [dict values $options]} {
        puts stderr "usage: snr.tcl -samples N -column K -ideal X stream.txt"
        exit 2
    }
    lassign [dict values $options] samples column ideal
    if {[catch {snr::from_stream [lindex $argv 0] $samples $column $ideal} result]} {
        puts stderr "snr: $result"
        exit 1
    }
    puts [format "snr_db = %.3f" $result]
}
