# latch: reference half, tail, regenerating pairs and precharge, drawn from the kit's device generators

drc off
source layout/shapes.tcl
load latch -silent

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# device cells, one for each size
proc device {args} { return [magic::gencell_makecell {*}$args] }
# The pixel's m1 must be drawn from this same call, so that m1r matches it.
set cell(input)    [device sky130::sky130_fd_pr__nfet_01v8 w 1.5 l 0.5 nf 1 botc 0]
set cell(select)   [device sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 botc 0]
set cell(regen_n)  [device sky130::sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 botc 0]
set cell(tail)     [device sky130::sky130_fd_pr__nfet_01v8 w 2 l 0.25 nf 1 botc 0]
set cell(regen_p)  [device sky130::sky130_fd_pr__pfet_01v8 w 0.5 l 0.15 nf 1 topc 0]
set cell(restore)  [device sky130::sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 topc 0]
set cell(resistor) [device sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 9.8]
set cell(cap)      [device sky130::sky130_fd_pr__cap_mim_m3_1 w 7.3 l 7.3]
load latch -silent

proc place {name kind x y {orientation 0}} {
    global cell
    box values [unit $x] [unit $y] [unit $x] [unit $y]
    getcell $cell($kind) $orientation child 0 0
    identify $name
}

# vias with their pads, a contact stack, and straight wires
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc stack {x y to} {
    via1 $x $y
    if {$to >= 3} {
        via2 $x $y
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
    }
    if {$to >= 4} { via3 $x $y }
}
proc vertical {layer x y1 y2 {width 0.14}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}
proc horizontal {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# A terminal drops a via1 on its strip or gate pad and runs metal2 to its track.
proc terminal {x y track} {
    via1 $x $y
    vertical metal2 $x $y $track
    via2 $x $track
}

# rails
set vss_rail 0.5
set vdda_rail 1.4
set left 2.4

# tail row, flipped so that the gates face down onto one lclk bar
set tail_y 2.3
set track(a1,vss) 4.6
set track(a1,tailmid) 5.35
set track(a1,tail) 6.1
set track(a1,refcol) 7.6
set x [expr {$left + 1.105}]
set tail_x {}
foreach name {xtail2a xtail2b xtail2c xtail2d xtail1a xtail1b xtail1c xtail1d} {
    place $name tail $x $tail_y v
    lappend tail_x $x
    set x [expr {$x + 2.21}]
}
foreach x $tail_x index {0 1 2 3 4 5 6 7} {
    if {$index < 4} {
        terminal [expr {$x - 0.27}] [expr {$tail_y + 0.155}] $track(a1,vss)
        terminal [expr {$x + 0.27}] [expr {$tail_y + 0.155}] $track(a1,tailmid)
    } else {
        terminal [expr {$x - 0.27}] [expr {$tail_y + 0.155}] $track(a1,tailmid)
        terminal [expr {$x + 0.27}] [expr {$tail_y + 0.155}] $track(a1,tail)
    }
}
set lclk_y [expr {$tail_y - 1.12}]
set lclk_x 20.6
horizontal metal1 $lclk_y [expr {[lindex $tail_x 0] - 0.145}] [expr {$lclk_x + 0.2}] 0.23

# dummy column load, fifteen off selects with their gates on the ring
set dummy_y 9.5
set dummy_x {}
set x [expr {$left + 1.055}]
for {set index 0} {$index < 15} {incr index} {
    place xdm$index select $x $dummy_y
    lappend dummy_x $x
    terminal [expr {$x - 0.22}] [expr {$dummy_y - 0.155}] $track(a1,tail)
    terminal [expr {$x + 0.22}] [expr {$dummy_y - 0.155}] $track(a1,refcol)
    rect metal1 [expr {$x - 0.145}] [expr {$dummy_y + 0.505}] [expr {$x + 0.145}] [expr {$dummy_y + 1.275}]
    mcon $x [expr {$dummy_y + 1.13}]
    set x [expr {$x + 2.11}]
}

# input row: m1r as drawn in the pixel, m2r, and the regenerating nmos pair in ABBA order
set track(a2,d1r) 11.3
set track(a2,tail) 12.05
set track(a2,refcol) 12.8
set track(a2,col) 13.55
set track(a2,outp) 14.55
set track(a2,outn) 15.55
set track(b,vthrg) 19.75
set track(b,outn) 21.25
set track(b,vdda) 22.0
set track(b,outp) 22.75
set track(b,lclk) 24.25
set input_y 17.7
set m1r_x [expr {$left + 1.23}]
set m2r_x [expr {$m1r_x + 1.23 + 1.055}]
place xm1r input $m1r_x $input_y
place xm2r select $m2r_x $input_y
terminal [expr {$m1r_x - 0.395}] [expr {$input_y - 0.155}] $track(a2,tail)
terminal [expr {$m1r_x + 0.395}] [expr {$input_y - 0.155}] $track(a2,d1r)
terminal $m1r_x [expr {$input_y + 0.92}] $track(b,vthrg)
terminal [expr {$m2r_x - 0.22}] [expr {$input_y - 0.155}] $track(a2,d1r)
terminal [expr {$m2r_x + 0.22}] [expr {$input_y - 0.155}] $track(a2,refcol)
terminal $m2r_x [expr {$input_y + 0.67}] $track(b,vdda)

# Each pair is split into halves of 0.5 um placed A B B A, mirrored about the centre line.
set centre [expr {$m2r_x + 1.055 + 2 * 2.11}]
set pair_x [list [expr {$centre - 3.165}] [expr {$centre - 1.055}] [expr {$centre + 1.055}] [expr {$centre + 3.165}]]
set pair_left  {refcol outn col outp}
set pair_right {outp col outn refcol}
set pair_gate  {outn outp outp outn}
foreach x $pair_x name {xnpa xnna xnnb xnpb} left_net $pair_left right_net $pair_right gate_net $pair_gate {
    place $name regen_n $x $input_y
    terminal [expr {$x - 0.22}] [expr {$input_y - 0.155}] $track(a2,$left_net)
    terminal [expr {$x + 0.22}] [expr {$input_y - 0.155}] $track(a2,$right_net)
    terminal $x [expr {$input_y + 0.42}] $track(b,$gate_net)
}

# pmos row: precharge of the outputs on either side of the pair, then col, refcol and tail
set track(c,outp) 28.15
set track(c,outn) 29.15
set track(c,refcol) 30.15
set track(c,tail) 30.9
set track(c,col) 31.65
set pmos_y 26.3
set pmos_x {}
for {set index -5} {$index <= 11} {incr index 2} {
    lappend pmos_x [expr {$centre + $index * 1.055}]
}
set pmos_drain {outp outp outn outn outp outn col refcol tail}
set pmos_side  {right right left right left left right right right}
set pmos_gate  {lclk outn outp outp outn lclk lclk lclk lclk}
set pmos_kind  {regen_p regen_p regen_p regen_p regen_p regen_p restore restore restore}
set pmos_name  {xcp xppa xpna xpnb xppb xcn xcc xcr xct}
foreach x $pmos_x name $pmos_name kind $pmos_kind drain $pmos_drain side $pmos_side gate $pmos_gate {
    place $name $kind $x $pmos_y
    if {$kind eq "regen_p"} {
        set gate_y [expr {$pmos_y - 0.44}]
        set ring_y [expr {$pmos_y + 0.905}]
        set strip_top [expr {$pmos_y + 0.43}]
    } else {
        set gate_y [expr {$pmos_y - 0.69}]
        set ring_y [expr {$pmos_y + 1.155}]
        set strip_top [expr {$pmos_y + 0.68}]
    }
    set sign [expr {$side eq "right" ? 1 : -1}]
    terminal [expr {$x + $sign * 0.22}] [expr {$pmos_y + 0.18}] $track(c,$drain)
    terminal $x $gate_y $track(b,$gate)
    # sources straight onto the n-tap ring
    set source [expr {$x - $sign * 0.22}]
    rect metal1 [expr {$source - 0.115}] [expr {$strip_top - 0.1}] [expr {$source + 0.115}] [expr {$ring_y + 0.145}]
    mcon $source $ring_y
}

# rings: each row's rings joined in local interconnect and taken to its rail
proc ring_row {y rings rail} {
    set previous [expr {$rail - 0.3}]
    foreach {x half} $rings {
        rect locali $previous [expr {$y - 0.15}] [expr {$x - $half + 0.1}] [expr {$y + 0.15}]
        set previous [expr {$x + $half - 0.1}]
    }
    rect mcon [expr {$rail - 0.085}] [expr {$y - 0.085}] [expr {$rail + 0.085}] [expr {$y + 0.085}]
}
proc rings {xs half} {
    set pairs {}
    foreach x $xs { lappend pairs $x $half }
    return $pairs
}
ring_row $tail_y [rings $tail_x 0.925] $vss_rail
ring_row $dummy_y [rings $dummy_x 0.875] $vss_rail
ring_row $input_y [concat [list $m1r_x 1.05] [rings [concat [list $m2r_x] $pair_x] 0.875]] $vss_rail
ring_row $pmos_y [rings $pmos_x 0.875] $vdda_rail

# threshold input: res_high_po into the MIM capacitor at m1r's gate
set resistor_x 2.9
set resistor_y 40.1
set cap_x 8.9
set cap_y 37.2
place xrg resistor $resistor_x $resistor_y
place xcg cap $cap_x $cap_y
ring_row $resistor_y [list $resistor_x 0.825] $vss_rail
set vthrg_y [expr {$resistor_y - 5.9}]
stack $resistor_x $vthrg_y 4
rect metal4 [expr {$resistor_x - 0.2}] [expr {$vthrg_y - 0.2}] [expr {$cap_x - 3.9}] [expr {$vthrg_y + 0.2}]
vertical metal4 $resistor_x $track(b,vthrg) $vthrg_y 0.4
horizontal metal3 $track(b,vthrg) $resistor_x $m1r_x
via3 $resistor_x $track(b,vthrg)
set vss_top [expr {$cap_y + 4.5}]
vertical metal4 [expr {$cap_x + 4.32}] [expr {$cap_y + 3.5}] [expr {$vss_top + 0.2}] 0.4
horizontal metal4 $vss_top $vss_rail [expr {$cap_x + 4.52}] 0.4
stack $vss_rail $vss_top 4

# refcol carries a column wire of its own: about 130 um of 1 um metal2 over a metal1 plane
# on vss, trimmed by the length of its last run so that the threshold at tt sits near vthr
# with the drawn pixel_row on col. A MIM capacitor in its place
# follows the MIM corners, which the column does not, and put the threshold at ss about
# 40 mV below the one at tt.
set wire_left 15.5
set wire_right 33.5
set wire_bottom 33.5
set wire_runs 7
set last_run 10
set wire_top [expr {$wire_bottom + 2 * ($wire_runs - 1)}]
set plane_x [expr {$wire_left - 1.5}]
set plane_y [expr {$vss_top + 1.3}]
rect metal1 [expr {$wire_left - 2}] [expr {$wire_bottom - 1}] [expr {$wire_right + 1}] [expr {max($wire_top + 1, $plane_y + 0.4)}]
stack $plane_x $plane_y 4
vertical metal4 $plane_x $vss_top $plane_y 0.4
horizontal metal4 $vss_top [expr {$cap_x + 4.5}] [expr {$plane_x + 0.2}] 0.4
via2 $wire_right $track(c,refcol)
vertical metal2 $wire_right [expr {$track(c,refcol) - 0.2}] $wire_bottom 1.0
for {set run 0} {$run < $wire_runs} {incr run} {
    set y [expr {$wire_bottom + 2 * $run}]
    if {$run == $wire_runs - 1 && $run > 0} {
        # the last run is cut to trim the load, from the end where the previous run turned
        if {($run - 1) % 2 == 0} {
            horizontal metal2 $y [expr {$wire_left - 0.5}] [expr {$wire_left + $last_run}] 1.0
        } else {
            horizontal metal2 $y [expr {$wire_right - $last_run}] [expr {$wire_right + 0.5}] 1.0
        }
        continue
    }
    horizontal metal2 $y [expr {$wire_left - 0.5}] [expr {$wire_right + 0.5}] 1.0
    if {$run < $wire_runs - 1} {
        set x [expr {$run % 2 == 0 ? $wire_left : $wire_right}]
        vertical metal2 $x $y [expr {$y + 2}] 1.0
    }
}

# tracks, each from its first to its last via
set jumper(outp) [expr {$centre - 3.4}]
set jumper(outn) [expr {$centre + 3.4}]
set jumper(col) 19.6
set jumper(tail) 23.4
set jumper(refcol) 24.2
set last_dummy [lindex $dummy_x end]
horizontal metal3 $track(a1,vss) $vss_rail [expr {[lindex $tail_x 3] + 0.27}]
horizontal metal3 $track(a1,tailmid) [expr {[lindex $tail_x 0] + 0.27}] [expr {[lindex $tail_x 7] - 0.27}]
horizontal metal3 $track(a1,tail) [expr {[lindex $dummy_x 0] - 0.22}] [expr {$last_dummy - 0.22}]
horizontal metal3 $track(a1,refcol) [expr {[lindex $dummy_x 0] + 0.22}] [expr {$last_dummy + 0.22}]
horizontal metal3 $track(a2,tail) [expr {$m1r_x - 0.395}] $jumper(tail)
horizontal metal3 $track(a2,d1r) [expr {$m1r_x + 0.395}] [expr {$m2r_x - 0.22}]
horizontal metal3 $track(a2,refcol) [expr {$m2r_x + 0.22}] $jumper(refcol)
horizontal metal3 $track(a2,col) [expr {[lindex $pair_x 1] + 0.22}] $jumper(col)
horizontal metal3 $track(b,vdda) $vdda_rail $m2r_x
horizontal metal3 $track(b,lclk) [lindex $pmos_x 0] [lindex $pmos_x end]
horizontal metal3 $track(c,col) [expr {[lindex $pmos_x 6] + 0.22}] $jumper(col)
horizontal metal3 $track(c,refcol) [expr {[lindex $pmos_x 7] + 0.22}] $wire_right
horizontal metal3 $track(c,tail) [expr {[lindex $pmos_x 8] + 0.22}] $jumper(tail)
foreach channel {a2 b} {
    horizontal metal3 $track($channel,outp) $jumper(outp) $jumper(outn)
    horizontal metal3 $track($channel,outn) $jumper(outp) $jumper(outn)
}
horizontal metal3 $track(c,outp) [expr {$centre - 5.055}] [expr {$centre + 2.945}]
horizontal metal3 $track(c,outn) [expr {$centre - 2.945}] [expr {$centre + 5.055}]
stack $vss_rail $track(a1,vss) 3
stack $vdda_rail $track(b,vdda) 3

# jumpers in metal4 between the channels
proc jumper {x ys} {
    foreach y $ys { via3 $x $y }
    vertical metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
}
jumper $jumper(outp) [list $track(a2,outp) $track(b,outp) $track(c,outp)]
jumper $jumper(outn) [list $track(a2,outn) $track(b,outn) $track(c,outn)]
jumper $jumper(col) [list $track(a2,col) $track(c,col)]
jumper $jumper(tail) [list $track(a1,tail) $track(a2,tail) $track(c,tail)]
jumper $jumper(refcol) [list $track(a1,refcol) $track(a2,refcol) $track(c,refcol)]
stack $lclk_x $lclk_y 4
jumper $lclk_x [list $lclk_y $track(b,lclk)]

# rails and ports
set top [expr {$resistor_y + 7.9}]
vertical metal1 $vss_rail 0.2 $top 0.6
vertical metal1 $vdda_rail 0.2 $top 0.6
pin vss metal1 [expr {$vss_rail - 0.3}] [expr {$top - 1}] [expr {$vss_rail + 0.3}] $top
pin vdda metal1 [expr {$vdda_rail - 0.3}] [expr {$top - 1}] [expr {$vdda_rail + 0.3}] $top
pin col metal3 [expr {$jumper(col) - 0.6}] [expr {$track(c,col) - 0.2}] [expr {$jumper(col) - 0.2}] [expr {$track(c,col) + 0.2}]
pin tail metal3 [expr {$jumper(tail) - 0.6}] [expr {$track(c,tail) - 0.2}] [expr {$jumper(tail) - 0.2}] [expr {$track(c,tail) + 0.2}]
pin lclk metal3 [expr {$lclk_x - 0.6}] [expr {$track(b,lclk) - 0.2}] [expr {$lclk_x - 0.2}] [expr {$track(b,lclk) + 0.2}]
pin outp metal3 [expr {$jumper(outp) - 0.8}] [expr {$track(c,outp) - 0.2}] [expr {$jumper(outp) - 0.4}] [expr {$track(c,outp) + 0.2}]
pin outn metal3 [expr {$jumper(outn) + 0.4}] [expr {$track(c,outn) - 0.2}] [expr {$jumper(outn) + 0.8}] [expr {$track(c,outn) + 0.2}]
set vthr_y [expr {$resistor_y + 5.9}]
pin vthr metal1 [expr {$resistor_x - 0.125}] [expr {$vthr_y - 0.5}] [expr {$resistor_x + 0.125}] [expr {$vthr_y + 0.5}]

# port order as in the schematic
set order 1
foreach port {col tail vthr lclk outp outn vdda vss} {
    port $port index $order
    incr order
}

select top cell
file mkdir build/layout
gds write build/layout/latch.gds
quit -noprompt
