#!/usr/bin/env tclsh
# straight-line fit of counts against light

namespace eval fit {}

# least-squares slope and offset
proc fit::line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "fit needs two or more pairs, got [llength $xs] and [llength $ys] values"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "fit needs two distinct light levels"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# largest distance of a count from the line
proc fit::largest_distance {xs ys} {
    lassign [line $xs $ys] slope offset
    set worst 0.0
    foreach x $xs y $ys {
        set distance [expr {abs($y - ($slope * $x + $offset))}]
        if {$distance > $worst} { set worst $distance }
    }
    return $worst
}

# fitted slope against the one the packet predicts, in percent
proc fit::slope_error {xs ys expected} {
    if {$expected <= 0} {
        error "expected slope must be positive, got $expected"
    }
    lassign [line $xs $ys] slope
    return [expr {100.0 * abs($slope - $expected) / $expected}]
}
