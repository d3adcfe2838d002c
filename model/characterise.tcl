#!/usr/bin/env tclsh
# characterises the row at the corner that signoff gives, runs the model with those parameters,
# and compares it with the transistors in held mode

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts count.tcl]
source [file join $root scripts snr.tcl]
source [file join $root model runs.tcl]

set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set corner $env(SIGNOFF_CORNER)
set seed [expr {[string is integer -strict $env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : 1}]
set steps [expr {[llength $argv] ? $argv : {packet latch reset noise held model}}]

set slot 20e-9
set dark_amps 1e-12
set held_column 0
set held_samples 128

proc fail {message} {
    puts stderr "characterise: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a deck's body with the project's own includes inlined; the sequencer runs from a local copy
proc body {path} {
    global root
    set lines {}
    foreach line [split [slurp [file join $root $path]] \n] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> included] && [file pathtype $included] eq "relative"} {
            lappend lines "* $line" [body $included]
        } else {
            lappend lines [string map [list {$ROOT/build/rtl/sequencer_cosim.vvp} ./sequencer_cosim.vvp] $line]
        }
    }
    return [join $lines \n]
}

# runs one deck in its own folder and returns its log
proc simulate {name path {replace {}}} {
    global folder header netlist root corner
    set work [file join $folder $name]
    file mkdir $work
    set text [body $path]
    set text [join [lrange [split $text \n] 1 end] \n]
    # each matched line is replaced by the literal value, in which @@ stands for the line
    foreach {pattern value} $replace {
        if {![regexp -line -indices $pattern $text where]} {
            fail "$name: $path has no line matching '$pattern'"
        }
        set line [string range $text {*}$where]
        set text [string replace $text {*}$where [string map [list @@ $line] $value]]
    }
    spit [file join $work $name.sp] "$name at $corner, from $path\n.include $header\n.include $netlist\n$text\n"
    spit [file join $work .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    file copy -force [file join $root build rtl sequencer_cosim.vvp] $work
    set log [file join $work $name.log]
    set status [catch {exec sh -c "cd '$work' && ngspice -b $name.sp > $name.log 2>&1"} message]
    set text [slurp $log]
    if {$status} {
        fail "$name: ngspice failed ($message), see $log"
    }
    if {[regexp -line {^(Error|ERROR).*$} $text line]} {
        fail "$name: $line, see $log"
    }
    return $text
}

# a figure printed as name = number
proc figure {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        fail "no figure $name in the log"
    }
    return $value
}

proc report {name value} {
    puts "$name = [format %.6g $value]"
}

set parameters [dict create vrst_v 1.30 vthr_v 1.32]

# packets against gain, C_x, and the row lines' timing
if {"packet" in $steps} {
    # C_x at every gain and the timing of lclk and of the reset's end are added to the bench
    set timing [join {
        {let from = pk0 - 1n}
        {let to = pk0 + slot - 1n}
        {meas tran t_clk when v(clk)=$&half rise=1 from=$&from to=$&to}
        {meas tran t_lclk when v(lclk)=$&half rise=1 from=$&from to=$&to}
        {meas tran t_release when v(r5)=$&half fall=1 from=$&from to=$&to}
        {let lclk_delay_ns = 1e9*(t_lclk - t_clk)}
        {let release_delay_ns = 1e9*(t_release - t_clk)}
        {print lclk_delay_ns release_delay_ns}
    } \n]
    set slopes {}
    for {set gain 0} {$gain < 8} {incr gain} {
        lappend slopes "let cx${gain}_ff = (q\[[expr {$gain + 8}]\] - q\[$gain\])/low_step"
    }
    set log [simulate packet benches/packet.sp [list \
        {^\.csparam cox = \{cox\}$} "@@\n.csparam half = {vdd/2}" \
        {^save i\(vcharge\) .*$} "@@ v(clk) v(lclk) v(r5)" \
        {^print range_ratio .*$} "@@\n[join $slopes \n]\nprint cx0_ff cx1_ff cx2_ff cx3_ff cx4_ff cx5_ff cx6_ff cx7_ff\n$timing"]]
    for {set gain 0} {$gain < 8} {incr gain} {
        dict set parameters q${gain}_fc [figure $log q${gain}_fc]
        dict set parameters cx${gain}_ff [figure $log cx${gain}_ff]
    }
    dict set parameters lclk_delay_ns [figure $log lclk_delay_ns]
    dict set parameters release_delay_ns [figure $log release_delay_ns]
    if {[dict get $parameters q0_fc] <= 0} { fail "gain 0 packet is not positive" }
}

# latch threshold and clock to q, pixel 0 through the row
if {"latch" in $steps} {
    set log [simulate latch benches/latch.sp]
    dict set parameters latch_offset_mv [figure $log threshold_mv]
    dict set parameters latch_delay_ns [figure $log delay_ns]
}

# pd after a frame-end reset, M5's turn-off step
if {"reset" in $steps} {
    set log [simulate reset benches/reset.sp]
    dict set parameters reset_step_mv [figure $log settled_above_vrst_mv]
}

# C_pd, and noise estimates from .noise
if {"noise" in $steps} {
    set log [simulate noise model/noise.sp]
    dict set parameters cpd_ff [figure $log cpd_ff]
    dict set parameters ktc_noise_uv [figure $log ktc_noise_uv]
    set density [figure $log latch_density_nv]
    # Two input devices integrate for about half the clock to q delay, whose noise bandwidth
    # is one over twice that time. This is an estimate: ngspice has no periodic noise analysis.
    if {![dict exists $parameters latch_delay_ns]} { fail "the noise step needs the latch step" }
    set integration [expr {0.5e-9 * [dict get $parameters latch_delay_ns]}]
    dict set parameters latch_density_nv $density
    dict set parameters latch_noise_uv [expr {1e-3 * $density * sqrt(2 / (2 * $integration))}]
}

foreach {name value} $parameters {
    report $name $value
}

# whole row in held mode on transistors
if {"held" in $steps} {
    if {![dict exists $parameters q0_fc]} { fail "held mode needs the packet step" }
    set held_amps [expr {0.5e-15 * [dict get $parameters q0_fc] / $slot}]
    set log [simulate held benches/held.sp [list {^\.param held_amps = .*$} ".param held_amps = $held_amps"]]
    if {abs([figure $log held_amps] / $held_amps - 1) > 1e-6} { fail "held run took another light" }
    if {[catch {stream::read [file join $folder held stream.txt]} records]} {
        fail "held run: $records"
    }
    set counts [runs::frame_counts $records $held_samples]
    if {[dict keys $counts] ne $held_column} {
        fail "held run: frames of columns [dict keys $counts], not of column $held_column alone"
    }
    set transistor_count [lindex [dict get $counts $held_column] 0]
    report held_light_na [expr {1e9 * $held_amps}]
    report held_transistor_count $transistor_count

    # delivered charge a packet over the frame, from the ammeter on pd0
    set frame [lindex [stream::frames $records $held_samples] 1 0]
    set packets 0
    foreach record [lrange $frame 0 end-1] { incr packets [lindex $record 3] }
    set charge {}
    foreach line [split [string trim [slurp [file join $folder held held_charge.txt]]] \n] {
        lappend charge [lindex $line 1]
    }
    set first [lindex $frame 0 0]
    set last [lindex $frame end 0]
    if {$last >= [llength $charge] || $packets == 0} { fail "held run: charge record too short" }
    report held_packet_fc [expr {1e15 * ([lindex $charge $last] - [lindex $charge $first]) / $packets}]
}

if {"model" ni $steps} exit

# parameter file
set lines {}
foreach {name value} $parameters { lappend lines "$name $value" }
set parameter_file [file join $folder model.params]
spit $parameter_file "[join $lines \n]\n"

runs::compile $root
set q0 [expr {1e-15 * [dict get $parameters q0_fc]}]
set q7 [expr {1e-15 * [dict get $parameters q7_fc]}]

# one third of full scale at gain 0, counts as the count script takes them (ones less half a
# count), with no dark count removed
lassign [runs::snr_sweep third $parameter_file 0 $q0 [list [expr {1 / 3.0}]] 0] fraction count ideal db
report third_count $count
report snr_db $db

# held mode at the transistor run's light
if {"held" in $steps} {
    set records [runs::run held $parameter_file [list +gain=0 +osr=3 +hold_column=$held_column \
        +dark=$dark_amps +seed=$seed +light$held_column=$held_amps +run_us=3.7]]
    set counts [runs::frame_counts $records $held_samples]
    if {![dict exists $counts $held_column]} { fail "model held run: no frame of column $held_column" }
    set model_count [lindex [dict get $counts $held_column] 0]
    report held_model_count $model_count
    report held_count_error [expr {abs($model_count - $transistor_count)}]
}

# dynamic range: full scale at gain 0 over the light of 0 dB at gain 7
lassign [runs::dynamic_range $parameter_file $q0 $q7] dark7 sweep status range
report dark_count_gain7 $dark7

# Where the dark count fills the frame at gain 7 no light reaches 0 dB, and the figure is
# left out so that its row shows no value.
if {$q7 <= 0} {
    puts stderr "characterise: no dynamic range at $corner: $range"
} elseif {$status} {
    puts stderr "characterise: no dynamic range at $corner: $range (dark count $dark7 at gain 7)"
} else {
    report dynamic_range_db $range
}
