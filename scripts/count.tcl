#!/usr/bin/env tclsh
# counts of the decision stream: tclsh scripts/count.tcl -samples N ?-frame K? stream.txt

namespace eval stream {}

# one record a line: slot column frame_start bit
proc stream::read {path} {
    set channel [open $path r]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel
    set records {}
    set last -1
    set number 0
    foreach line $lines {
        incr number
        if {[string match "#*" $line]} continue
        if {[llength $line] != 4} {
            error "$path:$number: expected slot column frame_start bit, got '$line'"
        }
        lassign $line slot column first bit
        foreach {value low high} [list $slot 0 1e18 $column 0 15 $first 0 1 $bit 0 1] {
            if {![string is entier -strict $value] || $value < $low || $value > $high} {
                error "$path:$number: field '$value' out of range in '$line'"
            }
        }
        if {$slot <= $last} {
            error "$path:$number: slot $slot does not follow $last"
        }
        set last $slot
        lappend records [list $slot $column $first $bit]
    }
    if {![llength $records]} {
        error "$path: no decisions"
    }
    return $records
}

# complete frames of each pixel, as lists of records
proc stream::frames {records samples} {
    set frames [dict create]
    set open [dict create]
    foreach record $records {
        lassign $record slot column first bit
        if {$first} {
            if {[dict exists $open $column]} {
                set length [llength [dict get $open $column]]
                error "pixel $column: frame cut short at $length of $samples samples (slot $slot)"
            }
            dict set open $column {}
        }
        if {![dict exists $open $column]} {
            error "pixel $column: decision at slot $slot outside a frame"
        }
        dict lappend open $column $record
        if {[llength [dict get $open $column]] == $samples} {
            dict lappend frames $column [dict get $open $column]
            dict unset open $column
        }
    }
    return $frames
}

# A frame's count is its ones less half a count. An incremental modulator that starts each
# frame below threshold leaves between N x and N x + 1 ones, so the half count centres the
# quantization error on the ideal count N x.
proc stream::count {frame} {
    set ones 0
    foreach record $frame {
        incr ones [lindex $record 3]
    }
    return [expr {$ones - 0.5}]
}

# count of frame k of every pixel
proc stream::counts {records samples {frame 0}} {
    set frames [frames $records $samples]
    set counts {}
    for {set column 0} {$column < 16} {incr column} {
        if {![dict exists $frames $column] || [llength [dict get $frames $column]] <= $frame} {
            error "pixel $column: the stream ends before frame $frame is complete"
        }
        lappend counts [count [lindex [dict get $frames $column] $frame]]
    }
    return $counts
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set samples 0
    set frame 0
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -samples { set samples $value }
            -frame { set frame $value }
            default { puts stderr "unknown option $option"; exit 2 }
        }
    }
    if {$samples < 1 || [llength $argv] != 1} {
        puts stderr "usage: count.tcl -samples N ?-frame K? stream.txt"
        exit 2
    }
    if {[catch {stream::counts [stream::read [lindex $argv 0]] $samples $frame} counts]} {
        puts stderr "count: $counts"
        exit 1
    }
    set column 0
    foreach count $counts {
        puts "count$column = $count"
        incr column
    }
}
