#!/usr/bin/env tclsh
# signoff sim judges the rows, and this table only repeats its verdicts. A run counts as
# failed when it exited non-zero, lacks a figure or misses a row.

set shown {
    clock_start {faults edge_faults clk_to_p1_ns min_gap_ns lclk_margin_ns}
    driver {passes checks p3_margin_v g4_vm4_error_mv packet_gain0_fc}
    latch {delay_ns threshold_mv}
    ladder {range_ratio reversals q0_fc q7_fc}
    reset {residue_mv short_residue_mv}
    buffer_loop {phase_margin_deg unity_gain_mhz}
    clock_leak {leak_na}
    bias_start {settle_ns release_ns ramp_ns short_off_ns long_off_ns ibias_ua}
    vtp {vtp_cc}
}

proc read_log {path bench corner} {
    set run [dict create status "" cpu "" figures {} rows {}]
    set channel [open $path]
    set user ""
    set system ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^exit = (\d+)$} $line -> status]} {
            dict set run status $status
        } elseif {[regexp {^cpu_user_s = ([0-9.]+)$} $line -> user]} {
        } elseif {[regexp {^cpu_system_s = ([0-9.]+)$} $line -> system]} {
        } elseif {[regexp {^row (.*)$} $line -> row]} {
            dict lappend run rows $row
        } elseif {[regexp {runs in (\S+)$} $line -> folder]} {
            dict set run folder $folder
        }
    }
    close $channel

    # signoff sim shortens its line of figures, so they are read from the deck's own log
    if {[dict exists $run folder]} {
        set deck_log [file join [dict get $run folder] $bench $corner run.log]
        if {[file readable $deck_log]} {
            set channel [open $deck_log]
            foreach line [split [read $channel] \n] {
                if {[regexp {^(\w+)\s+=\s+(\S+)(\s|$)} $line -> name value]} {
                    dict set run figures $name $value
                }
            }
            close $channel
        }
    }
    if {$user ne "" && $system ne ""} {
        dict set run cpu [format %.0f [expr {$user + $system}]]
    }
    return $run
}

if {$argc == 0} {
    puts stderr "usage: crossings.tcl LOG..."
    exit 2
}

set failures 0
set total 0.0
puts [format "%-12s %-12s %-5s %6s  %s" bench crossing exit cpu_s figures]
foreach path $argv {
    if {![regexp {([^/]+)\.([^./]+)\.log$} $path -> bench corner]} {
        puts stderr "crossings: $path is not named BENCH.CORNER.log"
        exit 2
    }
    if {![dict exists $shown $bench]} {
        puts stderr "crossings: no figures are chosen for bench $bench"
        exit 2
    }
    if {[catch {read_log $path $bench $corner} run]} {
        puts [format "%-12s %-12s %-5s %6s  %s" $bench $corner - - "no log"]
        incr failures
        continue
    }
    set status [dict get $run status]
    set cpu [dict get $run cpu]
    set failed [expr {$status ne "0"}]
    if {$cpu ne ""} {
        set total [expr {$total + $cpu}]
    }
    set figures [dict get $run figures]
    set cells {}
    foreach name [dict get $shown $bench] {
        if {[dict exists $figures $name]} {
            set value [dict get $figures $name]
            if {[string is double -strict $value]} {
                set value [format %.4g $value]
            }
            lappend cells "$name=$value"
        } else {
            lappend cells "$name=none"
            set failed 1
        }
    }
    puts [format "%-12s %-12s %-5s %6s  %s" $bench $corner \
        [expr {$status eq "" ? "-" : $status}] [expr {$cpu eq "" ? "-" : $cpu}] [join $cells " "]]
    foreach row [dict get $run rows] {
        puts [format "%-38s row %s" "" $row]
        if {![regexp {^\S+, met\M} $row]} {
            set failed 1
        }
    }
    incr failures $failed
}
puts [format "CPU of all runs: %.1f min" [expr {$total / 60.0}]]
if {$failures > 0} {
    puts "$failures runs failed, lack a figure or miss a row"
    exit 1
}
