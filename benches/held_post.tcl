#!/usr/bin/env tclsh
# ones of the held pixel's first frame, and the charge a packet delivered in it

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts count.tcl]

set folder $env(SIGNOFF_DIR)
set column 0
set samples 128

if {[catch {
    set frames [stream::frames [stream::read [file join $folder stream.txt]] $samples]
} message]} {
    puts stderr "held_post: $message"
    exit 1
}
if {[dict keys $frames] ne $column} {
    puts stderr "held_post: frames of columns [dict keys $frames], not of column $column alone"
    exit 1
}
set frame [lindex [dict get $frames $column] 0]

set ones 0
foreach record $frame { incr ones [lindex $record 3] }

# the last decision's slot resets instead of taking a packet
set packets 0
foreach record [lrange $frame 0 end-1] { incr packets [lindex $record 3] }
set charge {}
set channel [open [file join $folder held_charge.txt] r]
foreach line [split [string trim [read $channel]] \n] {
    lappend charge [lindex $line 1]
}
close $channel
set first [lindex $frame 0 0]
set last [lindex $frame end 0]
if {$last >= [llength $charge] || $packets == 0} {
    puts stderr "held_post: held_charge.txt ends before slot $last"
    exit 1
}

puts "held_ones = $ones"
puts "held_count = [stream::count $frame]"
puts "packet_fc = [expr {1e15 * ([lindex $charge $last] - [lindex $charge $first]) / $packets}]"
