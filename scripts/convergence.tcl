#!/usr/bin/env tclsh
# Table of the solver settings, from the logs of `make convergence`. A run counts as failed
# when it exited non-zero or lacks a figure. Counts are compared with the reference setting's.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts count.tcl]

set reference reference
set held_samples 128

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc figures {path} {
    set figures [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)(\s|$)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# exit status, CPU and figures of one run; the deck's and the post's figures sit in its folder
proc read_run {path bench} {
    set run [dict create status "" cpu "" figures {} options "" bits {}]
    set user ""
    set system ""
    foreach line [split [slurp $path] \n] {
        if {[regexp {^exit = (\d+)$} $line -> status]} {
            dict set run status $status
        } elseif {[regexp {^cpu_user_s = ([0-9.]+)$} $line -> user]} {
        } elseif {[regexp {^cpu_system_s = ([0-9.]+)$} $line -> system]} {
        }
    }
    if {$user ne "" && $system ne ""} {
        dict set run cpu [expr {($user + $system) / 60.0}]
    }

    set folder [lindex [glob -nocomplain -type d [file join [file rootname $path] spec solver_$bench *]] 0]
    if {$folder eq ""} {
        return $run
    }
    foreach name {run.log post.log} {
        set file [file join $folder $name]
        if {[file readable $file]} {
            dict set run figures [dict merge [dict get $run figures] [figures $file]]
        }
    }
    set deck [file join $folder run.sp]
    if {[file readable $deck] && [regexp -line {^\.options\s+(.*)$} [slurp $deck] -> options]} {
        dict set run options $options
    }

    # the held pixel's first frame, as a string of decisions
    set stream [file join $folder stream.txt]
    if {$bench eq "held" && [file readable $stream]
            && ![catch {stream::frames [stream::read $stream] $::held_samples} frames]
            && [dict exists $frames 0]} {
        set bits ""
        foreach record [lindex [dict get $frames 0] 0] { append bits [lindex $record 3] }
        dict set run bits $bits
    }
    return $run
}

proc number {figures name {format %.3g}} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        return ""
    }
    return [format $format [dict get $figures $name]]
}

proc counts {figures} {
    set counts {}
    for {set column 0} {$column < 16} {incr column} {
        set count [number $figures count$column %g]
        if {$count eq ""} {
            return {}
        }
        lappend counts $count
    }
    return $counts
}

# against the reference: decisions that differ and the last of them, or the largest count
# difference and the pixels that differ by more than a quarter count
proc against {bench run base} {
    if {$bench eq "held"} {
        set bits [dict get $run bits]
        set reference [dict get $base bits]
        if {$bits eq "" || [string length $bits] != [string length $reference]} {
            return ""
        }
        set differ 0
        set last -1
        for {set index 0} {$index < [string length $bits]} {incr index} {
            if {[string index $bits $index] ne [string index $reference $index]} {
                incr differ
                set last $index
            }
        }
        return [expr {$differ ? "$differ bits, last $last" : "same"}]
    }
    set counts [counts [dict get $run figures]]
    set reference [counts [dict get $base figures]]
    if {![llength $counts] || ![llength $reference]} {
        return ""
    }
    set largest 0.0
    set pixels 0
    foreach count $counts base_count $reference {
        set difference [expr {abs($count - $base_count)}]
        set largest [expr {max($largest, $difference)}]
        if {$difference > 0.25} {
            incr pixels
        }
    }
    return [expr {$pixels ? "[format %g $largest] on $pixels px" : "same"}]
}

set runs [dict create]
set order {}
foreach path $argv {
    if {![regexp {([^/]+)\.([^./]+)\.log$} $path -> bench setting]} {
        puts stderr "convergence: $path is not named BENCH.SETTING.log"
        exit 2
    }
    if {$bench ni {held conversion scan}} {
        puts stderr "convergence: no figures are chosen for bench $bench"
        exit 2
    }
    if {[catch {read_run $path $bench} run]} {
        puts stderr "convergence: $path: $run"
        exit 2
    }
    dict set runs $bench $setting $run
    lappend order [list $bench $setting]
}

set failures 0
set total 0.0
set format "%-10s %-36s %-4s %7s %8s %8s %9s  %-20s %s"
puts [format $format bench setting exit cpu_min fit_cnt slope_% packet_fc "against reference" "ones or counts"]
foreach pair $order {
    lassign $pair bench setting
    set run [dict get $runs $bench $setting]
    set figures [dict get $run figures]
    set cpu [dict get $run cpu]
    if {$cpu ne ""} {
        set total [expr {$total + $cpu}]
        set cpu [format %.1f $cpu]
    }
    set status [dict get $run status]
    set failed [expr {$status ne "0"}]

    if {$bench eq "held"} {
        set result [number $figures held_ones %g]
        if {$result eq "" || [dict get $run bits] eq ""} {
            set failed 1
        }
        set fit ""
        set slope ""
    } else {
        set result [counts $figures]
        set fit [number $figures fit_error_counts %.2f]
        set slope [number $figures slope_error_pct %.1f]
        if {![llength $result] || $fit eq "" || $slope eq ""} {
            set failed 1
        }
    }
    set packet [number $figures packet_fc %.2f]
    set compared ""
    if {[dict exists $runs $bench $reference]} {
        set compared [against $bench $run [dict get $runs $bench $reference]]
    }
    puts [format $format $bench $setting [expr {$status eq "" ? "-" : $status}] $cpu $fit $slope $packet $compared $result]
    incr failures $failed
}

puts "\nheld streams"
foreach pair $order {
    lassign $pair bench setting
    if {$bench eq "held"} {
        puts [format "%-36s %s" $setting [dict get $runs $bench $setting bits]]
    }
}

puts "\nsettings"
set shown {}
foreach pair $order {
    lassign $pair bench setting
    set options [dict get $runs $bench $setting options]
    if {$setting ni $shown && $options ne ""} {
        puts [format "%-36s .options %s" $setting $options]
        lappend shown $setting
    }
}

puts [format "\nCPU of all runs: %.1f min" $total]
if {$failures > 0} {
    puts "$failures runs failed or lack a figure"
    exit 1
}
