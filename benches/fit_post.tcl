#!/usr/bin/env tclsh
# fit error of one frame of sixteen pixels, and its slope against the packet delivered in that frame
# the deck names the frame in fit_frame, 0 being the first after wake-up

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts count.tcl]
source [file join $root scripts mosfets.tcl]
source [file join $root scripts fit.tcl]

set folder $env(SIGNOFF_DIR)

# figures the deck printed
set channel [open [file join $folder run.log] r]
set log [read $channel]
close $channel
foreach name {samples sample_ns grid_ns fit_frame} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value]} {
        puts stderr "fit_post: run.log has no $name"
        exit 1
    }
    set $name $value
}
set light {}
for {set column 0} {$column < 16} {incr column} {
    if {![regexp -line "^iph$column\\s*=\\s*(\\S+)" $log -> value]} {
        puts stderr "fit_post: run.log has no iph$column"
        exit 1
    }
    lappend light $value
}
set samples [expr {int($samples)}]
set fit_frame [expr {int($fit_frame)}]

# charge into each photodiode, sampled once a slot just before clk rises
set channel [open [file join $folder charge.txt] r]
set rows {}
foreach line [split [string trim [read $channel]] \n] {
    if {[llength $line] != 32} {
        puts stderr "fit_post: charge.txt row of [llength $line] fields"
        exit 1
    }
    lappend rows $line
}
close $channel

if {[catch {
    set records [stream::read [file join $folder stream.txt]]
    set frames [stream::frames $records $samples]
    set counts [stream::counts $records $samples $fit_frame]
} message]} {
    puts stderr "fit_post: $message"
    exit 1
}

# packets of the fitted frame: all but the last decision, whose slots reset instead
set delivered 0.0
set packets 0
for {set column 0} {$column < 16} {incr column} {
    set frame [lindex [dict get $frames $column] $fit_frame]
    set first [lindex $frame 0 0]
    set last [lindex $frame end 0]
    foreach record [lrange $frame 0 end-1] { incr packets [lindex $record 3] }
    foreach slot [list $first $last] {
        if {$slot >= [llength $rows]} {
            puts stderr "fit_post: charge.txt ends before slot $slot"
            exit 1
        }
    }
    set start [lindex $rows $first [expr {2 * $column + 1}]]
    set end [lindex $rows $last [expr {2 * $column + 1}]]
    set delivered [expr {$delivered + $end - $start}]
}
if {$packets == 0} {
    puts stderr "fit_post: no packet in frame $fit_frame"
    exit 1
}
set packet [expr {$delivered / $packets}]
set expected [expr {$samples * $sample_ns * 1e-9 / $packet}]

set column 0
foreach count $counts {
    puts "count$column = $count"
    incr column
}
puts "packet_fc = [expr {$packet * 1e15}]"
puts "fit_error_counts = [fit::largest_distance $light $counts]"
puts "slope_error_pct = [fit::slope_error $light $counts $expected]"

if {[catch {mosfets::count [file join $folder run.sp] $root} total]} {
    puts stderr "fit_post: $total"
    exit 1
}
puts "mosfets = $total"
