#!/usr/bin/env tclsh
# MOSFET instances in the column driver as simulated

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts mosfets.tcl]

if {[catch {mosfets::subcircuit [file join $env(SIGNOFF_DIR) run.sp] $root column_driver} total]} {
    puts stderr "driver_post: $total"
    exit 1
}
puts "mosfets = $total"
