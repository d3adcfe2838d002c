#!/usr/bin/env tclsh
# records of cunpixrow_model that are too long for CI: tclsh model/records.tcl PARAMETERS FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts count.tcl]
source [file join $root scripts snr.tcl]
source [file join $root model runs.tcl]

proc fail {message} {
    puts stderr "records: $message"
    exit 1
}

if {[llength $argv] != 2} {
    puts stderr "usage: records.tcl PARAMETERS FOLDER"
    exit 2
}
lassign $argv parameter_file folder
set parameter_file [file normalize $parameter_file]
set folder [file normalize $folder]
set seed 1
set dark_amps 1e-12

set parameters [dict create]
set channel [open $parameter_file r]
foreach line [split [string trim [read $channel]] \n] {
    if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
        fail "$parameter_file: unreadable line '$line'"
    }
    dict set parameters {*}$line
}
close $channel

runs::compile $root
set table [open [file join $folder records.txt] w]
puts $table "# cunpixrow_model from $parameter_file, seed $seed, dark current $dark_amps A"

# counts against light at every gain, sixteen levels, two frames each
puts $table "\n# count against light: gain, fraction of the gain's full scale, mean count less dark count, ideal count"
set fractions {}
for {set k 0} {$k < 16} {incr k} { lappend fractions [expr {($k + 0.5) / 16}] }
set darks [dict create]
for {set gain 0} {$gain < 8} {incr gain} {
    set packet [expr {1e-15 * [dict get $parameters q${gain}_fc]}]
    set dark [runs::dark dark$gain $parameter_file $gain 2]
    dict set darks $gain $dark
    set light {}
    foreach fraction $fractions { lappend light [expr {$fraction * $packet / $runs::scan_period}] }
    set counts [runs::scan linearity$gain $parameter_file $gain $light 2]
    set worst 0.0
    set column 0
    foreach fraction $fractions {
        set count [expr {[runs::mean [dict get $counts $column]] - $dark}]
        set ideal [expr {$runs::scan_samples * $fraction}]
        puts $table [format "%d %.5f %.2f %.2f" $gain $fraction $count $ideal]
        if {abs($count - $ideal) > $worst} { set worst [expr {abs($count - $ideal)}] }
        incr column
    }
    puts [format "gain %d: dark count %.2f, largest distance from the ideal count %.2f" $gain $dark $worst]
}

# SNR against light at gain 0, 64 frames a level
puts $table "\n# SNR against light at gain 0: fraction of full scale, mean count less dark count, ideal count, SNR dB"
set q0 [expr {1e-15 * [dict get $parameters q0_fc]}]
set levels {0.001 0.003 0.01 0.03 0.1 0.3333333333 0.6 0.9}
foreach {fraction count ideal db} [runs::snr_sweep snr0 $parameter_file 0 $q0 $levels [dict get $darks 0]] {
    puts $table [format "%.4f %.2f %.2f %.2f" $fraction $count $ideal $db]
    puts [format "SNR at %.4f of full scale, gain 0: %.2f dB" $fraction $db]
}

# dynamic range, as the characterisation takes it
puts $table "\n# SNR at gain 7 near its floor: fraction of the gain 7 full scale, mean count less dark count, ideal count, SNR dB"
set q7 [expr {1e-15 * [dict get $parameters q7_fc]}]
lassign [runs::dynamic_range $parameter_file $q0 $q7] dark7 sweep status range
foreach {fraction count ideal db} $sweep {
    puts $table [format "%.6f %.3f %.3f %.2f" $fraction $count $ideal $db]
}
if {$status} {
    puts $table "\ndynamic range: none ($range, dark count at gain 7 [format %.2f $dark7])"
    puts "dynamic range: none ($range, dark count at gain 7 [format %.2f $dark7])"
} else {
    puts $table "\ndynamic range (dB) [format %.1f $range]"
    puts [format "dynamic range: %.1f dB (dark count at gain 7 %.2f)" $range $dark7]
}
close $table
