#!/usr/bin/env tclsh
# first valid decision after release, and every rule that the decisions from there on must keep

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts count.tcl]
source [file join $root scripts mosfets.tcl]

set folder $env(SIGNOFF_DIR)
set slot_ns 20.0
set cycle_ns 320.0
set decision_margin 0.015
set packet_tolerance 0.02
set reset_tolerance 0.010
set live_fraction 0.5
set never 1e6

proc fail {message} {
    puts stderr "wakeup_post: $message"
    exit 1
}

set channel [open [file join $folder run.log] r]
set log [read $channel]
close $channel
foreach name {release_ns grid_ns} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value]} { fail "run.log has no $name" }
    set $name $value
}
if {$grid_ns != $slot_ns} { fail "grid of $grid_ns ns, expected one sample a slot" }

# one row a slot, 1 ns before clk rises: pd0..15, vthr, vrst, charge0..15
set rows {}
set channel [open [file join $folder wake.txt] r]
foreach line [split [string trim [read $channel]] \n] {
    if {[llength $line] != 68} { fail "wake.txt row of [llength $line] fields" }
    set row {}
    foreach {time value} $line { lappend row $value }
    lappend rows $row
}
close $channel
proc pd {slot column} { lindex $::rows $slot $column }
proc threshold {slot} { lindex $::rows $slot 16 }
proc reset_level {slot} { lindex $::rows $slot 17 }
proc charge {slot column} { lindex $::rows $slot [expr {18 + $column}] }

if {[catch {stream::read [file join $folder stream.txt]} records]} { fail $records }
set last_slot [expr {[llength $rows] - 2}]

# record in slot k: decided in slot k-1, captured at clk rise k, packet in slot k
# Only the records after the release count, because the row scans before its power-down.
set clk_delay_ns [expr {$slot_ns + 1.0}]
set records [lmap record $records {
    set slot [lindex $record 0]
    expr {$slot <= $last_slot && $clk_delay_ns + ($slot - 1) * $slot_ns > $release_ns ? $record : [continue]}
}]
if {[llength $records] < 32} { fail "fewer than two scan cycles of decisions after the release" }
set first [lindex $records 0 0]

# settled packet: median of the packets after the first valid scan cycle, whose packets all
# start from the reset level; a single cycle can hold only one or two packets at ff
set packets {}
foreach record $records {
    lassign $record slot column start bit
    if {$bit} {
        set packet [expr {[charge [expr {$slot + 1}] $column] - [charge [expr {$slot - 1}] $column]}]
        lappend packets [list $slot $column $packet]
    }
}
set late [lmap entry $packets {expr {[lindex $entry 0] >= $first + 16 ? [lindex $entry 2] : [continue]}}]
if {[llength $late] < 3} { fail "too few packets after the first valid scan cycle to settle on" }
set late [lsort -real $late]
set settled [lindex $late [expr {[llength $late] / 2}]]
puts "packet_fc = [expr {$settled * 1e15}]"

# A decision marked valid counts only once every packet from it on is delivered, at least
# half the settled one, because the sequencer marks its slots valid whether or not the bias
# and clocks have restarted. No positive settled packet means no valid decision at all.
set valid_from $first
foreach entry $packets {
    lassign $entry slot column packet
    if {$packet < $live_fraction * $settled && $slot >= $valid_from} { set valid_from [expr {$slot + 1}] }
}
set valid [lmap record $records {expr {[lindex $record 0] >= $valid_from ? $record : [continue]}}]
if {$settled <= 0 || [llength $valid] == 0} {
    puts "first_valid_cycles = $never"
} else {
    set first_ns [expr {$clk_delay_ns + ([lindex $valid 0 0] - 1) * $slot_ns}]
    puts "first_valid_cycles = [expr {($first_ns - $release_ns) / $cycle_ns}]"
}

set violations 0
set wrong_decisions 0
foreach record $records {
    lassign $record slot column start bit
    set margin [expr {[pd [expr {$slot - 1}] $column] - [threshold [expr {$slot - 1}]]}]
    if {abs($margin) > $decision_margin && $bit != ($margin < 0)} {
        incr wrong_decisions
    }
}
set wrong_packets 0
foreach entry $packets {
    lassign $entry slot column packet
    if {abs($packet - $settled) > $packet_tolerance * $settled} { incr wrong_packets }
}

# each pixel's last reset before its first valid decision, released in the priming round
set worst_reset 0.0
for {set column 0} {$column < 16} {incr column} {
    set own [lsearch -inline -index 1 $records $column]
    set reset_slot [expr {[lindex $own 0] - 16}]
    set after [expr {$reset_slot + 1}]
    set error [expr {abs([pd $after $column] - [reset_level $after])}]
    if {$error > $worst_reset} { set worst_reset $error }
}
set bad_resets [expr {$worst_reset > $reset_tolerance}]

puts "wrong_decisions = $wrong_decisions"
puts "wrong_packets = $wrong_packets"
puts "reset_error_mv = [expr {$worst_reset * 1e3}]"
puts "violations = [expr {$wrong_decisions + $wrong_packets + $bad_resets}]"

if {[catch {mosfets::count [file join $folder run.sp] $root} total]} {
    puts stderr "wakeup_post: $total"
    exit 1
}
puts "mosfets = $total"
