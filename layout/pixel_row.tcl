drc off
source layout/shapes.tcl

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc vertical {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}
proc horizontal {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# gate contact below or above a hand-drawn gate
proc gate_contact {x y} {
    rect poly [expr {$x - 0.175}] [expr {$y - 0.165}] [expr {$x + 0.175}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    mcon $x $y
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# diffusion contact column, 0.29 um of diffusion
proc diffusion_contact {x1 y1 y2} {
    rect pdiff $x1 $y1 [expr {$x1 + 0.29}] $y2
    rect pdiffc [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x1 + 0.23}] [expr {$y2 - 0.06}]
    rect locali [expr {$x1 + 0.06}] [expr {$y1 - 0.02}] [expr {$x1 + 0.23}] [expr {$y2 + 0.02}]
    rect mcon [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x1 + 0.23}] [expr {$y2 - 0.06}]
    rect metal1 [expr {$x1 + 0.03}] $y1 [expr {$x1 + 0.26}] $y2
}

# n-tap ring as the kit's generators draw their guard rings, in local interconnect only
proc ntap_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.17}] $x1 [expr {$y2 - 0.17}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.17}] $y2 [expr {$x2 - 0.17}] $y1 $x2 $y2] {
        rect nsubdiff $a $b $c $d
        rect locali $a $b $c $d
    }
    rect nsc [expr {$x1 + 0.48}] $y1 [expr {$x2 - 0.48}] [expr {$y1 + 0.17}]
    rect nsc [expr {$x1 + 0.48}] [expr {$y2 - 0.17}] [expr {$x2 - 0.48}] $y2
    rect nsc $x1 [expr {$y1 + 0.48}] [expr {$x1 + 0.17}] [expr {$y2 - 0.48}]
    rect nsc [expr {$x2 - 0.17}] [expr {$y1 + 0.48}] $x2 [expr {$y2 - 0.48}]
}

# device cells from the kit's generators, m1 exactly as m1r in the latch
set input  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1.5 l 0.5 nf 1 botc 0]
set select [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 botc 0]

# one pixel
load pixel -silent
set pitch 15.0
set height 14.95

proc place {name cell x y} {
    box values [unit $x] [unit $y] [unit $x] [unit $y]
    getcell $cell 0 child 0 0
    identify $name
}

# Rails and buses run across the whole pitch, so that the pixels abut. Col runs between
# the two device bands, well away from the other lines along the row, and only pd crosses
# it, because a close neighbour or a crossing would add to its load.
set bus(tail) {0 3.0}
set rail(vss) {3.4 4.0}
set bus(col) {6.8 7.8}
set rail(vdda) {12.75 13.55}
set bus(vrst) {13.95 14.95}
foreach net {vss vdda} {
    lassign $rail($net) y1 y2
    rect metal1 0 $y1 $pitch $y2
}
foreach net {tail col vrst} {
    lassign $bus($net) y1 y2
    rect metal2 0 $y1 $pitch $y2
    set bus_y($net) [expr {($y1 + $y2) / 2.0}]
}

# latch input and select, each in its own substrate ring
set nmos_y 5.1
set m1_x 1.8
set m2_x [expr {$m1_x + 1.05 + 0.4 + 0.875}]
place xm1 $input $m1_x $nmos_y
place xm2 $select $m2_x $nmos_y
set ring_bottom [expr {$nmos_y - 1.38}]
rect locali [expr {$m1_x + 0.95}] [expr {$nmos_y - 0.15}] [expr {$m2_x - 0.775}] [expr {$nmos_y + 0.15}]
rect locali [expr {$m2_x - 0.4}] [expr {$ring_bottom - 0.085}] [expr {$m2_x + 0.4}] [expr {$nmos_y - 1.045}]
foreach x [list [expr {$m1_x - 0.4}] $m1_x [expr {$m1_x + 0.4}] [expr {$m2_x - 0.3}] [expr {$m2_x + 0.3}]] {
    mcon $x $ring_bottom
}

# source down to tail, drain up to col, d1 between them
set jog_y [expr {$nmos_y - 0.35}]
set tail_x [expr {$m1_x - 1.45}]
set col_x [expr {$m2_x + 1.25}]
horizontal metal1 $jog_y [expr {$tail_x - 0.15}] [expr {$m1_x - 0.28}]
horizontal metal1 $jog_y [expr {$m1_x + 0.28}] [expr {$m2_x - 0.105}]
horizontal metal1 $jog_y [expr {$m2_x + 0.105}] [expr {$col_x + 0.15}]
vertical metal1 $tail_x [expr {$jog_y - 0.45}] $jog_y
via1 $tail_x [expr {$jog_y + 0.05}]
via1 $tail_x [expr {$jog_y - 0.3}]
vertical metal2 $tail_x [lindex $bus(tail) 1] [expr {$jog_y + 0.05}]
vertical metal1 $col_x [expr {$jog_y - 0.15}] [expr {$bus_y(col) + 0.16}]
via1 $col_x $bus_y(col)

# Charge-packet dac: m5, m4 and m3 from left to right in one diffusion strip, aligned at
# the bottom edge, with m5's drain straight above m1's gate, so that pd crosses col once.
set m3_w 1.5
set m4_w 2.0
set m5_w 0.42
set short_l 0.35
set m4_l 2.0
# Each node is 0.25 um long beside the wider gate (poly.7) and steps down to the
# narrower gate's width 0.075 um before that gate (poly.4), so the gates are 0.325 um apart.
set node_l 0.325
set step 0.075
set stack_x [expr {$m1_x - 0.145}]
set stack_y 10.1
set m5_x1 [expr {$stack_x + 0.29}]
set m5_x2 [expr {$m5_x1 + $short_l}]
set m4_x1 [expr {$m5_x2 + $node_l}]
set m4_x2 [expr {$m4_x1 + $m4_l}]
set m3_x1 [expr {$m4_x2 + $node_l}]
set m3_x2 [expr {$m3_x1 + $short_l}]
set top(m3) [expr {$stack_y + $m3_w}]
set top(m4) [expr {$stack_y + $m4_w}]
set top(m5) [expr {$stack_y + $m5_w}]

# n-well with its tap ring, tied to vdda along the top side
set ring_x1 [expr {$stack_x - 0.81}]
set ring_x2 [expr {$m3_x2 + 1.36}]
set ring_y1 [expr {$stack_y - 0.9}]
set ring_y2 [expr {$stack_y + 2.87}]
rect nwell [expr {$ring_x1 - 0.18}] [expr {$ring_y1 - 0.18}] [expr {$ring_x2 + 0.18}] [expr {$ring_y2 + 0.18}]
ntap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
for {set x [expr {$ring_x1 + 0.6}]} {$x < $ring_x2 - 0.5} {set x [expr {$x + 0.5}]} {
    mcon $x [expr {$ring_y2 - 0.085}]
}

diffusion_contact $stack_x $stack_y $top(m5)
rect pdiff $m5_x2 $stack_y $m4_x1 $top(m5)
rect pdiff [expr {$m5_x2 + $step}] $top(m5) $m4_x1 $top(m4)
rect pdiff $m4_x2 $stack_y $m3_x1 $top(m3)
rect pdiff $m4_x2 $top(m3) [expr {$m3_x1 - $step}] $top(m4)
diffusion_contact $m3_x2 $stack_y $top(m3)

set contact_low [expr {$stack_y - 0.35}]
set contact_high [expr {$top(m4) + 0.32}]
rect poly $m5_x1 $contact_low $m5_x2 [expr {$top(m5) + 0.13}]
rect poly $m4_x1 [expr {$stack_y - 0.13}] $m4_x2 $contact_high
rect poly $m3_x1 $contact_low $m3_x2 [expr {$top(m3) + 0.13}]
rect pfetlvt $m5_x1 $stack_y $m5_x2 $top(m5)
rect pfetlvt $m4_x1 $stack_y $m4_x2 $top(m4)
rect pfetlvt $m3_x1 $stack_y $m3_x2 $top(m3)

set g3_x [expr {($m3_x1 + $m3_x2) / 2.0}]
set g4_x [expr {($m4_x1 + $m4_x2) / 2.0}]
set g5_x [expr {($m5_x1 + $m5_x2) / 2.0}]
gate_contact $g3_x $contact_low
gate_contact $g4_x $contact_high
gate_contact $g5_x $contact_low

# columns on metal3: sel to the lower edge, the dac gates and pd to the upper edge
set column(sel) $m2_x
set column(pd) $m1_x
set column(g5) [expr {$m4_x1 + 0.2}]
set column(g4) $g4_x
set column(g3) $g3_x
set sel_y [expr {$nmos_y + 0.67}]
vertical metal3 $column(sel) 0 $sel_y 0.4
foreach name {g3 g5} { vertical metal3 $column($name) $contact_low $height 0.4 }
vertical metal3 $column(g4) $contact_high $height 0.4

via1 $m2_x $sel_y
via2 $m2_x $sel_y
via1 $g3_x $contact_low
via2 $g3_x $contact_low
via1 $g4_x $contact_high
via2 $g4_x $contact_high
horizontal metal1 $contact_low $g5_x $column(g5) 0.23
via1 $column(g5) $contact_low
via2 $column(g5) $contact_low

# pd: from m1's gate straight up across col to m5's drain
set pd_gate_y [expr {$nmos_y + 0.92}]
set pd_y [expr {$stack_y + $m5_w / 2.0}]
via1 $m1_x $pd_gate_y
via2 $m1_x $pd_gate_y
vertical metal3 $column(pd) $pd_gate_y $height 0.3
via1 $column(pd) $pd_y
via2 $column(pd) $pd_y

# vrst from m3's contact up to its bus, on metal2 across the vdda rail
set vrst_x [expr {$m3_x2 + 0.29 + 0.45}]
set vrst_jog [expr {$stack_y + 0.75}]
horizontal metal1 $vrst_jog [expr {$m3_x2 + 0.03}] [expr {$vrst_x + 0.15}]
via1 $vrst_x $vrst_jog
vertical metal2 $vrst_x $vrst_jog $bus_y(vrst)

# the row: sixteen identical pixels at one pitch, none mirrored
load pixel_row -silent
set count 16
for {set index 0} {$index < $count} {incr index} {
    box values [unit [expr {$index * $pitch}]] 0 [unit [expr {$index * $pitch}]] 0
    getcell pixel 0 child 0 0
    identify xp$index
}

for {set index 0} {$index < $count} {incr index} {
    set x0 [expr {$index * $pitch}]
    set x [expr {$x0 + $column(sel)}]
    pin sel$index metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.6
    foreach name {pd g3 g4 g5} {
        set x [expr {$x0 + $column($name)}]
        set port [expr {$name eq "pd" ? "$name$index" : "${name}_$index"}]
        pin $port metal3 [expr {$x - 0.2}] [expr {$height - 0.6}] [expr {$x + 0.2}] $height
    }
}
foreach net {tail col vrst} {
    lassign $bus($net) y1 y2
    pin $net metal2 0 $y1 1.0 $y2
}
foreach net {vss vdda} {
    lassign $rail($net) y1 y2
    pin $net metal1 0 $y1 1.0 $y2
}

# port order as in the schematic
set order {}
for {set index 0} {$index < $count} {incr index} { lappend order pd$index }
lappend order col tail vrst
for {set index 0} {$index < $count} {incr index} { lappend order sel$index }
foreach name {g3 g4 g5} {
    for {set index 0} {$index < $count} {incr index} { lappend order ${name}_$index }
}
lappend order vdda vss
set number 1
foreach port $order {
    port $port index $number
    incr number
}

file mkdir build/layout
select top cell
gds write build/layout/pixel_row.gds
load pixel
select top cell
gds write build/layout/pixel.gds
quit -noprompt
