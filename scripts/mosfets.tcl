#!/usr/bin/env tclsh
# MOSFETs of a simulated deck and everything it includes: tclsh scripts/mosfets.tcl ?deck.sp? ?root?
# with no deck, the run of a bench post script ($SIGNOFF_DIR/run.sp), from the project's root

namespace eval mosfets {}

# logical lines of a SPICE file, continuations joined, comments dropped
proc mosfets::lines {path {title 0}} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    set physical [split $text \n]
    if {$title} { set physical [lrange $physical 1 end] }
    foreach line $physical {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* $}} continue
        regsub {\s\$.*$} $line {} line
        if {[string index $line 0] eq "+" && [llength $result]} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# subcircuit bodies and top-level lines of a deck, following .include from its folder or the root
proc mosfets::parse {path root {definitions {}} {top {}} {title 0}} {
    set folder [file dirname $path]
    set current ""
    foreach line [lines $path $title] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".include"} {
            set name [string trim [lindex $words 1] {"'}]
            set found ""
            foreach base [list $folder $root] {
                if {[file exists [file join $base $name]]} { set found [file join $base $name]; break }
            }
            if {$found eq ""} { error "$path: cannot find included file $name" }
            lassign [parse $found $root $definitions $top] definitions top
        } elseif {$keyword eq ".subckt"} {
            set current [string tolower [lindex $words 1]]
            dict set definitions $current {}
        } elseif {$keyword eq ".ends"} {
            set current ""
        } elseif {$current ne ""} {
            dict lappend definitions $current $line
        } else {
            lappend top $line
        }
    }
    return [list $definitions $top]
}

# an instance line's subcircuit: the last word before the first parameter
proc mosfets::target {words} {
    set name ""
    foreach word [lrange $words 1 end] {
        if {[string match *=* $word]} break
        set name $word
    }
    return [string tolower $name]
}

proc mosfets::tally {lines definitions {memo {}}} {
    set total 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind eq "m"} {
            incr total
        } elseif {$kind eq "x"} {
            set name [target $words]
            if {[regexp {^sky130_fd_pr__[np]fet} $name]} {
                incr total
            } elseif {[dict exists $definitions $name]} {
                incr total [tally [dict get $definitions $name] $definitions]
            }
        }
    }
    return $total
}

# MOSFETs of one subcircuit as the deck defines it
proc mosfets::subcircuit {deck root name} {
    lassign [parse $deck $root {} {} 1] definitions top
    set name [string tolower $name]
    if {![dict exists $definitions $name]} { error "$deck: no subcircuit $name" }
    return [tally [dict get $definitions $name] $definitions]
}

proc mosfets::count {deck root} {
    # the first line of a deck is its title
    lassign [parse $deck $root {} {} 1] definitions top
    return [tally $top $definitions]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 2 || (![llength $argv] && ![info exists env(SIGNOFF_DIR)])} {
        puts stderr "usage: mosfets.tcl ?deck.sp? ?root?"
        exit 2
    }
    set deck [expr {[llength $argv] ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) run.sp]}]
    set root [expr {[llength $argv] == 2 ? [lindex $argv 1] : [pwd]}]
    if {[catch {mosfets::count $deck $root} total]} {
        puts stderr "mosfets: $total"
        exit 1
    }
    puts "mosfets = $total"
}
