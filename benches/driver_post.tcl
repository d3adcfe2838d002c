#!/usr/bin/env tclsh
# MOSFET instances in the column driver as simulated

set folder $env(SIGNOFF_DIR)
set channel [open [file join $folder cells.spice] r]
set text [read $channel]
close $channel

set inside 0
set count -1
foreach line [split $text "\n"] {
    if {[regexp -nocase {^\.subckt\s+column_driver\s} $line]} {
        set inside 1
        set count 0
        continue
    }
    if {$inside && [regexp -nocase {^\.ends} $line]} {
        set inside 0
        continue
    }
    if {$inside && [regexp -nocase {^x\S+\s.*sky130_fd_pr__[np]fet} $line]} {
        incr count
    }
}
if {$count < 0} {
    puts stderr "driver_post: no column_driver in cells.spice"
    exit 1
}
puts "mosfets = $count"
