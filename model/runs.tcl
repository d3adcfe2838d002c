# runs of cunpixrow_model in Icarus around the scan sequencer, and the figures made from them
# the caller sets folder (where the runs go), seed and dark_amps, and defines fail

namespace eval runs {
    variable scan_period 320e-9
    variable scan_samples 256
    variable columns {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
}

proc runs::compile {root} {
    global folder
    file mkdir [file join $folder model]
    if {[catch {exec iverilog -g2012 -o [file join $folder model model_tb.vvp] -s model_tb \
            [file join $root rtl scan_sequencer.sv] [file join $root model cunpixrow_model.sv] \
            [file join $root model model_tb.sv]} message]} {
        fail "iverilog: $message"
    }
}

# one testbench run, as its stream of decisions
proc runs::run {name parameters arguments} {
    global folder
    set stream [file join $folder model $name.txt]
    set status [catch {exec vvp -n [file join $folder model model_tb.vvp] \
        +model_params=$parameters +stream=$stream {*}$arguments} message]
    if {$status || [regexp -nocase -line {^.*(fatal|error).*$} $message line]} {
        fail "model run $name: $message"
    }
    if {[catch {stream::read $stream} records]} {
        fail "model run $name: $records"
    }
    return $records
}

# counts of every complete frame, for each column, as the count script takes them
proc runs::frame_counts {records samples} {
    if {[catch {stream::frames $records $samples} frames]} {
        fail $frames
    }
    set counts [dict create]
    dict for {column list} $frames {
        foreach frame $list {
            dict lappend counts $column [stream::count $frame]
        }
    }
    return $counts
}

proc runs::mean {values} {
    if {![llength $values]} { fail "mean of no values" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# scan mode at one gain, sixteen currents, the first frames frames of every pixel
proc runs::scan {name parameters gain light frames} {
    global dark_amps seed
    variable scan_period
    variable scan_samples
    set frame_us [expr {1e6 * $scan_samples * $scan_period}]
    set arguments [list +gain=$gain +osr=4 +dark=$dark_amps +seed=$seed \
        +run_us=[expr {2 + $frame_us * ($frames + 0.2)}]]
    set column 0
    foreach amps $light {
        lappend arguments +light$column=$amps
        incr column
    }
    set counts [frame_counts [run $name $parameters $arguments] $scan_samples]
    for {set column 0} {$column < 16} {incr column} {
        if {![dict exists $counts $column] || [llength [dict get $counts $column]] < $frames} {
            fail "model run $name: pixel $column has fewer than $frames frames"
        }
        dict set counts $column [lrange [dict get $counts $column] 0 [expr {$frames - 1}]]
    }
    return $counts
}

proc runs::gather {counts columns {offset 0}} {
    set list {}
    foreach column $columns {
        foreach count [dict get $counts $column] { lappend list [expr {$count - $offset}] }
    }
    return $list
}

# mean dark count at a gain, over 16 pixels and frames frames
proc runs::dark {name parameters gain frames} {
    variable columns
    return [mean [gather [scan $name $parameters $gain [lrepeat 16 0] $frames] $columns]]
}

# SNR at fractions of full scale of a gain, 64 frames each (16 pixels when one fraction,
# else fewer a fraction), dark count removed; returns fraction, mean count, ideal, SNR
proc runs::snr_sweep {name parameters gain packet fractions dark} {
    variable scan_period
    variable scan_samples
    set share [expr {16 / [llength $fractions]}]
    if {$share < 1 || 16 % [llength $fractions]} { fail "snr sweep: 16 pixels do not divide among [llength $fractions] levels" }
    set frames [expr {64 / $share}]
    set light {}
    foreach fraction $fractions {
        lappend light {*}[lrepeat $share [expr {$fraction * $packet / $scan_period}]]
    }
    set counts [scan $name $parameters $gain $light $frames]
    set result {}
    set index 0
    foreach fraction $fractions {
        set columns {}
        for {set k 0} {$k < $share} {incr k} { lappend columns [expr {$index * $share + $k}] }
        set list [gather $counts $columns $dark]
        set ideal [expr {$scan_samples * $fraction}]
        lappend result $fraction [mean $list] $ideal [snr::db $list $ideal]
        incr index
    }
    return $result
}

# light for 0 dB of SNR, interpolated in log between the levels that bracket it; a count of
# zero gives exactly 0 dB, so the last level at or below 0 dB bounds the floor
proc runs::zero_db {sweep} {
    set previous {}
    foreach {fraction count ideal db} $sweep {
        if {$db > 0} {
            if {$previous eq ""} { error "SNR is above 0 dB at the lowest level" }
            lassign $previous low low_db
            return [expr {exp(log($low) - double($low_db) / ($db - $low_db) * (log($fraction) - log($low)))}]
        }
        set previous [list $fraction $db]
    }
    error "SNR stays below 0 dB"
}

# dynamic range: full scale at gain 0 over the light of 0 dB at gain 7, from eight levels of
# gain 7 light, dark count removed; returns the dark count, the sweep, and 0 with the range in
# dB or 1 with the reason there is none
proc runs::dynamic_range {parameters q0 q7} {
    variable scan_samples
    set dark [dark dark7 $parameters 7 4]
    if {$q7 <= 0} {
        return [list $dark {} 1 "the gain 7 packet is not positive"]
    }
    set fractions {}
    foreach level {0.125 0.25 0.5 1 2 4 8 16} { lappend fractions [expr {double($level) / $scan_samples}] }
    set sweep [snr_sweep sweep7 $parameters 7 $q7 $fractions $dark]
    if {[catch {zero_db $sweep} floor]} {
        return [list $dark $sweep 1 $floor]
    }
    return [list $dark $sweep 0 [expr {20 * log10($q0 / ($floor * $q7))}]]
}
