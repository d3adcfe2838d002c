Design notes
============

These notes keep the measurements that fixed the sizes, every design failure met on the
way with its cause and fix, and each attempt at a missed limit. Every figure names the
bench that made it. All figures here are from the schematic with estimated wire loads;
nothing has been extracted yet.

M4 threshold
------------

\|Vtp\| of pfet_01v8_lvt was measured at M4's size (W = 4 um, L = 1 um) and bias (source at
vrst = 1.30 V, well at VDDA, drain at 1.2 V) by ``signoff sim signoff/cunpixrow.toml vtp``,
before M4 was sized. The constant-current figure is taken at 100 nA per square.

======  ====================  ====================  =================
corner  -Vtp, BSIM vth (V)    -Vtp, 100 nA/sq (V)   overdrive at vrst
======  ====================  ====================  =================
tt      0.573                 0.586                 0.71 V
ss      0.738                 0.744                 0.56 V
ff      0.386                 0.413                 0.89 V
ss 85C  0.533                 0.550                 0.75 V
======  ====================  ====================  =================

The overdrive is above 0.5 V at every corner, so M4 keeps W·L = 4 um² at L = 1 um.

DAC operating point
-------------------

The DAC was repaired in three steps: g4 now rises at a slew set by a bias current while M5
is on, so node A drains through M4 into node B and pd instead of returning half of the
channel to vrst; M3 is 1.5/0.35 um, so the fill settles before p1 falls; and M4 is 2 um by
2 um with nodes A and B each one uncontacted diffusion shared by two gates, as drawn in
pixel_row. The choice was made on a pixel whose gates were driven by ideal sources (g3 and
g5 as steps, g4 falling in 0.3 ns and rising at 0.16 V/ns, pd held through an ammeter),
in ngspice runs that are not kept. Those runs gave these packets (fC) against g4's low
level, with pd at vthr = 1.32 V:

=======  ======  ======  ======  ======  ======  ======  ======  ======
corner   0 V     0.3 V   0.6 V   0.9 V   1.0 V   1.05 V  1.1 V   1.2 V
=======  ======  ======  ======  ======  ======  ======  ======  ======
tt       18.4    9.46    2.31    0.369   0.187   0.122   0.075   -0.02
ss       13.3    4.91    0.675   0.152   0.091   0.067   0.050   0.033
ff       24.5    15.3    6.41    1.30    0.691   0.498   0.346   0.121
=======  ======  ======  ======  ======  ======  ======  ======  ======

C_x, the packet's fall per volt of pd, was 5.3 fF at gain 0 and 4.8 fF near gain 7 with
the first cut's M4 (4 um by 1 um, contacted diffusions), and 2.9 and 2.1 fF with M4 at
2 um by 2 um and minimum shared diffusions (tt). A longer M4 raises the packet at the same
C_x, so L is at the plan's 2 um limit and W sets the area for matching.

vthr is 20 mV above vrst. The rule that the gain 7 packet at vthr is at least three times
C_x·(vthr − vrst) then needs at most 0.08 fC of margin with C_x about 1.3 fF near gain 7
(ss), well under a gain 7 packet of Q0/128 (0.10 fC at ss), while the 30 mV of the first
cut left almost nothing at ss. The reset level sits at vrst plus M5's turn-off step, below
vthr by the step's margin (reset bench).

The packet curve puts the gain 7 level for 100:1 at about 1.03 V at tt, 0.98 V at ss and
1.16 V at ff. The ladder's replica keeps M4's length (2 um) with its well at its source, so
that its diode voltage at the ladder's 0.6 uA lands near that level, and the other taps
keep their fractions, which match the packet's halving per gain within a few percent at tt.
The replica follows the threshold more strongly than the packet does: its top tap is
1.047 V at tt, 0.867 V at ss and 1.238 V at ff (ladder bench), so the gain 7 packet at ss
is about 1/70 of gain 0 by the curve above.

The packet bench runs the real driver at the far end of the row lines, the buffer and the
ladder, with pd held at a level until one slot before each packet and then floating, as in
operation. With complete transfer and g4 settled onto the gain 7 level (The gain 7 level),
the packet bench in the clean-clone CI run of 88f3ad7 gives (fC, pd at vthr, schematic):

======  =====  =====  =====  =====  =====  =====  =====  ======
corner  0      1      2      3      4      5      6      7
======  =====  =====  =====  =====  =====  =====  =====  ======
tt      16.16  7.63   3.64   1.48   0.572  0.226  0.099  0.0394
ss      12.66  4.46   1.53   0.526  0.222  0.090  0.042  0.0176
ff      19.18  10.05  5.09   2.29   0.977  0.390  0.158  0.0213
======  =====  =====  =====  =====  =====  =====  =====  ======

The range is 410, 720 and 900, with no reversal at vthr or one gain 0 step lower, and the gain
7 packet is 43, 7.8 and 9.7 times C_x·(vthr − vrst). Before g4 settled, the gain 6 and 7
packets followed the driver: 0.113 and 0.0125 fC at tt in the table of the first complete
run, a range of 1191 to 12673. At ff the gain 7 packet is eight times smaller than gain 6,
where the other steps halve, because the ladder's top tap (1.22 V) sits further into weak
inversion there. The plan aims gain 7 at 1/100 to 1/200 of gain 0; it is 1/410, 1/720 and
1/900 at tt, ss and ff, deeper than that window at every corner, and the taps were not
retuned in this revision.

The earlier sign-off run, before complete transfer, gave:

======  =====  =====  =====  =====  =====  =====  =====  ======
corner  0      1      2      3      4      5      6      7
======  =====  =====  =====  =====  =====  =====  =====  ======
tt      14.89  7.15   3.41   1.38   0.550  0.240  0.113  0.0125
ss      11.69  4.30   1.36   0.449  0.195  0.100  0.047  0.0049
ff      17.91  9.36   4.62   2.07   0.890  0.384  0.162  0.0014
======  =====  =====  =====  =====  =====  =====  =====  ======

The range at vthr is 1191, 2364 and 12673, with no reversal, and one gain 0 step lower
(pd at vthr - 150 mV) no step reverses either. C_x above vthr (pd at vthr + 30 mV) was
7.2, 5.6 and 7.0 fF at gain 0 and 2.8 to 3.4 fF at gain 3, and near zero at gain 7, whose
packet is almost gone. The bench now takes C_x between its two levels, vthr and one gain 0
step below, where packets are requested, and drops the run above vthr: 5.0 fF at gain 0,
2.6 fF at gain 3 and 0.02 fF at gain 7 at tt (packet bench, schematic, same packets). The gain 0
packet is 61 to 62% of Cox·W·L·(vrst - \|Vtp\|) (24.2 fC at tt, \|Vtp\| 0.563 V from a replica
of M4 in the same run). In the driver bench, where pd is held by a source through the
transfer, the same packet is 20.7 fC at tt. Node A reaches 1.65 to 1.81 V in the transfer
and is still 89 to 166 mV above node B when p3 falls: A rises with g4 through M4's gate
capacitance faster than it drains through the 2 um channel into B, and M5 closes while g4 is
only 0.2 to 0.3 V past its cut-off, so the charge left under M4's source end returns to vrst
at the next fill. The transfer was therefore not complete; "Complete transfer" below has the repair.

Row-wide phases and the column driver
-------------------------------------

The break-before-make timing of g4 and the order of g3, g4 and g5 are made once in the clock
generator as ten row-wide lines. Each column driver only gates them with its own fb and rst,
in 34 MOSFET instances (two inverters for sel, two AOI22 for g3 and g5, NMOS stacks from g4
to VSS and to vm4, a pull-up of four switches and one slew PMOS, and the hard pull of three).
gain0 enters the clock generator, which drives p2v at gains 1 to 7 and p2s at gain 0, so only
one of the two lines toggles.

========  =============================  ==========================================
line      effect in the column           window in a slot
========  =============================  ==========================================
p1        g3 low when fb                 fill, from tap a to tap d
p2u       g4 pull-up off when fb         tap a to tap f
p2v, p2s  g4 to vm4 or VSS when fb       tap b to tap e
p3        g5 low when fb                 tap e until tap h after the replica's trip
r3        g3 low when rst                tap a until the reset replica trips
r4u       g4 pull-up off when rst        tap a rising to tap c falling
r4        g4 to VSS when rst             tap b, rising to falling
r5        g5 low when rst                tap c rising to tap a falling
vslew     gate of every slew PMOS        static, VSS while phase_enable is low
========  =============================  ==========================================

Taps a to f are RC stages on one edge of the gated clock, and taps h and i follow the packet
replica. The reset windows are longer than the clock's high phase, so they are built from the
rising and the falling edges of taps a, b and c and nest by one gap on each side. They
therefore assume a clock duty cycle near 50%.

Complete transfer
-----------------

A packet ends only once M4's channel is empty. p2v (or p2s) releases g4 on tap e, the edge
that opens M5, and p2u turns the column's pull-up on one gap later, so g4 starts to rise
about 0.5 ns after M5 opens. g4 rises at a slew set by a current until it is about 0.3 V past
M4's cut-off, where an inverter on g4 (pfet_01v8_lvt 0.84/0.35 um against nfet 0.42/1 um)
turns on a 1 um PMOS that takes g4 the rest of the way to VDDA. Its trip follows M4's
threshold: 1.19 V at tt, 1.06 V at ss and 1.36 V at ff (gain 0 packet, transient), against a
cut-off of about 0.86, 0.68 and 1.04 V with pd at the end of a gain 0 transfer. The channel
is empty there, so the hard pull moves no charge into pd and saves about 3.7 ns at ss. The
inverter's NMOS has a footer on p3, because the lvt PMOS at VDDA leaks about 0.38 uA at ff
and 85 C and the sixteen columns drew 6.1 uA in power-down without it (clock_leak bench).

The slew comes from the bias. islew (about 32 uA at tt, about 20 uA before the gain 7 fix) flows through a reference diode of
the same size as each column's slew PMOS (pfet_01v8, W 6.5 um, L 0.25 um, one device, so its
mismatch is drawn once and not thirteen times as one draw with m), and each column mirrors it
1:1 into the 50 fF of g4. The diode and the mirrors must be one device width. With the diode
as four 0.5 um units and the column as one 6.5 um device the ss ramp was 42% slower than with
thirteen 0.5 um units, because the two widths fall in different model bins and the mirror runs
near weak inversion at ss. The switches sit on the supply side of the slew PMOS, so that the
mirror's drain can follow g4 down to VSS. A 0.5 pF MIM capacitor holds vslew against the
coupling of every ramp. It goes to VSS, because one to VDDA carried vslew up with a supply
ramp and the slew stalled until islew had discharged it. In power-down vslew is clamped to
VSS with the diode's supply switched off, so every g4 pull-up is fully on with no static
current. The diode closes onto vslew through about 2 kOhm.

p3 ends from a replica of a column's g4 in the clock generator: the column's slew PMOS and
hard pull into M4's gate (pfet_01v8_lvt, 2 by 2 um, source and drain at VDDA), a copy of the
column's fb and p2v devices with the 10 fF of the fb device's well, and a 35 fF MIM for the
column's junctions and wire plus margin, with the column's own trip inverter and a
footer on tap e. The replica trips about 1.8 ns after a column's g4 crosses half the supply
at every corner, so the margin for the columns' spread scales with the ramp. Tap h (one short RC stage) then
ends p3, and tap i raises lclk at least 1 ns after M5 closes at ff. The kick and the hold at
VDDA are switch delays, which track the RC stages. Both taps are gated with the replica's
own trip, because they still hold the previous slot's level for a few ns after the replica
discharges, and lclk rose early in the first run without that gate. The reset replica keeps
its skewed detector (trip about 0.83 V at ss and 1.15 V at ff) with the column's slew PMOS
into M4's flavour, 2 by 2.4 um. It ends r3, which only needs g4 past cut-off, because M5 has
closed by then.

The supply switches of the reference diode and of the reset replica's detector are
pfet_01v8_hvt and open in power-down.

The transfer was first tuned on one gain 0 packet of the packet_max deck (pd floating from
vthr, the real driver and clock generator) and on a pixel driven by ideal gate sources. With
ideal sources, a ramp of 0.2 V/ns followed by a step at 1.0, 1.2 and 1.4 V gives 17.05, 17.47
and 17.61 fC at tt against 17.65 fC for the whole ramp, and 20.72, 21.69 and 22.22 fC at ff
against 22.48 fC. A step at cut-off plus 0.3 V therefore loses about 1% of the packet, and
that loss moves little with the trip's own spread. With the hard pull in place, the gain 0
packet of the packet_max deck at tt is 15.9 fC, M5 closes with g4 at 1.78 to 1.80 V after
0.78 to 1.79 ns within 0.1 V of VDDA and with node B 0.1 to 1.2 mV above pd over the 30
mismatch samples (signoff sim of packet_max at tt, schematic).

Node A still ends 0.4 to 0.5 V above node B when M5 closes. It is isolated once M4 is cut off
and follows g4 up through M4's gate overlap, and its charge returns to vrst at the next fill,
so it no longer measures lost packet charge.

The packet bench still prints the gain 0 packet as 62 to 65% of Cox·W·L·(vrst - \|Vtp\|) with
Cox at 8.2 fF/um². That product overstates the channel: the same pixel driven by ideal gate
sources with a slow ramp all the way to VDDA delivers 17.65 fC at tt, 73% of the product's
24.2 fC, and the row's 15.8 fC is 89% of that. The difference was not split further. By the
runs above, the fill below accounts for about 0.4 fC of it and the hard pull for about
0.2 fC.

The fill is now the larger error. Just before M5 opens, node B sits 10 mV below vrst at tt
and 47 mV below at ff (packet bench, gain 0), and across the 30 samples of packet_max it
spreads from -32 to -3 mV (sigma 6.9 mV) with a correlation of 0.77 against the packet. A
waveform at ff shows the cause. When g4 falls, the quasi-static model gives node B, which is
isolated while M5 is off, its share of the forming channel's charge, and B swings to -3.2 V
before the channel conducts. B then refills from vrst through the 2 um channel, and the fill
window, 1.1 ns at ff from g4's fall to M3's close, is too short for that. A slower g4 fall
made it worse (the fill then ended with g4 still falling), and a wider M3 or a slower g3 rise
moved node A but not node B at ff. A longer fill costs slot time at ss, where lclk now rises
16.0 ns after clk, so the fill stays as it is and is listed. A faster p2s line (a 12 um
driver, so g4 reaches VSS earlier in the fill) brought node B at ff from -46.9 to -42.1 mV
and node A from -25.8 to -33.8 mV, and at tt B stays at -9.8 mV (packet bench, CI run of
88f3ad7). Over packet_max's 30 samples node B spreads from -20.2 to -2.1 mV (sigma 4.5 mV,
correlation 0.76 with the packet), and gain_mismatch is 1.39%.

The hard pull's inverter first used an lvt PMOS straight from VDDA. At ff and 85 C that
PMOS leaks 0.38 uA with its gate at VDDA, and the sixteen columns drew 6.1 uA in power-down
(clock_leak bench, and 6.5 uA in the powerdown bench). A footer on p3 in each column, and on
tap e in the replica, leaves the inverter nothing to leak into outside the transfer: the
clock_leak bench gives 17.6 nA at ff with it (13.5 nA in the clock generator, 4.2 nA in the
drivers). Stacked or longer lvt PMOS cut the leakage only at the cost of a lower trip or
30 fF more on g4.

Slot timing from the clock_start bench (schematic, clean-clone CI run of 88f3ad7):

================================  ======  ======  ======
figure                            tt      ss      ff
================================  ======  ======  ======
faults                            0       0       0
clk to p1 rise (ns)               1.37    2.04    1.02
p1 width (ns)                     2.14    2.79    1.69
shortest gap (ns)                 0.39    0.44    0.32
p2u fall to p3 fall (ns)          6.52    7.64    5.33
r5 width (ns)                     8.82    8.22    9.12
r3 fall to next clk (ns)          4.88    3.66    5.77
clk to lclk rise (ns)             12.48   15.96   9.88
p3 fall to lclk rise (ns)         1.49    2.11    1.12
lclk + 2.5 ns to next clk (ns)    5.02    1.54    7.62
vslew at the end (V)              0.702   0.518   0.894
vslew to 1% after release (ns)    273     275     273
clock generator and lines (uW)    257.43  224.31  304.35
sixteen drivers (uW)              7.34    6.12    19.48
================================  ======  ======  ======

The shortest gap leaves out p2v's fall against p3's rise, which share tap e. islew is now
about 32 uA at tt from one 21 um by 1 um device on the beta multiplier's gate (below, "The
gain 7 level"); the bias settles in 119, 158 and 100 ns at tt, ss and ff (bias_start), so the
packet bench takes its gain 0 packet after 220 ns. The clock generator's power rose by about
40 uW at tt against the former row, with the larger islew and the p2v and p2s drivers.

Column driver figures from the driver bench (schematic, DUT at the far end of the lines,
``signoff sim`` on the netlist of 9645a1b; the driver bench has no row):

=================================  ======  ======  ======
figure                             tt      ss      ff
=================================  ======  ======  ======
MOSFET instances                   35      35      35
p2u fall to g4 at cut-off (ns)     3.22    3.24    2.91
mean slew to cut-off (V/ns)        0.22    0.17    0.31
g4 above cut-off at p3 fall (V)    1.06    1.14    0.96
g4 above cut-off at r3 fall (V)    0.44    0.51    0.49
r5 window (ns)                     8.82    8.23    9.12
g4 against vm4 at p1 fall (mV)     1.13    0.29    4.17
gain 0 packet, pd at vthr (fC)     21.34   16.97   24.47
packet at vm4 0.5 V (fC)           5.10    2.91    8.09
kick on vm4 (fC)                   63.43   57.92   52.79
checks passed of 16                16      16      15
=================================  ======  ======  ======

g4 now settles onto the gain 7 level (1.04, 0.86 and 1.22 V) before M3 closes, within
1.1 mV at tt and 0.3 mV at ss; at ff it is 4.2 mV above, the one check that fails there, and
driver_gain7_level stays listed with that figure. The driver bench reads g4's gain 0 level
0.3 ns before p3 rises, because g4 is released on the edge that opens M5 and was read 0.5 ns
after it, on the ramp, in the former bench (73 mV at ff, a failed check that measured the
bench, not the driver).

A frame-end reset needs 4 slots at ss. The reset bench (schematic, CI run of 88f3ad7) gives the residue of pd against a 12-slot reset with the same release:

=================================  ======  ======  ======
figure                             tt      ss      ff
=================================  ======  ======  ======
slots                              4       4       4
residue (mV)                       0.26    1.27    0.07
residue one slot shorter (mV)      1.36    4.47    0.41
settled level against vrst (mV)    3.75    -4.46   18.96
=================================  ======  ======  ======

In the CI run of cd03b5b the settled level was 1.55, -4.96 and 14.04 mV. At ff a reset now
leaves pd 1 mV below vthr (vrst + 20 mV), so a frame there starts just under the threshold.

The gain 7 level
----------------

The lvt NMOS pair from g4 to vm4 (fb next to g4, p2v next to vm4) had its bodies at VSS.
With a source near the gain 7 level (1.04 V at tt, 0.86 V at ss, 1.22 V at ff) the body
effect left about 0.1 V of overdrive, p2v reached VDDA only about 1 ns before M3 closed, and
g4 was still 0.5 to 0.6 V above vm4 when p1 fell, so the gain 6 and 7 packets followed the
driver and not the ladder. Three changes took it to the table above. The figures of the
variants that were not taken come from single ``signoff sim`` runs on the
schematic, on working netlists between commits 9aa7ee1 and 9645a1b that were not committed.

- p2v's line driver is a 12 um PMOS behind a predriver of 4 um NMOS and 1.68 um PMOS, so p2v
  rises into the sixteen 6 um gates in about 0.3 ns; p2s got the same, so g4 reaches VSS
  earlier in a gain 0 fill.
- The fb device sits in its own isolated p-well (deep n-well at VDDA) tied to its source i4,
  so it has no body effect. The well is about 25 um², modelled as 10 fF from i4 to VDDA. The
  p2v device keeps its body at VSS. A well at vm4 for it forward-biased into i4 whenever g4
  went to VSS at gain 0: node A then ended the fill 52 mV above vrst at ss and the gain 0
  packet fell 9% (packet bench at ss). A well at i4 for both conducted from i4 into vm4 during
  the transfer (vm4 kick 144 fC at tt and 256 fC at ff against 53 fC, driver bench).
- Both devices are 6 um. 8 um brought g4's error at ff only from 6.3 to 5.6 mV (driver bench)
  while slowing the ramp by another 9% at tt.

The ramp also charges i4 and its well through the fb device, which slowed it by 24% at tt.
That moved p3's end and lclk at ss past tap e's fall, which gated lclk's set, and
clock_start counted 3 faults at ss. Three things brought the slot back:

- islew went from about 20 to about 32 uA. A 28 um by 2 um mirror in the bias loaded the beta
  multiplier's gate so that it started late: vslew was still 0.68 V, against 0.51 V settled,
  in the first slot after a supply ramp, and lclk came 18.9 ns after clk there (clock_start at
  ss). One 21 um by
  1 um device carries the same current on less gate area, and the bias now settles faster
  than before.
- The p3 replica carries the column's fb device (on), its p2v device (off) and the 10 fF of
  the well, so it slows with the columns. The time at VDDA before M5 closes is then 1.09, 1.56
  and 0.71 ns at tt, ss and ff (packet bench, CI run of 88f3ad7), and 0.85 to 1.59 ns over
  packet_max's 30 samples at tt.
- lclk's set is now held open by the clock's low phase as well as by tap e, so a trip late in
  the slot still sets it, and a third NMOS gated by lclk_enable with a PMOS that holds qb
  high keeps lclk low while disabled (the held-back lclk fix below).

At ff the fb device's well leaves g4 4.2 mV above the gain 7 level, and at the crossing of
ff devices, 1.89 V and -20 C (Corner crossings) 236 mV, where the ladder's top tap is higher.

The gain 1 packet in the scan bench at ss came out 5% smaller than before (5.09 fC against
5.35 fC delivered in the fitted frame), while the counts moved by one in one pixel, so
scan_slope at ss went from 1.1% to 9.07%, still under its 10% (7.8% in the CI run of 88f3ad7,
whose netlist adds the keeper on detq). Each packet now kicks vm4
with g4 and, in the next slot, with the fb device's well (kick 58 fC at ss against 47 fC,
driver bench). By its unity-gain frequency (2.0 MHz at ss_85c, buffer_loop) the buffer
recovers with a time constant of about 80 ns against a 20 ns slot, so the packet at gains 1
to 7 can depend on how many packets came just before; that dependence was not measured in
this revision, and it is the likely cause, not a shown one. The plan's alternatives are a buffer that recovers within a slot or a dummy load that gives
vm4 one identical kick a slot; neither is built yet, and the item is listed (vm4_kick).

The gain 7 packet in the row
----------------------------

In use the gain is static, vm4 has settled and packets repeat. The packet bench
(benches/packet_scan.sp) runs the clock generator, bias, ladder, buffer, vm4 line and all
sixteen column drivers on the row lines, each gain as its own transient from the operating
point. Column 15 takes a packet in slots 0 and 16, one scan cycle apart, and column 14 one in
every other slot, so vm4 is kicked once a slot. pd is held at vthr through 300 kOhm, and the
packet is the charge into pd in slot 16 less that in slot 15, integrated from the sampled
current. That reading is neither settled nor accurate at gains 5 to 7 (Settled packets below).
The former deck, one packet a gain with the clock paused around it and pd on a switch until
one slot before, stays as packet_step for C_x, the fill and the transfer, and the model still
takes its packets from it.

On that bench the gain 7 packet at ff is -0.0007 fC (``signoff sim``, schematic, netlist of
29fbdca), so there is no range, against 900 on the former deck. g4 is still 362 mV above vm4
(1.254 V) when M3 closes at ff and 88 mV above at tt, so M4 stays off and what reaches pd is
what the gate edges couple in. The gain 7 level follows M4's threshold and rises when hot
(1.10 V at ss and 85 C, 1.25 V at ff), and the p2v device, with its body at VSS and its gate
at VDDA, then runs in weak inversion. The former deck shows the same unsettled g4 (1.50 V
against 1.245 V at ff), but with the other fifteen drivers as lumped capacitors the coupled
charge came out at +0.02 fC. Runs with and without column 14's kicks gave the same g4 and the
same residue, so the kicks do not hide it. The driver bench's gain 7 level follows supply
alone, so it cannot show the hot level.

The attempts before this bench are under The gain 7 level. A fourth added a pfet_01v8_hvt
6/0.15 um from g4 to vm4 behind a local NAND of fb and p2v in each driver, with the same device
(off) in the p3 replica and p2v's gate load raised from 3.4 to 5.4 fF a driver (branch commit
021d1fa). On the packet bench it gave:

=======  ===========  ===========  ===========  =====  =============================
corner   gain 0 (fC)  gain 6 (fC)  gain 7 (fC)  range  g4 above vm4 when M3 closes
=======  ===========  ===========  ===========  =====  =============================
tt       16.16        0.0913       0.0355       455    0.59 mV
ss       12.64        0.0399       0.0160       788    0.62 mV
ff       19.17        0.1273       0.0279       686    0.13 mV
ss_85c   16.75        0.0752       0.0245       684    1.20 mV
=======  ===========  ===========  ===========  =====  =============================

On its own netlist gain_mismatch at tt read 1.81% (packet_max, 30 samples, ``signoff sim``).
The same five devices wired inert on the former netlist gave 1.34%, which was first read as a
rise from the circuit, and a 4 um pass device (1.79%) and a larger p3 replica capacitor (1.78%,
at a cost of 0.5 ns of spare slot time at ss) were tried against it. The fifth attempt below
showed that the spread comes from the draws. The packet bench takes 15 to 20 CPU minutes a
corner, against 2.0 to 2.4 for the former deck. With only the two active drivers real it took
53 s a gain but gave +0.024 fC at ff and hid the fault.

A fifth attempt gated the same pass device with tsel7 as well (a three-input NAND of tsel7,
p2v and fb, tsel7 routed to the sixteen drivers as a static row line, branch commit 13fe77d,
not in the row). On the packet bench it gave ranges of 487, 776 and 682 at tt, ss and ff and
694 at ss_85c, with no reversal, and gain_mismatch at tt of 1.35% (``signoff sim``,
schematic). The gate does not change the gain 0 packet, because p2v stays low at gain 0 and
the two-input NAND already held the pass device off there. The spread of gain_mismatch comes
from the draws instead. Mismatch parameters are drawn in netlist order, so every added device
changes the 30 samples. On the fifth attempt's netlist the new devices tied to the rails give
1.39% against 1.35% gated, with the same draws, and on the fourth attempt's netlist they give
1.76% against 1.81%. The same circuit therefore reads 1.35 to 1.76% on different sets of 30
draws, which is about the sampling spread of a sigma from 30 samples (13% of its value), and
the gain 0 mismatch sits at the 1.5% limit rather than below it (fill_settling in
signoff/pending). The gating also took away the pass device's help at gain 6 when hot. At
ss_85c g4 was 226 mV above vm4 when M3 closed at gain 6 and q6 fell from 0.075 to 0.041 fC,
against 164 mV with the new devices tied to the rails, so the gain 6 level is also out of the
NMOS pair's reach when hot. A fix must therefore reduce the gain 0 mismatch itself, and a pass
device must serve gains 6 and 7.

The fourth attempt is now in the row, on the netlist with the bias's start-up devices. The
gain 0 packet is not in its path, since p2v stays low at gain 0, and on this netlist's draws
gain_mismatch at tt reads 1.49% (packet_max, 30 samples, ``signoff sim``), met but without
margin (Gain mismatch at its limit). The packet bench, one ``signoff sim`` run a corner on the
schematic, gave:

============  ===========  ===========  ===========  =====  ===========================
corner        gain 0 (fC)  gain 6 (fC)  gain 7 (fC)  range  g4 above vm4 when M3 closes
============  ===========  ===========  ===========  =====  ===========================
tt            16.16        0.0928       0.0368       439    0.59 mV
ss            12.64        0.0400       0.0162       782    0.62 mV
ff            19.16        0.1243       0.0288       666    0.12 mV
ss_85c        16.75        0.0751       0.0241       696    1.20 mV
ss_1v89_85c   15.72        0.0716       0.0284       555    0.35 mV
ss_1v89_m20c  11.52        0.0423       0.0175       658    0.07 mV
tt_1v71_m20c  14.96        0.0654       0.0250       598    2.45 mV
tt_1v71_85c   18.65        0.0882       0.0118       1584   1.90 mV
tt_1v89_m20c  13.97        0.0722       0.0300       466    0.05 mV
tt_1v89_85c   17.82        0.1005       0.0324       549    0.27 mV
ff_m20c       15.84        0.1156       0.0505       313    0.06 mV
ff_1v71_m20c  16.67        0.1134       0.0379       440    8.23 mV
ff_1v71_85c   19.72        0.0662       -0.0482      none   3.62 mV
============  ===========  ===========  ===========  =====  ===========================

Gains 0 to 7 fall by more than 10% a step at every corner, and packet_range holds at tt, ss and
ff. At ff devices, 1.71 V and 85 C the gain 7 packet is negative with g4 within 3.6 mV of vm4,
so the cause there is not the driver. A deck of the packet bench that runs gain 7 alone at that
corner gives -0.046 fC at 1.71 V and +0.027 fC at 1.89 V, with vm4 at 1.239 V in both. Split
over the slot, M5's opening takes 1.27 fC from pd at 1.71 V against 1.09 fC at 1.89 V, and the
ramp and M5's closing give back 1.23 fC against 1.09 fC. Node B ends the fill 63 mV above vrst
at 1.71 V and 141 mV above at 1.89 V, because M4 barely conducts at the gain 7 level and B
keeps what M5's closing edge left on it. What the gate edges leave on pd therefore changes by
about 0.07 fC with the supply. A sixth attempt raised the replica's current density (width 800
and 400 um in place of 1200 um, so the gain 7 level falls and its channel grows): the gain 7
packet at that corner went to -0.042 and -0.023 fC, and at tt to 0.039 and 0.050 fC (range 412
and 325), so the gain 7 channel there is only about 0.01 fC at the replica's present density.
With vthr at vrst the packet is -0.038 fC, so C_x times vthr - vrst is 0.008 fC of it. A
channel charge that outweighs the edge charge needs the gain 7 level some 90 mV lower and the
taps above it moved with it, which was not tried; the replica stays at 1200 um, and the
crossing is listed in signoff/pending (crossing_packet_range).

Settled packets
---------------

The packet bench as first built read the second packet after the operating point, and
integrated the sampled current of the 0 V source in series with pd afterwards (``meas integ``).
Decks of that bench with eight packets of column 15 one scan cycle apart, gains 5 to 7 each
alone (``signoff sim``, schematic, netlist of 64b1e8f, decks not committed), read the second
to eighth packets as below, in fC. The second is the first bench's figure.

======  ======================================================================
run     second to eighth packet, sampled current integrated afterwards
======  ======================================================================
tt, 5   0.2224 0.2160 0.2158 0.2156 0.2163 0.2134 0.2168
tt, 6   0.0927 0.0855 0.0861 0.0856 0.0858 0.0866 0.0852
tt, 7   0.0362 0.0258 0.0259 0.0274 0.0258 0.0286 0.0255
ss, 7   0.0162 0.0153 0.0153 0.0153 0.0152 0.0152 0.0152
ff, 6   0.1226 0.1238 0.1249 0.1258 0.1223 0.1262 0.1224
ff, 7   0.0284 0.0309 0.0293 0.0309 0.0283 0.0302 0.0270
======  ======================================================================

At tt the second packet is 8% (gain 6) and 40% (gain 7) above the later ones, and at tt and ff
the later ones at gain 7 scatter by several percent with no trend. The
same decks with the charge integrated by the solver itself (a current-controlled source copying
pd's current into 1 fF, so that the charge is integrated by the same gear formula as every other
charge in the run) read the second to fifth packets as:

======  ==================================  ==========================================
run     solver's integral                   sampled integral in the same run
======  ==================================  ==========================================
tt, 6   0.0838 0.0777 0.0778 0.0776         0.0927 0.0855 0.0861 0.0856
tt, 7   0.0264 0.0188 0.0188 0.0187         0.0362 0.0258 0.0259 0.0274
ss, 7   0.0070 0.0060 0.0060 0.0060         0.0157 0.0148 0.0151 0.0150
ff, 7   0.0184 0.0188 0.0194 0.0189         0.0284 0.0309 0.0293 0.0309
======  ==================================  ==========================================

So the sampled integral also read gains 6 and 7 0.007 to 0.009 fC high, with the gear
formula's currents at the time points integrated by the trapezoidal rule. The second packet
is still off at tt: the first packet follows the operating point, before any packet has kicked
vm4, and at gains 1 and 2 it is 12 to 19% below the second at every corner, while the second
and third agree within 0.05% (below); what settles over the first two cycles at tt was not
separated.

The solver's own scatter was judged on a deck with the fourteen idle drivers as four subcircuit
instances with multipliers (gain 7, third to sixth packets): 0.01981, 0.01985, 0.01981 and
0.01982 fC at tt at reltol 1e-3 against 0.0197 to 0.0198 fC at 1e-4, and at ff 0.01833, 0.01806,
0.01831 and 0.01810 fC at 1e-3 against 0.01789, 0.01786, 0.01788 and 0.01786 fC at 1e-4. So at
the reference setting a gain 7 packet at ff alternates by about 1.5% from packet to packet and
sits about 2% above the tighter setting, and 2% between two gain 7 packets at ff is close to
what that setting resolves. reltol 1e-4 took 2.4 times the CPU (905 against 383 s at tt). The
deck with multipliers was not adopted: a subcircuit multiplier on the kit's MOSFETs does not give
the transient of the same number of instances (an inverter with m=4 switched 12 ps later than
four inverters), and its gain 7 packet at tt read 0.0198 fC against 0.0188 fC on sixteen
drivers.

A settled bench was built on the branch wip-settled-packets (commit 387b256) and taken back out
of the row (commit f9a1ed8). It kept every gain as its own transient from the operating point,
with the clock starting after a quiet slot, gave column 15 a packet in the first slot of every
scan cycle and column 14 one in each of the other fifteen, and read the charge from the
solver's integrator. Gains 0 to 4 read the second packet. At gains 5 to 7 the run paused after
each packet (ngspice ``stop`` and ``resume``) and went on until two consecutive packets agreed
within 2%, at most six packets, for a project row packet_settled. A first run of it that
repeated packets at every gain (``signoff sim`` at tt, ss and ff, stopped after gain 2) gave, in
fC:

======  =======================  ========================  ========================
corner  gain 0, first, second    gain 1, first to third    gain 2, first to third
======  =======================  ========================  ========================
tt      16.33 16.08              6.589 7.485 7.487         2.943 3.461 3.460
ss      12.72 12.54              4.578 5.345 5.346         1.776 2.189 2.189
ff      19.28 19.06              8.392 9.351 9.354         4.041 4.683 4.684
======  =======================  ========================  ========================

Its clean-clone CI run (commit 387b256, 126 minutes of wall time with ``make crossings``
sharing the machine, 668 CPU minutes) ended with SIGNOFF FAIL, because the packet bench gave no
figure at any corner. signoff voids a run with an ngspice error, and the op before each gain
evaluated the last gain's stop condition (``Error: time: no such node``). Every first pause of
a gain's transient also reported "Too many iterations without convergence" in place of a
pause, and after a resume the run at ss ended without a word at gain 4 and the run at tt at
gain 7. The packets that the runs printed, in fC, with the number of packets taken at gains 5
to 7 in brackets:

======  ======  =====  =====  =====  ======  ==========  ==========  ===========================
corner  0       1      2      3      4       5           6           7
======  ======  =====  =====  =====  ======  ==========  ==========  ===========================
tt      16.08   7.485  3.461  1.360  0.5319  0.2084 (4)  0.0778 (4)  0.0818, 0.0266, 0.0184, end
ff      19.06   9.351  4.683  2.108  0.9054  0.3552 (3)  0.1155 (3)  0.01892 (4)
======  ======  =====  =====  =====  ======  ==========  ==========  ===========================

At ff the range is 1008 against 666 on the landed bench, and the last two packets of gains 5 to
7 differ by at most 0.57%. Gains 0 to 4 are 0.4 to 0.7% below the landed bench's second packets
at tt and ff, while gains 5 to 7 are 5, 16 and about 50% below at tt and 2.4, 7 and 34% below
at ff. A full scale set from the landed table at gain 7 is therefore about twice too large at
tt and 1.5 times at ff, while packet_range holds by more: about 860 at tt from the figures
above, and 1008 at ff (ss below).

The run at ff took 39.7 CPU minutes for 4.25 us of the row, about 9.3 CPU minutes a
microsecond, against 24 to 28 minutes for the landed bench's 2.8 us, and the run at tt had
taken 45.8 CPU minutes when it ended. In CI the packet run at ff starts 66 to 70 minutes in,
once the wake-up runs free a core (CI run of 9d27b07), so the settled bench as one process
would bring CI to about 110 minutes, near its limit of 120. The next step is a bench without
``stop`` and ``resume``: gains 0 to 4 to their second packet and gains 5 to 7 to a fixed count
of packets, the pair within 2% found afterwards, with the gains shared between two ngspice
runs of one thread each so that a corner takes about half the wall time. It stays listed
(signoff/pending, packet_settled), and the figures of the datasheet's packet table stay the
landed bench's.

That step was built on the same branch (commit 39928d0): two packets at gains 0 to 4, four at
gains 5 to 7, the pair within 2% found afterwards, and benches/packet_run.tcl running gains 0
to 3 and 5 and gains 4, 6 and 7 as two ngspice runs at once. ``signoff sim`` at ss (schematic)
ran without an ngspice error in 908 s of wall time and 30 CPU minutes and gave, in fC:

======  ======  =====  =====  ======  ======  ==========  ==========  ===========
corner  0       1      2      3       4       5           6           7
======  ======  =====  =====  ======  ======  ==========  ==========  ===========
ss      12.54   5.345  2.189  0.7207  0.2458  0.0889 (3)  0.0304 (3)  0.00618 (4)
======  ======  =====  =====  ======  ======  ==========  ==========  ===========

The range is 2028 with no reversal. Gains 0 to 3 lie 0.8 to 1.4% below the landed bench's
second packets, gain 4 3.4%, gain 5 9%, gain 6 24% and gain 7 62%, so a full scale set from
the landed table at gain 7 is about 2.6 times too large at ss. packet_settled missed there: the
gain 7 packets were 0.157, 0.00695, 0.00604 and 0.00618 fC, so the last two differ by 2.3%
(0.00014 fC), about what reltol 1e-3 resolves at that size. The same bench at tt and ff (911
and 959 s of wall time, 29 and 31 CPU minutes) met packet_settled at 1.00% and 0.23%, with
gain 7 packets of 0.01869 and 0.01908 fC and ranges of 861 and 999. It was not run at the
crossings or in CI in this round.

Bench row lines
---------------

The clock_start, driver and reset benches take the ten row lines and the sixteen column
drivers from one subcircuit, column_drivers in benches/row_lines.spice, which
scripts/row_lines.tcl writes. Each line is four 60 um segments of metal1 of 25 Ohm and 10 fF,
with four drivers at the end of each segment, and a bench connects only the drivers' inputs
and outputs. The packet benches take the clock generator and the same lines from that file
(row_lines), with their one real driver at the far end and the gates of the other fifteen as
capacitors at the segment ends. Each bench loads lclk and vm4 as before.

clock_start, driver and packet hold the same circuit as before. The driver bench gives the
same figures, and the others move because the reordered netlist takes other time points:
clock_start by up to 22 ps (r4u fall to r3 fall) and by one 0.1 ns step in the vslew settling
time, and the packet bench's gain 0 packet from 14.880 to 14.878 fC at tt, while its gain 7
packet of 14 aC moves by 18% and packet_range with it (1066 to 1302). The reset bench had its
eleven idle columns as capacitors at the first segment end and its five columns at the far
end. It now has eleven real idle drivers, and its first column (pd_lo) sits at the end of the
third segment. At the release the far columns' g5 rises 45 ps earlier and g3 and g4 rise 33
to 35 ps later, and every pixel settles 0.55 to 0.56 mV lower, so the residues, which compare
columns, hardly move (tt, schematic):

=================================  ======  ======
figure                             before  after
=================================  ======  ======
residue (mV)                       0.237   0.229
residue one slot shorter (mV)      1.230   1.227
settled level against vrst (mV)    2.326   1.767
CPU (s)                            21      80
=================================  ======  ======

Bench photodiode
----------------

Every bench models the photodiode as a pw2nd_05v5 junction of 131.88 um² with no perimeter,
which has the capacitance of a junction of 130 um² and 46 um within 0.1% from 1.0 to 1.4 V.
The kit's sidewall capacitance of this diode hardly depends on bias (mjsw 0.0009), and above
FCS·PHP (0.1 V forward) ngspice computes the sidewall charge with the bottom junction's F1. A
perimeter therefore steps the charge where pd passes -0.1 V, and a floating photodiode that a
small current charges from below stalls there (Design failures, wakeup bench at ss). The
photodiode_cv bench (``signoff sim signoff/cunpixrow.toml photodiode_cv``) gives the C-V of
both models from .ac at 1 MHz and the step from a ramp of 1 V/us. At tt:

======  ======================  ========================  ==========
pd (V)  130 um², 46 um (fF)     131.88 um², 0 um (fF)     difference
======  ======================  ========================  ==========
-0.4    249.95                  251.88                    +0.77%
-0.2    203.75                  205.02                    +0.62%
0.0     177.16                  178.04                    +0.50%
0.2     159.40                  160.02                    +0.39%
0.4     146.43                  146.87                    +0.30%
0.6     136.40                  136.70                    +0.22%
0.8     128.34                  128.52                    +0.14%
1.0     121.67                  121.75                    +0.07%
1.2     116.03                  116.03                    0.00%
1.4     111.17                  111.10                    -0.06%
1.6     106.93                  106.80                    -0.12%
======  ======================  ========================  ==========

The largest difference from 1.0 to 1.4 V, taken every 20 mV, is 0.068% at tt, 0.086% at ss
and 0.091% at ff. The charge step at -0.1 V is 0.53, 0.67 and 0.39 fC at tt, ss and ff with
the 46 um perimeter, and below 0.002 fC without it.

The whole-row fit figures move with the photodiode by more than its capacitance explains. At
tt the conversion bench gives 2.21 counts (slope 8.5% short) with 131.88 um², 0.89 counts
(8.4%) with 131.9 um² and 1.24 counts (7.8%) with the former 130 um² and 46 um (``signoff
sim``, one run each, the rest of the revision the same). The 0.015% between the two folded
areas moves the dimmest pixels by one or two counts (pixel 4 from 1.5 to 3.5, pixel 9 from
3.5 to 1.5), which the earlier runs tie to each pixel's starting offset (Design failures,
time step too small at fb9). 131.88 um² is kept, because 131.9 um² misses the 0.1% at ff
(0.106% at 1.0 V). The scan bench at ff gives 1.43 counts and a slope 39.3% short with the
folded photodiodes.

Corner crossings
----------------

The locked corners pair slow devices with the cold end, low supply and high passives, and fast
devices with the hot end, high supply and low passives. Each block's shortest bench was also
run once at the five crossings below by ``make -j2 crossings``, outside CI. The corners are
defined in benches/crossings.toml, which includes the sign-off configuration, so CI does not
run them. ``signoff sim --at`` can set only vdd, temp and deck parameters (``--at res=high`` is
refused), so passives against transistors need corners of their own.

===========  =======  ======  =====  ========
corner       devices  VDDA    temp   res, cap
===========  =======  ======  =====  ========
ss_85c       ss       1.71 V  85 C   high
ff_1v71_85c  ff       1.71 V  85 C   low
ff_m20c      ff       1.89 V  -20 C  low
ff_rc_high   ff       1.89 V  85 C   high
ss_rc_low    ss       1.71 V  -20 C  low
===========  =======  ======  =====  ========

The figures are from the schematic with estimated wire loads, except in the latch bench, where
pixel_row and the latch are extracted (capacitance only). A limit in parentheses is a rule of
these notes, not a row. ``make -j3 crossings`` on the netlist of commit 9645a1b (the row of the gain 7 fix):

===========================================  ===================  ========  ===========  =======  ==========  =========
bench, figure                                limit (row)          ss_85c    ff_1v71_85c  ff_m20c  ff_rc_high  ss_rc_low
===========================================  ===================  ========  ===========  =======  ==========  =========
clock_start, faults                          0 (clock_startup)    0         **32**       0        0           0
clock_start, clk to p1 rise (ns)                                  1.81      1.21         1.03     1.11        1.84
clock_start, shortest gap (ns)                                    0.48      0.35         0.30     0.46        0.32
clock_start, lclk + 2.5 ns to next clk (ns)                       2.19      7.16         7.45     3.49        5.91
buffer_loop, phase margin (deg)              60 min               82.2      80.9         80.7     81.9        81.1
                                             (buffer_stability)
ladder, gain 0 over gain 7, pd at 1.30 V     none                 32.0      31.7         28.3     31.9        26.5
ladder, reversals                            none                 0         0            0        0           0
latch, lclk to q (ns)                        2.5 max              2.30      1.61         1.24     1.46        2.01
                                             (latch_delay)
latch, threshold (mV)                                             -5.5      6.1          11.0     19.6        -9.1
reset, residue after four slots (mV)         2 max                **2.30**  0.07         0.02     0.07        1.09
                                             (reset_residue)
reset, residue after three slots (mV)                             6.99      0.43         0.10     0.44        4.00
driver, checks passed of 16                  (16)                 16        16           15       16          15
driver, g4 against vm4 at p1 fall (mV)       (2 max)              0.52      1.32         236      0.74        2.54
driver, gain 0 packet, pd held (fC)                               21.2      25.2         21.1     27.0        14.9
clock_leak, power-down current (nA)          part of 200 max      1.9       27.8         -3.5     28.3        6.0
                                             (powerdown_current)
vtp, abs(Vtp) at 100 nA/sq (V)               (0.8 max, for        0.550     0.376        0.605    0.413       0.744
                                             0.5 V overdrive)
===========================================  ===================  ========  ===========  =======  ==========  =========

The ladder bench holds pd at 1.30 V through 1 kOhm, so its range is not the packet_range figure
(pd at vthr, packet bench). One run of every bench at every crossing took 21.8 CPU minutes;
clock_start takes 1.6 to 1.8 CPU minutes a run, latch about 0.9, driver and reset about 0.5,
and each of the others less.

Two rows are missed at a crossing, as in the earlier run, and two driver figures need a
reading:

- clock_startup at ff_1v71_85c: all 32 faults are edge faults. p1 rises 1.21 ns after clk,
  while the bench keeps every phase low for 1.5 ns after clk at 1.71 V. That is the time it
  allows fb, rst and sel to settle at the columns, and it is scaled with supply alone (0.7 ns
  at 1.89 V), which fits only the locked pairing of slow devices with low supply. The delay
  to p1 comes from a res_high_po and MIM stage and from the devices, so it is shortest with
  fast devices and low passives. Whether the phases really open before the column lines settle
  depends on the sequencer's clock to output at ff and 1.71 V, which no bench measures yet.
- reset_residue at ss_85c: 2.30 mV against 2 mV after four slots (2.10 mV in the earlier
  run), from the pixel that starts low, against 1.27 mV at ss (-20 C). The cause is the
  switches' on-resistance, described under Reset settling when hot below. The sequencer
  holds rst for five slots (RESET_SLOTS), and five slots leave 0.78 mV at ss_85c.
- driver, g4 against vm4: 236 mV at ff_m20c, where the ladder's top tap (the gain 7 level) is
  highest, so the fb device's drive is least; 2.5 mV at ss_rc_low, where p2v is shortest.
  The other crossings settle within 1.4 mV.
- driver, checks: the failed check at ff_m20c and ss_rc_low is that one; the bench's
  cut-off for M4 at p3's fall is now passed by about 1 V at every crossing, because g4 is
  at VDDA when p3 falls.

The latch meets its row at every crossing, and ss_85c is its slowest case (2.30 ns, against
2.01 ns at ss). clock_leak stays far from its limit (bias_start's crossings are under Bias
restart after power-down), and the buffer's phase
margin does not fall below 80 degrees. clock_leak at ss_rc_low was 135 nA before the keeper
on detq (Design failures).

Reset settling when hot
-----------------------

The reset's residue falls by a fixed ratio in every slot, because the pixel is tied to vrst
through M3, M4 and M5 for the reset window of each slot. At ss the residue after four slots
rises with temperature: 1.27, 1.76, 2.09 and 2.30 mV at -20, 27, 60 and 85 C (reset bench,
``signoff sim --at temp``, netlist of 9645a1b), so the four-slot figure misses 2 mV from
about 50 C. To separate the causes, the pixel was rebuilt alone in ngspice, driven by the g3,
g4 and g5 waveforms recorded from the reset bench, where it gives 2.32 mV at ss_85c. One part
at a time was then taken back to -20 C:

=============================================  ==========================
part at -20 C, the rest at ss_85c              residue after four slots
=============================================  ==========================
none                                           2.32 mV
M3, M4 and M5                                  1.32 mV
photodiode (capacitance and leakage)           2.04 mV
phases, drivers and row lines                  2.55 mV
everything                                     1.27 mV
=============================================  ==========================

The switches carry it. Their thresholds fall by about 0.2 V from -20 to 85 C, but mobility
falls by about 1.5 times, so the on-resistance of the three in series rises from 45.6 to
51.6 kOhm (pd at 1.28 V). The photodiode's capacitance at 1.3 V rises from 128 to 132 fF,
and the window in which g4 and g5 are both below 0.3 V is 8.2 and 8.4 ns long. The time
constant in the window therefore grows by 18% (6.7 to 7.9 ns), and the residue falls by 3.0
rather than 3.5 times a slot. Since the residue goes as exp(-4W/τ) with 4W/τ near 4.5, that
nearly doubles it. Low passives at 85 C give 2.06 mV, the leakage moves pd by 8 uV in a
window, and removing vrst's 200 Ohm source resistance gives 2.28 mV, so none of these is
the cause.

With the sequencer's five slots the residue at ss_85c is 0.78 mV. A reset window one tap
longer (a tap g in the clock generator) took the four-slot figure to 1.65 mV at ss_85c, but
it moved the settled level by 1.4 to 4.7 mV, delayed p2v by 0.07 to 0.09 ns and left g4 5.0 mV
above the gain 7 level at ff, so it was not taken. The product relies on the sequencer's five
slots, and the four-slot figure at ss_85c stays listed.

Bias restart after power-down
-----------------------------

When enable falls, the kick capacitor xc2 takes the start-up node st 0.76 to 0.83 V below
VSS. xm10 then holds vng at VSS, so xm7, the only device that lifted st, is off, and st
recovered only by junction leakage. The next rise of enable lifted st by about the step it
fell, which left xm6 below its threshold, and the beta multiplier stayed in its zero-current
state. After 100 ns of power-down from running the bias did not restart at 11 of 13 corners,
and the wakeup bench gave no decision with a delivered packet at tt.

xm13 (0.42 by 1 um, gate enb) now holds st at VSS through power-down, and xc2 is driven from
enk, a second inverter after enb, so the rising kick lands only once xm13 has let st go, and
the falling kick is cleared by xm13 within a few ns (st's lowest point after the fall is -0.40
to -0.45 V). Every release then starts st from VSS with the whole kick. Two earlier attempts
are recorded:

1. xm13 alone, 0.42 by 4 um, with xc2 on enable (commit b0deaa9). The bias restarted at
   every crossing, but xm13 bled part of the rising kick while enb fell, and the release
   from the operating point at ss took 333 ns against 158 ns. The model bench measures its
   reset step 265 ns after enable, so at ss that step moved from -4.46 to +1.65 mV and snr at
   ss fell from 50.2 to 43.0 dB (clean-clone CI run of 769359e).
2. xm13 with xc2 at 7 by 7 um and xc1 at 6 by 6 um (commit 03b469c). It started in 155 ns at
   ss and restored snr at ss (50.2 dB), but clock_start at ss counted 30 faults in the
   clean-clone CI run of 03b469c, whose cause was not found. xc2 at 7 by 7 um with xc1
   unchanged did not start on a supply ramp, and xm13 at 8 um long started in 693 ns at ss.

The third, in the row, keeps both capacitors at 5 by 5 um. clock_start at ss gives no fault
with it (``signoff sim``, schematic).

bias_start releases the bias three ways: from a power-down held since the operating point,
and after the row has run for 1.2 us with analog_enable low for 100 ns and for 10 us. In the
last two the bias is wired as in analog_row (enable from a kit buf_2 on VDDD, ibias into the
level buffer at gain 1 on the ladder, islew into the clock generator's slew reference, vrst
through 200 Ohm with 0.8 pF), and the settling is taken against the current measured while
running in the same run. bias_startup is the slowest of the three releases and the supply
ramp. ``make -j4 bias-crossings`` ran the bench at the locked corners and at every crossing
of ss, tt and ff devices with 1.71 and 1.89 V and -20 and 85 C (schematic), on the former bias
(netlist of cf44e85) and on the bias in the row. Settling in ns, "none" for a bias that had
not restarted 1.3 us after release:

============  ===========  ===========  ==========  ==========  ==========  ==========
corner        100 ns off,  10 us off,   from the    100 ns off  10 us off   supply
              former       former       op                                  ramp
============  ===========  ===========  ==========  ==========  ==========  ==========
tt            none         514          125         116         116         -152
ss            none         none         173         162         163         -36
ff            450          108          103         94          95          -295
ss_85c        none         466          156         145         145         -110
ff_1v71_85c   none         167          111         104         104         -247
ff_m20c       none         402          101         93          93          -195
tt_1v71_m20c  none         none         146         136         136         -78
tt_1v71_85c   none         275          133         123         124         -155
tt_1v89_m20c  none         937          116         107         107         -163
tt_1v89_85c   881          142          117         108         108         -227
ss_1v89_m20c  none         none         132         122         122         -127
ss_1v89_85c   none         194          134         124         124         -186
ff_1v71_m20c  none         none         121         114         114         -114
============  ===========  ===========  ==========  ==========  ==========  ==========

A negative supply ramp figure means that ibias was within 5% of its final value before VDDA
finished its 1 us ramp. A run of 13 corners took 7.6 CPU minutes, about 35 s a corner, most
of it in the 12.6 us of the 10 us release.

The wakeup bench releases the row from a power-down entered from scanning (power_down high
from 1.7 to 1.8 us, analog_enable low for about 100 ns). On the former bias it gave, at tt
(``signoff sim``, schematic, netlist of fd7aa95), a settled packet of -0.98 fC and 36 packets
off the settled one, while the sequencer still marked its first decision valid 4.32 scan
cycles after the release. The post script therefore counts a decision marked valid only once
every packet from it on is at least half the settled packet, and gives 1e6 where the settled
packet is not positive. With the bias in the row it gives 4.32 scan cycles at tt, with a
settled packet of 1.35 fC, and 19 wakeup_rules violations (``signoff sim``, schematic). snr
at ss is 50.2 dB with a reset step of -4.45 mV, and powerdown_current at ff 24.0 nA, as before
the change (``signoff sim``, schematic). The planted start-up fault gives no restart at tt
and ff.

Gain mismatch at its limit
--------------------------

gain_mismatch is the sigma over the mean of the gain 0 packet in 30 seeded samples of
packet_max. Mismatch parameters are drawn per device in netlist order, and packet_max holds
the bias ahead of the driver and the pixel, so the bias's three start-up devices moved every
draw of the driver and the pixel. In the clean-clone CI run of f2c729d the row read 1.75% at
tt against 1.39% before. The circuit of the gain 0 packet did not change: the former bias with
three inert devices of the same kinds in place of xm13, xm14 and xm15 gives 1.75% as well, and
120 samples of the row's circuit give 1.49% (``signoff sim``, schematic, tt). The branch
runs under The gain 7 packet in the row read 1.35 to 1.76% on other sets of 30 draws with
the gain 0 packet unchanged. A sigma taken from 30 samples spreads by about 13% of its value,
so the row passes or fails with the draw while the mismatch itself sits at the limit.

The spread follows node B's fill (fill_settling in signoff/pending). Over the 120 samples node
B ends the fill with a sigma of 4.6 mV, and the charge's sigma is 0.24 fC against a mean of
16.3 fC. Margin needs a fill that completes before M5 opens at every corner, or a larger M4,
which changes the drawn pixel. Neither is built.

With the gain 7 pass device in the column drivers the draws moved again, and the row reads
1.49% at tt (``signoff sim``, schematic, 30 samples), met on this draw. Over those samples
nodes A and B end the fill up to 18 mV short of vrst together, so the fill is limited before
M4, and the shortfall follows the time M5 opens: -16.5 mV at the earliest opening and +0.8 mV
at the latest, 0.43 ns later (read from the 30 samples' logs). The fill is still moving at
about 40 mV/ns when p1 ends, so the fill window of each sample, which the draws of the clock
generator and column driver set, moves the packet. A fill whose end follows a replica of a
pixel's fill, as the architecture's phase table asks, is the change that gives margin; it is
listed under fill_settling.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Latch offset of about +28 mV (latch bench, tt)
     - kickback moved pd by about 23 mV during evaluation while vthr, behind 1 pF, moved
       by 2.5 mV
     - M1r's gate is fed through 10 kOhm of res_high_po with a 107 fF MIM capacitor, the
       impedance of the photodiode, so both inputs take the same kick; offset now 1.2 mV
   * - Decision memory of 2.6 mV between histories (latch bench)
     - tail and M1's drain were precharged only by subthreshold current, and the SR
       latch's inputs loaded outp and outn by the stored state
     - a precharge device on the tail, and the latch outputs on the bottom device of each
       NAND stack
   * - SR latch leaked 88 nA at ff (latch leakage check)
     - minimum-length devices
     - nfet L = 0.3 um and pfet_01v8_hvt; 0.13 nA
   * - Far-end pixel threshold 48 mV off (latch bench with pixel 15 selected)
     - the first wire estimate gave col and tail 12 Ohm a pixel pitch, so 190 Ohm of tail
       wire degenerated the far pixel's M1
     - metal2 estimate at 0.125 Ohm a square, col 1 um and tail 3 um wide: 1.9 and
       0.6 Ohm a pitch; pixel 15 now reads 3.8 mV and pixel 0 1.2 mV
   * - Buffer dead at a 0.1 V input (buffer_loop, tt, -2.7 dB)
     - with the input pair's well at its source, the tail sat at 0.66 V and the pair had
       no drain headroom
     - well to VDDA, longer pair, wider NMOS load
   * - Kick left on vm4 of -0.12% of a packet at ff (ladder bench)
     - undershoot of a fast loop (Cc 0.6 pF, Rz 6 kOhm)
     - output current about 50 uA, Rz 3 kOhm, Cc 1 pF; -0.08% at ff
   * - False slow drift of ibias (bias_start)
     - trapezoidal ringing on the ibias node
     - the bench uses gear integration
   * - The bias did not restart after a power-down of 100 ns at tt and ss, nor after 10 us
       when cold (bias_start releasing after the row had run)
     - enable's fall kicked st below VSS, where nothing but leakage lifted it, so the next
       rise did not reach xm6's threshold
     - xm13 holds st at VSS through power-down, and xc2 kicks from a delayed enable that
       rises after xm13 lets go; 93 to 173 ns at 13 corners
   * - lclk rose 13.05 ns after clk at ss (clock_start)
     - five RC stages before p3's fall and a latch behind an extra gate
     - shorter first stage, lclk latch set straight from the p3-fall tap; 11.95 ns
   * - 1.4 mA in clock_start's supply ramp
     - vrst held at 1.3 V while VDDA was 0 forward-biased M3's source junction to the well
     - the bench ramps vrst with VDDA
   * - The d_cosim instance hung with 65 or more output bits
     - a limit of the Icarus bridge
     - the decision stream leaves through a file, the 59 row controls through the bridge
   * - Row controls landed on the wrong pins
     - the Icarus bridge does not keep the bit order of vectors wider than 32 bits
     - the co-simulation wrapper has scalar ports only
   * - "XSPICE time is behind vtime" and a stalled run
     - a 10 ps bridge delay against Icarus's 1 ps time step
     - 100 ps bridge delay and a 1 fs time precision in the wrapper
   * - Scan counts stuck at 0 and 16 in alternate pixels (scan bench, tt, fit error 10.2
       counts)
     - the sequencer captured each decision under the pixel selected one slot before, so
       every packet went to the neighbour
     - the pixel selected for a slot and its sample attributes are registered together;
       an Icarus run of the sequencer around a pixel integrator model (not kept, the
       logic bench is not built yet) showed every fb on the pixel evaluated in the
       previous slot and counts that follow the light
   * - Sequencer outputs unknown in ngspice
     - the asynchronous reset saw no edge when rst_n started low at time 0
     - benches hold rst_n low across two clock edges; the reset test in Icarus comes
       with the logic bench
   * - A reset leaves pd about 30 mV above vrst, near vthr (wakeup bench, tt, 32 mV of
       reset residue)
     - in a reset M5 closed at p3's fall together with g4's rise from VSS, so part of M4's
       full channel was pushed into pd
     - the reset has its own row-wide windows, r5 closes before r4 and r4u release g4, and
       r3 holds M3 on until g4 is 0.2 V past cut-off; the first attempt (M5 opened with p2
       alone in a reset) stopped the wake-up bench and was taken back. The reset bench now
       gives at most 1 mV against a long reset (table above)
   * - Timestep too small at a pixel's M1 drain, about 90 ns after release (wakeup bench,
       tt and ss)
     - with pd at -0.4 V both M1 and M2 are off and their shared drain floats while the
       tail starts to swing
     - the wake-up bench integrates with gear and a 1 TOhm shunt on every node (1.3 pA on
       pd, like the dark current); gmin stepping alone did not help
   * - About 50 Newton iterations a time step, a conversion of 11.8 us out of reach
     - every photodiode started forward-biased at -0.4 V with its photocurrent
     - conversion, scan and active benches start pd at 1.25 V; only the wake-up bench
       starts at -0.4 V, as its row demands
   * - The sequencer did not elaborate in Icarus (-g2012)
     - Icarus wants an explicit cast on an enum value chosen by a conditional operator, and
       does not assign a whole unpacked array in one statement
     - if and else for the decision type, and a loop over the reset counters
   * - Power-down entered during the wake-up wait dropped analog_enable before phase_enable
       (Icarus sequencer testbench, entry 10 slots into the wait)
     - analog_enable followed lclk_enable one slot late, and lclk_enable is now low through
       the whole wait
     - analog_enable follows the rising-edge copy of the phase enable one slot late, so it
       falls half a slot after phase_enable in every state
   * - g4 rose at 0.04 V/ns at the end of a reset (driver bench, tt)
     - two PMOS switches between the slew PMOS and g4 had no headroom while g4 was low
     - switches on the supply side, the slew PMOS next to g4
   * - Slew mirror at 2.5:1 instead of 4.5:1 (DC sweep, tt)
     - a 4.5 um slew PMOS and a 1 um diode fall in different model bins
     - unit devices of the diode's size, repeated with m
   * - g4 slew about 2.7 times low at ss (driver bench)
     - the slew PMOS was in moderate inversion, and 40 mV across the switches cut its current
     - 1.5 um switches at the supply and more units
   * - vslew set by leakage, g4 slew varying from slot to slot
     - the islew port was not connected to the reference diode inside the clock generator
     - diode drain on islew, closed to vslew through about 10 kOhm of res_high_po
   * - 0.34 V step on g4 at the start of the ramp (driver bench, ss)
     - with the switches next to g4, the slew PMOS's drain charged to VDDA and dumped onto g4
     - switches back on the supply side
   * - g4 9.7 mV above vm4 when p1 fell (driver bench, tt)
     - the floating source of the slew PMOS discharged into g4 while g4 sat on vm4
     - units of L 0.25 um, 1 um switches at that node and 3 um vm4 switches; 1.9 mV at tt, 1.06 mV at ss, 3.49 mV at ff (open)
   * - Packet replica 1.3 ns behind g4 at ss and ahead at ff (driver bench)
     - a MIM load moves with the capacitor corner, M4's gate with the oxide and threshold corner
     - a pfet_01v8_lvt gate as the replica load
   * - p3 fell 2.3 ns after the replica crossed mid-supply (driver bench, ss)
     - a weak detector also drove the RC stage of the lclk gap
     - wider detector, a small inverter in front of the RC stage
   * - vslew took more than 150 ns to settle in the driver bench
     - the enable rose at 0.1 ns, so the operating point had the bias off
     - the driver and reset benches hold the enable high at the operating point
   * - lclk stuck high at ss (clock_start)
     - shortening the first RC stage for the ss budget cut the clear pulse, clk to tap a, to about 1.2 ns, too short for 0.42 um clear devices
     - 1 um clear devices
   * - r3 rose 0.28 ns after r4 (clock_start, tt)
     - r3 came only from the reset replica, which is discharged through r4u's line driver
     - tap a also opens r3, through a NOR with the replica's detector
   * - 51 and 50 faults at tt and ss (clock_start)
     - vslew's capacitor went to VDDA, so a supply ramp carried vslew up to about 1.46 V and only
       islew discharged it; the replicas stalled and r3 stayed open across the clock edges
     - 0.5 pF to VSS; 3, 2 and 1 faults at tt, ss and ff
   * - 273 nA from VDDA in power-down at ff (clock_leak)
     - the two detectors' 4 um PMOS sat off with their gates at VDDA and leaked 122 nA each
       through the detectors' NMOS, and the diode's supply switch leaked 19 nA through the
       diode into the vslew clamp (operating point of the clock_leak deck)
     - pfet_01v8_hvt supply switches, open in power-down, for both detectors and the diode;
       10.1 nA at ff
   * - Runt p3 in the first slots after release (clock_start, slot 70 at tt, slots 70 to 72
       at ss and ff)
     - vslew is clamped to VSS in power-down and was recharged by one diode unit at 1.5 uA
       through 10 kOhm, a time constant of about 30 ns. In the first slot it was 0.30 to
       0.59 V against 0.84 V (tt), so the packet replica tripped early and p3 was 1.8 ns wide
       against 5.0 ns
     - a diode of four units at four times the current, closed through 2 kOhm; no runt at any
       corner
   * - vslew 18 to 25 mV below its former level with the fourfold islew leg (operating point,
       tt, ss and ff)
     - the leg was drawn as one 6 um device, which does not scale with the 1.5 um leg, so each
       diode unit carried more current than before
     - four copies of the 1.5 um leg (m = 4); vslew within 1 mV of the former level
   * - r4u to r4 0.26 ns and p2v to p2u 0.29 ns at ff (clock_start)
     - r4u rose through a 0.42/0.25 um NMOS in its NOR. The RC part of a tap is only about
       0.1 ns, so a 3 um longer tap g resistor moved p2u by a few picoseconds
     - a 0.84/0.15 um NMOS in r4u's NOR and tap b 1 um longer; p2v's line pull-down 1.2 um and
       a wider p3 pull-down stack, with taps f and g at 15 um each; 0.36 and 0.33 ns at ff
   * - lclk rose 0.13 ns before p3 fell at ff (clock_start, 5 overlap faults)
     - the lclk set path (detqb pull-up, mh pull-down, nh pull-up) was shortened to L 0.15 um
       for the ss budget and became faster than p3's own fall
     - nh's pull-up back at L 0.25 um, p3's predriver pull-up 1.68 um and its line pull-down
       1.5 um; 0.29 ns from p3's fall to lclk at ff
   * - p1 to p3 0.23 ns and p2v to p2u 0.25 ns at ff, lclk 12.84 ns after clk at ss
       (clock_start)
     - tap d's slow-input pull-down at L 0.15 um and a faster p2u line driver, meant to move
       every packet edge after the fill earlier, lengthened p1 at ss by 0.34 ns and moved p2u
       ahead of its gap; the mechanism was not analysed
     - taken back
   * - One fault at ff, a window open across a clock edge (clock_start)
     - the bench's 0.5 ns step: its edge checks interpolate between time points, and the
       same netlist with a 0.1 ns maximum step shows no fault, with or without device bypass
     - clock_start runs with a 0.1 ns maximum step; 0 faults at tt, ss and ff
   * - vm4 line loaded with about 11 uA at ff by a PMOS added to pass the upper vm4 range
       (driver bench, vm4 kick 259 fC against 42 fC)
     - the pfet_01v8_lvt at L 0.35 um leaked from g4, held at VDDA by the slew pull-up, into
       vm4 through drain-induced barrier lowering; at L 1 um the leak went, but with its well
       at VDDA the device could not pass 0.86 V at ss
     - the NMOS stack to vm4 is nfet_01v8_lvt (4 um), which passes the gain 7 level at every
       corner, and the PMOS is gone; the driver stays at 31 MOSFETs
   * - Latch threshold +49 mV at ss once both pixel_row and the latch were drawn (latch bench)
     - refcol's drawn wire was sized to the 24 fF column estimate, while the drawn column
       extracts to 37.4 fF
     - refcol's wire lengthened to about 130 um and trimmed by its last run; 2.7 mV at tt and
       -7.2 mV at ss, 2.0 ns at ss
   * - Light 35 times too high and a time step too small at fb3 (scan bench, all corners)
     - the probe's charge integrator had a 1 TOhm return, so the probe pixel's leakage at the
       operating point charged it to 0.95 V before the first packet
     - the probe's current is integrated only around its four packets; the probe then reads
       6.81 fC a packet at tt, against 7.21 fC from the packet bench
   * - Time step too small at fb9 about 107 ns after release (wakeup bench, ss; fb4 at
       reltol 2e-3)
     - every photodiode stalled at -0.100 V on its way up from -0.4 V. Above FCS·PHP (0.1 V
       forward for pw2nd_05v5) ngspice computes the sidewall charge with the bottom
       junction's F1, so the 46 um perimeter adds a charge step of about 0.6 fC at that
       point, and the small reset current at ss and -20 C could not carry pd across it. The
       fb pins were only the first nodes to fail the convergence test. A lone photodiode
       charged with 5 uA from -0.4 V stalls at the same level
     - every bench's photodiode takes all of its capacitance in the area (131.88 um², no
       perimeter, Bench photodiode). The wake-up bench then ends at every corner, with 4.32
       scan cycles and 33, 34 and 15 rule violations at tt, ss and ff (``signoff sim``,
       schematic, 374, 291 and 467 CPU seconds). A first try that folded only the row
       bench's photodiodes (131.9 um²) gave 4.32 cycles with 32, 30 and 24 violations; the
       same decks with the former photodiodes gave 4.32 cycles with 34 (tt) and 15 (ff)
       violations, and settled gain 3 packets of 1.02 and 1.83 fC against 1.06 and 2.15 fC.
       The shift at ff in that try is not explained. Run apart from the lclk fix
       (``signoff sim``, schematic), the folded photodiodes gave conversion 0.89 counts
       (slope 8.4%) at tt and scan 1.51 counts (slope 31.9%) at ff, and the lclk fix alone
       gave conversion 1.93 counts (slope 10.3%) and scan 1.88 counts (slope 24.4%) at ff.
       Both moved single pixels' counts by one or two, the dimmest most (pixel 9 of the
       conversion bench from 4 to 2 counts with the lclk fix), so the fit figures are set by
       the frame's starting offset of each pixel, which the latch's kick on the floating
       photodiodes makes depend on the row's state when frames start
   * - Conversion fit error 3.23 counts and slope 27% short at tt (conversion bench, after
       the row bench's clock source took tanh edges)
     - not separated by a run. The likely cause is that the sequencer sees clk through an
       adc_bridge, which samples only at accepted time points, so without the pulse source's
       breakpoints its edges land up to a time step late against the row-wide phases, which
       the clock generator takes from the analog clk
     - the pulse source was restored; the saving it promised (a third of the time points)
       needs a clock edge that both halves see at the same instant
   * - Wake-up post script stopped with too few packets to settle on (wakeup bench, ff, with
       the lclk fix)
     - at ff the gain 3 packet is about 27% of the bench's light in a scan cycle, so the last
       cycle held only two packets, and the figure came and went with the decisions
     - the settled packet is the median of every packet after the first valid scan cycle
       (with the lclk fix and the folded photodiodes, tt, ss, ff: 1.09, 0.34 and 1.86 fC,
       33, 31 and 15 violations; without them at ff: 1.83 fC and 14 violations)
   * - lclk pulsed in every slot of the wake-up wait while lclk_enable was low (wakeup bench,
       tt and ss)
     - the enable held only q of the lclk latch clear, while the set pair (ne and nh) still
       pulled qb low, so lclk followed ne and nh
     - a third NMOS gated by lclk_enable in the set stack and a PMOS that holds qb high
       while disabled keep lclk low. It was first held back, because with it and the folded
       photodiodes (below) the conversion bench gave 1.90 counts and a slope 9.9% short at
       tt and the scan bench 1.53 counts at ff at reltol 1e-2 with bypass, moves of the size
       of that setting's own error (Solver convergence). It is now in the row, judged at
       the reference setting with the gain 7 fix (``signoff sim`` on the netlist of f1430b5):
       conversion 0.39 counts and 0.35% at tt, scan 0.49 counts and 0.92% at ff and 0.47
       counts and 9.07% at ss, against 0.48 and 0.4%, 0.44 and 3.1%, and 0.53 and 1.1%
       before; the ss slope is discussed under The gain 7 level. The CI run of 88f3ad7
       (with the power-down keeper on detq) gives conversion 0.49 counts and 0.33%, and scan
       0.49, 0.47 and 0.49 counts with slopes of 1.3, 7.8 and 1.5%
   * - g4 still 0.62, 0.52 and 0.61 V above the gain 7 level when p1 falls at tt, ss and
       ff (driver bench); 4.2 mV at ff after the fix, still listed
     - p2v rises in about 1.1 ns into sixteen 4 um lvt gates, the fb, p2v stack conducts only
       once p2v is near VDDA, and with its bodies at VSS and its source near the gain 7 level
       it has about 0.1 V of overdrive
     - first attempt: a transmission gate from g4 to vm4 behind a local fb and p2v gate (36
       MOSFETs) settled g4 to 0.3 mV at ss, but gain 6 became 98% of gain 5 at ss
       (packet_monotonic missed), range fell to 351 at tt and the lvt PMOS leaked about 8 nA
       a driver at ff, so it was not taken. Second: the stack at 8 um, 725 and 816 mV at tt
       and ss, worse, because p2v rose more slowly into the wider gates. Third: a 12 um p2v
       line driver, then the fb device in an isolated p-well at its source (The gain 7
       level): 1.1, 0.3 and 4.2 mV at tt, ss and ff
   * - In held mode the fifteen pixels that are not held floated with sel and rst low, so a
       bright one could reach -0.4 V with its M1 drain floating (design review, C6)
     - the priming round of a held row released every rst at once
     - the held row's priming round releases only the held pixel, and the others stay in
       reset until the row leaves held mode; an Icarus testbench of the sequencer alone (not
       committed) gave no error in held mode, scan at osr 0 and 1 and wake-up
   * - buffer_loop and ladder benches stopped with too few nodes (sign-off run)
     - the benches still used the column driver's and the bias's former ports
     - both benches on the new ports; 82.1, 82.5 and 81.5 degrees at tt, ss and ff
   * - The clock generator drew 135 nA in power-down at ss devices, 1.71 V and -20 C with low
       passives (clock_leak at the ss_rc_low crossing, 6.7 nA in the earlier crossing run)
     - the replica's trip output detq floats once the footer on tap e is off, settled at
       0.69 V there, and the detqb inverter conducted through
     - each figure here is from clock_leak or clock_start on the schematic, the rejected
       keepers on working netlists before 9645a1b. First an NMOS holding detq low in
       power-down: it carried the lvt trip PMOS's 0.38 uA
       at ff and 85 C (376 nA at ff_1v71_85c). Then a PMOS holding it high, gated by
       phase_enable: that overrode the trip in the slot where phase_enable falls, mid-slot,
       and lclk went missing there (one pulse fault at ss_85c and ff_rc_high). Now a weak
       PMOS (0.42 by 4 um) holds it high, and the trip wins in that slot: 6.0 nA at
       ss_rc_low, 27.8 nA at ff_1v71_85c, clock_start 0 faults at tt, ss, ff and ss_85c
       (make crossings and signoff sim on the netlist of 9645a1b)
   * - The packet bench's gain 5 to 7 packets read high: gain 7 at ss read 0.0162 fC where
       the packets repeated once a scan cycle settle at about 0.006 fC (Settled packets)
     - the bench read the second packet after the operating point, which at tt is still 8
       to 40% above the later ones at gains 6 and 7, and integrated the sampled current of pd's
       source afterwards, which read gain 6 and 7 packets 0.007 to 0.009 fC high
     - open: a bench that repeats packets once a scan cycle until two consecutive ones agree
       within 2% at gains 5 to 7, with the charge from an integrator that the solver
       integrates with every other charge, ran to the end only at ff, because ngspice's
       resume ended the runs at ss and tt; a version without stop and resume in two runs at
       once ran at ss, but its gain 7 packets there differ by 2.3% (Settled packets;
       signoff/pending, packet_settled)
   * - lclk missed its set at ss once the ramp was slower (clock_start, 3 faults at ss,
       schematic, a working netlist before 9645a1b)
     - lclk's set needed tap e, which falls about 5.8 ns after clk's fall, and at ss the
       replica tripped within 0.1 ns of it
     - the set is also held open by the clock's low phase (ckb in parallel with ne, and their
       dual in series), so a late trip still sets lclk before the next slot

Open limits and their attempts
------------------------------

packet_range and packet_monotonic are met at every corner in the sign-off run of this
revision (range 1191, 2364 and 12673 at tt, ss and ff, no reversal, pd at vthr). The first
cut measured at vrst + 60 mV and gave 0 with one or two reversals, because node B took
C_x·(pd − vrst) back from every packet. The repair that met them is the one described under
"DAC operating point". The gain 7 packet is now very small (0.005 fC at ss), far below the
1/100 to 1/200 window that the plan aims at, because the transfer is still incomplete at the
highest taps and the replica sits high.

gain_mismatch (packet_max, 30 fixed-seed samples at tt, schematic): three recorded attempts
above the 1.5% limit, and a fourth that meets it.

1. First cut (M4 4 um by 1 um, fast g4 edge): 2.21%. M4's threshold spread was 7.3 mV against
   the 5.45 mV of the budget, and M3, M5 and the A/B split explained much of the rest.
2. M4 2 um by 2 um with shared minimum diffusions, M3 1.5/0.35 um, g4 rising on a current
   set by thirteen slew units per column, p3 ending from the clock generator's replica ramp:
   4.47% (``signoff sim signoff/cunpixrow.toml packet_max --corner tt``).
3. The same with the four-unit slew reference of the revised clock generator: 4.01% (sign-off
   run). Across the samples the charge follows g4's level when M5 closes, which spreads from
   0.72 to 1.56 V (packet_max prints it): where a column's ramp is slow against the replica,
   M5 closes before M4's channel is empty. The spread is carried by the thirteen slew units
   of the column (0.5/0.25 um each) against the replica's own units, not by M4.
4. Complete transfer (g4 pulled hard to VDDA past M4's cut-off, p3 ended from a replica of a
   column's g4), one slew device per column in the reference diode's width bin: 1.49%
   (``signoff sim signoff/cunpixrow.toml packet_max --corner tt``, schematic), with g4 at
   M5's close between 1.78 and 1.80 V in every sample. The spread now follows the fill (node B
   against vrst just before M5 opens, correlation 0.77), not the ramp.

scan_slope (scan bench, ``signoff sim`` at each corner, schematic with pixel_row and the latch
extracted): 7.0% at tt, 8.1% at ss and 33.3% at ff against 10%, while the fit error is 0.98,
0.77 and 1.31 counts. The scan bench now sets its light from the gain 1 packet of a probe
pixel held at vthr (6.79, 3.04 and 7.87 fC), so the counts span 1 to 12 at tt, but at ff the
row's pixels take 9.66 fC a packet in the fitted frame, because they sit below vthr when
their packets land and C_x adds to each, and the counts span only 3 to 10. The fitted slope
falls a third short of the one the delivered packets predict. The first cut gave 39% at ff
with its light set from the ss packet (first attempt).

A run of the scan deck at ff that wrote pd, vthr and pixel 4's gates (ngspice on the deck
that ``signoff sim`` wrote, 6.6 us, schematic) shows where the response is squeezed. In every
precharge the latch's tail rises and couples through M1's Cgs onto every photodiode: pd4
steps from 1.301 V to 1.357 V at the clock edge and returns when lclk rises, while M1r's
gate, held by the bench's 10 kOhm and 0.8 pF, moves by 5 mV. The dim pixel 4 sat at 1.301
to 1.307 V, below vthr, for 3 us without a packet, and the bright pixel 3 fell to 1.19 to
1.22 V before its packets came. Both photodiodes also charge upwards by about 0.8 nA with no
packet, a current from the pixel's side at 85 C. Over a frame the dim pixels take about
25 fC more than their light and the bright ones about 5 fC less, which is the 33% slope.

The second attempt gave M1r's gate the photodiode's own impedance, so that the tail's kick
lands on both inputs alike: an RC between vthr and M1r (1.3 MOhm and 150 fF as ideal
elements in a copy of the ff deck, 11.8 us). It gave 1.36 counts and 40.6% at ff, worse, so
it was not taken. A product version (res_xhigh_po of about 1 MOhm and a MIM capacitor of
the photodiode's 115 fF, between the vthr pin and M1r), run with the lclk fix and the folded
photodiodes of the design failures above (``signoff sim``, schematic), gave scan 0.79, 0.63
and 1.46 counts with scan_slope 5.0%, 2.3% and 15.6% at tt, ss and ff, but conversion 1.69
counts and a slope 11.5% short at tt, while a copy of the conversion deck with the same
filter had given 0.95 counts and 8.3%. So the fit figures of these benches move by more than
half a count between netlists that differ only in where the filter sits, and the filter was
set aside with the lclk fix (third attempt, 15.6% at ff). The ideal filter made ff worse and
the product filter made it better, so the kick does not act through the reference's
capacitance alone; the part of it that depends on pd (M1's Cgs and the drain node between
M1 and M2) is the next suspect.

A reading of the same diagnostic run, not yet checked by a run of its own, points at the
reference's 10 kOhm. The tail's rise in precharge kicks every photodiode up by about 56 mV at
ff and M1r's gate by the same, but M1r's gate decays back to vthr through 10 kOhm and 107 fF
(1.07 ns) during the 10 ns of precharge, while the photodiode has no such path. When lclk
rises and the tail falls, pd returns to its level and M1r's gate drops about 56 mV below vthr
and recovers only within the decision. The pixel then reads high by up to the kick, which
matches the dim pixel that sat 15 mV below vthr for 3 us without a packet. A threshold that
sits low lets pd fall further before its packet, and a packet grows by C_x for every volt
that pd sits lower, so bright pixels get larger packets and fewer counts, which is the
squeeze. Both attempts with a larger resistance kept a reference whose mean is pinned to
vthr over the slot, so they moved the same offset rather than removing it. Removing the
kick itself (a tail precharged to a level that keeps M1's channel, or a tail that does not
swing the full supply) is the candidate for the next attempt; it changes the drawn latch.

The next step for gain_mismatch is to end p3 with margin that covers the ramp's spread (a detector tripping
near VDDA, or larger slew units that match the replica), and to make the transfer complete
before M5 closes; then M4's own spread (about 0.8% by the budget) should dominate.

Row-wide phases (clock_start and driver benches, schematic): these targets of the plan are
not met yet. None of them is a row of the specification.

- g4 against vm4 when p1 falls is 5.03 mV at ff against 2 mV (1.66 mV at tt, 0.88 mV at ss),
  up from 3.90 mV at ff. Tap b, 1 um longer for the r4u to r4 gap, delays p2v's rise into
  the fill and is the first suspect. g4 is 0.203 V above cut-off when p3 falls at tt, against
  0.2 V and down from 0.24 V, after the faster p3 fall. The source node of the slew PMOS floats while g4 sits on vm4
  and discharges into g4 through the vm4 switches. Shorter slew units, 1 um switches at that
  node and 3 um vm4 switches brought it down from 9.7 mV at tt. The fill at ff is only about
  1.2 ns from p2v's rise to p1's fall.
- lclk rises 12.50 ns after clk at ss in the sign-off run (12.53 ns in the 0.5 ns step run),
  at the 12.5 ns budget. The lclk set path at L 0.15 um gave 12.35 ns but put lclk ahead of
  p3's fall at ff, and the remaining cuts of the chain before p2u either close a gap at ff or
  lengthen the fill. The smallest gap at ff is 0.29 ns in the sign-off run against 0.3 ns.
- The clock generator and its lines take 166 uW at tt against about 60 uW. Nine lines toggle
  in every slot, and their wire alone (40 fF each) costs about 58 uW at 50 MHz. The detectors
  and the slow-input inverters add crowbar current, and the four-unit reference diode adds
  about 8 uW.
- g4 reaches cut-off 3.4 ns after p2u falls at tt, 3.6 ns at ss and 2.9 ns at ff, at a mean
  slew of 0.21, 0.15 and 0.31 V/ns, against about 4.5 ns at every corner. islew follows the
  constant-gm reference (1.16 uA a unit at ss, 1.94 uA at ff), and a slower ss ramp does not fit the
  lclk limit.

Solver convergence
------------------

The photodiodes float, and ngspice's default chgtol of 1e-14 C is about one packet, so a
loose time step moves charge that no device moved. ``make convergence`` runs the held deck
of the model bench (pixel 0 held at mid-scale, 128 decisions, tt), conversion at tt and scan
at ff at other solver settings, each deck a copy of the bench with its ``.options`` line
replaced, and tabulates them against reltol 1e-3 without device bypass. The record below was
made on the row before the complete transfer (commit 59f4e62, schematic with pixel_row and
the latch extracted), one thread a run, with other runs sharing the machine.

====================================  =======  =====================================  =========
setting                               bench    result against the reference           CPU (min)
====================================  =======  =====================================  =========
reltol 1e-3, no bypass                held     65 ones, a clean 1101010...10          27.1
reltol 1e-3, no bypass                conv.    fit 0.45 counts, slope 2.9%            59.0
reltol 1e-3, no bypass                scan ff  fit 0.48 counts, slope 4.2%            63.9
reltol 1e-2, bypass (former CI)       held     irregular, 65 ones, apart from bit 56  3.7
reltol 1e-3, bypass                   held     the same stream                        11.9
reltol 1e-3, bypass                   scan ff  pixels 9, 11 and 14 one count lower    37.8
reltol 2e-3, no bypass                held     the same stream                        12.0
reltol 2e-3, no bypass                scan ff  pixel 11 one count lower               35.6
reltol 2e-3, bypass                   held     the same stream                        8.9
reltol 3e-3, no bypass                held     66 ones, apart from bit 111            9.9
reltol 5e-3, no bypass, chgtol 1e-16  held     the same stream                        20.2
reltol 5e-3, no bypass, chgtol 1e-16  scan ff  pixel 11 one count lower               63.8
reltol 3e-3, bypass, chgtol 1e-16     held     64 ones, apart from bit 51             22.6
reltol 1e-2, no bypass, chgtol 1e-16  held     67 ones, apart from bit 80             11.2
====================================  =======  =====================================  =========

The conversion counts at the reference are 9.5, 16.5, 3.5, 20.5, 0.5, 12.5, 6.5, 17.5, 13.5,
2.5, 18.5, 7.5, 15.5, 4.5, 11.5 and 8.5, and the scan counts at ff 5.5, 8.5, 1.5, 10.5, 0.5,
6.5, 3.5, 9.5, 7.5, 1.5, 10.5, 4.5, 8.5, 2.5, 6.5 and 4.5. The held run alone does not
separate the settings: reltol 2e-3 or tighter keeps the reference's stream with or without
bypass, and chgtol does not mend reltol 1e-2. Scan at ff does separate them: every cheaper
setting tried there counts pixel 11 (0.28 of full scale) one lower than the reference, so
none keeps every count within a quarter of a count. Runs of conversion at reltol 2e-3, of
scan at reltol 2e-3 with bypass, and of the chgtol 1e-17, gear and trtol candidates were
stopped before they ended, to free the cores for the CI run.
The whole-row benches (conversion, scan, wakeup, active, powerdown and the model bench's held
run) therefore run at the reference itself, reltol 1e-3 without bypass.

A second record checks the reference against a tighter setting, reltol 5e-4 without bypass
and chgtol 1e-16, on the netlist of 9aa7ee1 (complete transfer, before the gain 7 fix; ``make
convergence`` with ``HELD_SETTINGS`` and ``ROW_SETTINGS`` set to the two, one thread a run,
the runs sharing the machine with the design work and a CI run):

====================================  =======  =====================================  =========
setting                               bench    result                                 CPU (min)
====================================  =======  =====================================  =========
reltol 1e-3, no bypass                held     63 ones                                10.6
reltol 5e-4, no bypass, chgtol 1e-16  held     63 ones; the stream parts after 22     41.0
                                               bits, where its single 00 slips fall
                                               elsewhere
reltol 1e-3, no bypass                conv.    fit 0.48 counts, slope 0.4%, packet    35.6
                                               15.92 fC
reltol 5e-4, no bypass, chgtol 1e-16  conv.    fit 0.49 counts, slope 0.9%, packet    135.5
                                               15.98 fC; pixels 3 and 6 one count
                                               lower
reltol 1e-3, no bypass                scan ff  fit 0.44 counts, slope 3.1%            41.5
reltol 5e-4, no bypass, chgtol 1e-16  scan ff  stopped unfinished after 213 CPU         213
                                               minutes, to free the machine for the
                                               CI run
====================================  =======  =====================================  =========

On the held deck and conversion the row figures at the reference agree with the tighter run
within 0.01 counts of fit error, 0.5% of slope and 0.4% of packet, and the held count is the
same; scan at ff has no tighter figure, because that run took more than five times the
reference's CPU time and was stopped. Two of the sixteen
conversion counts still move by one, so a count that sits at a boundary is not settled by
the reference, and the record stays listed until a run tighter still shows where the counts
rest. With this revision's transfer (and the former bench
photodiode) the former CI setting gave scan at ff 2.66 counts and a slope 47% short, where
the CI run at the reference gives 0.44 counts and 3.1%, and conversion at tt 0.48 counts
and 0.4% against 0.45 counts and 5.4% at the former setting. In the same CI run the model bench's held
streams are a regular 1010 with an occasional 11 at every corner, so the irregular held
stream recorded earlier was numerical.

Bench CPU times
---------------

Wall time of each run in the clean-clone CI run of 9d27b07, one thread a run on 8 cores with no
other simulation on the machine, taken from the times of each run's files. The whole-row
benches run at reltol 1e-3 without bypass (Solver convergence) and hold 1,225 MOSFETs in the
conversion bench, of which 640 are in the sixteen column drivers. The same netlist ran about
25% slower on this machine than in the CI run of f1be90d (scan 80 to 85 minutes against 63 to
68), with every figure the same.

=============  ===============  ==================================================
bench          time             note
=============  ===============  ==================================================
vtp            1 s              tt, ``signoff sim``; not run by CI
photodiode_cv  1.3 s            tt, ``signoff sim``; not run by CI
ladder         31 to 35 s       each corner; ladder_order, and the planted ladder fault
latch          1.1 min          ss; threshold bisection on the extracted latch and row
packet         24 to 28 min     each corner; eight transients of 350 ns on the sixteen
                                drivers (The gain 7 packet in the row)
packet_step    2.2 to 2.4 min   each corner, ``signoff sim`` on an earlier netlist; two
                                transients (pd at vthr and vthr - 150 mV); run by the model
                                bench, and not timed on its own in this run
packet_max     12 to 19 s       tt, a sample, 30 samples
buffer_loop    6 to 9 s         each corner
bias_start     37 to 42 s       each corner; 12.6 us with the row's loads
clock_start    2.6 to 3.2 min   each corner, 0.1 ns maximum step
driver         25 to 30 s       each corner, ``signoff sim``; not run by CI
reset          47 s             each corner
active         12.5 min         tt, 2.15 us
powerdown      15.7 min         ff, 3.6 us
wakeup         35 to 37 min     each corner, 3.9 us, gear, release from scanning
model          31 to 34 min     each corner; its held run at the reference setting
conversion     76 min           tt, 11.8 us
scan           80 to 85 min     each corner, 11.8 us
flow           3.2 min          two threads
=============  ===============  ==================================================

The whole CI run of 9d27b07 took 92.0 minutes of wall time and 669 CPU minutes (user and
system time of ``bash .ci/run`` and its children), within the budget of 100 minutes on 8
cores and CI's limit of 120. The spec group took 89.6 minutes, set by the scan runs and by
the packet run at ff, which starts only once a core frees at 66 minutes, because signoff
starts benches in the order of the rows. The faults group took 89 s. The clean-clone CI run
of 955a9e9, which changed only documents, took 82.3 minutes and 615 CPU minutes (spec group
80.2 minutes) with every figure the same, so the same work varies by about 10% from run to
run on this machine. On a machine of 2 cores the CPU time of 9d27b07 would take about 335
minutes, which stays listed. The CI run of f1be90d took 114.6 minutes and 594 CPU minutes, of
which the faults group took 42 minutes, the packet bench rerun at three corners while
packet_monotonic judged the planted ladder fault. The CI run of
f2c729d took 98.1 minutes and 492 CPU minutes with other simulations sharing its first 80
minutes, on drivers without the gain 7 pass device. The CI run of 88f3ad7, before the packet
bench held the gain static and before the wakeup bench released from scanning, took 52.6
minutes and 284 CPU minutes with two convergence runs sharing the machine. The CI run of
cd03b5b took 63.4 minutes and 339 CPU minutes, with three convergence runs sharing its first
20 minutes. The figures of the earlier runs below were measured on the former row and setting.

A profile of 0.6 us of the active bench at tt (``rusage all``) shows where the time goes.
At reltol 2e-3 it took 236 s of analysis for 6,223 time points, 1,750 of them rejected, and
4.7 Newton iterations a point, with 72% of the time in device evaluation; the same with the
drawn blocks as schematics took 220 s, so extraction is not the cost. The row now takes
about 10,400 time points a microsecond against about 8,000 for the first cut, so halving the
MOSFETs did not halve the time. At reltol 5e-3 the same profile took 130 s and at 1e-2
94 s, and the whole-row benches run at 1e-2. That tolerance is the cost lever used here.

A second profile, 0.6 us of the scan deck at tt on one thread, took 89.8 s of analysis for
2,319 time points (429 rejected) and 13,598 Newton iterations. A third of the accepted points
fall within 1 ns after a clock edge, where the breakpoints of the clock source and of the
sequencer's output bridges restart the time step. The run did not change with trtol at 1 or
14, itl4 at 30 or abstol at 1e-11 and 1e-10, so neither the truncation error nor Newton
failures reject those points. Without device bypass it took 93.1 s against 67.3 s with it,
gear took 60% longer than the trapezoidal rule, and the 59 kit buffers at the sequencer's
outputs take about a fifth of the analysis (69.7 s with the bridges wired straight to the
pins, a measurement only). A clock with tanh edges of the same 100 ps and no breakpoints
cut the points to 1,510 and the analysis to 67.3 s, but the conversion bench then gave 3.23
counts and a slope 27% short at tt (failures below), so the pulse source stays. The kit's
MOSFET models use rbodymod = 1, three internal body nodes a device, which is why the row
solves 6,458 equations for 1,065 MOSFETs.

The sign-off run of cunpixrow.toml on the working tree before the last bench fixes took 45
minutes of wall time and 174 CPU minutes on 8 cores, with the conversion bench as the
longest run; its three scan runs stopped early and the buffer bench did not start, so a full
run takes about 110 CPU minutes more. The first landing took 75.8 minutes of wall time and
262 CPU minutes.

The clean-clone run of ``bash .ci/run`` on commit 7142bfd, with an empty HOME on 8 cores,
took 55.7 minutes of wall time and 293 CPU minutes. Its verdicts were SIGNOFF OPEN for
cunpixrow (every failing item on signoff/pending) and SIGNOFF PASS for latch and pixel_row.
signoff starts the benches in the order of the locked rows, so the three scan runs, about
40 CPU minutes each, began about 12 minutes in and set the length of the run.

The clean-clone run of ``bash .ci/run`` on commit 5ee8bb5, with an empty HOME on 8 cores,
took 54.3 minutes of wall time and 290 CPU minutes (289 user, 1.3 system), against 45 and
150. Its verdicts were SIGNOFF OPEN for cunpixrow (every failing item on signoff/pending)
and SIGNOFF PASS for latch and pixel_row, with 20 script tests passed. Its figures at the
worst corner of each row are those of the README: conversion 1.24 counts, scan 1.31 counts,
gain_mismatch 4.36%, powerdown 32.5 nA, active 0.347 mW. The cuts to the packet benches did
not show in the total, because the three scan runs took about 40 CPU minutes each there
against 35 to 36 alone.

The sign-off run's own logs of that CI run give each bench's share. The three scan runs and
the conversion run took 2,550 to 2,683 s each, together about 175 of the 290 CPU minutes.
The thirty packet_max samples took 34 to 49 s each (about 22 minutes), the three packet runs
about 24 minutes, the three clock_start runs about 22 minutes and the wake-up runs about 26
minutes. Every whole-row run spends about 50 s before its transient in subcircuit and
parameter expansion of the kit's MOSFET wrappers (``rusage all``: 39.6 s expansion and 10.8 s
parsing for a deck of 232,725 lines).

A fourth attempt at the whole-row time looked at the breakpoints themselves. Runs of the
first 2.2 us of the scan deck at tt (the deck that the sign-off run wrote, in ngspice alone
without the configuration's num_threads, so on ngspice's default of two threads, figures not
compared) gave 10,502 time points, 2,255 of them rejected, and 468 s of
analysis. In steady scanning there are about 83 accepted points a slot, 29% of them in the
half nanosecond after each clock edge. ``.options minbreak`` at 50 ps and 200 ps changed
nothing (the same 10,502 points), 300 ps clock edges instead of 100 ps cut the analysis by 4%,
and 300 ps edges on the sequencer's output bridges by 2%. Neither was taken, because neither
brings the run near its budget, and the edges are the bench's real-edge sources. The time
points follow the row's own switching (nine row-wide lines and the latch in every slot), not
the sources' breakpoints, so the CI budget of 150 CPU minutes is not reachable with this
row by simulator settings. It stays listed with these four attempts.

Planted faults
--------------

The second circuit fault (tests/faults/ladder_tap_select.patch) wires the gain 6 select
switches of the ladder to tap 5, a copy-and-paste slip. CI judges it by ladder_order, a row
of the project on the ladder bench: the number of adjacent gain levels at vtap that lie closer
than a third of the mean step from gain 1 to gain 7. The smallest step is 107.7, 70.0 and
130.0 mV at tt, ss and ff (``signoff sim``, schematic), against a mean step of 96 mV at ss, and
with the patch applied to a copy the gain 6 level lies 6.4 mV below the gain 5 level at ss,
so the row counts 1. A run takes 44 s. The row reads vtap from 400 to 470 ns into each gain's
window, before that window's DAC sequences, so the bench switches that stand in for the
column driver's g4 stage there do not bear on it.

Until commit 9d27b07 packet_monotonic judged this fault, so the faults group reran the
packet bench, 20 to 21 minutes a corner, and the clean-clone CI of f1be90d took 114.6
minutes against CI's limit of 120. On the former packet bench at tt the fault moved the
gain 6 packet from 0.113 fC to 0.235 fC, 95% of the gain 5 packet, with one reversal, and
the CI run of f1be90d caught it on the packet bench that holds the gain static. No planted fault now exercises packet_monotonic in CI. The model takes its packet at
each gain from the same ladder: the model bench at tt with the patch applied to a working
copy (``signoff sim``, 21.7 CPU minutes) printed q6_fc = 0.235 fC against 0.113 fC in the CI
run of 2e0687e. Its held-mode comparison there gave 1 count against 2, although gain 0 does
not use the ladder, which shows the held figure's run-to-run sensitivity of about one count.
A first candidate, the tap 6 to tap 5 segment drawn at 17.9 um instead of 179 um, left gain
6 at 90.1% of gain 5 at tt, caught only by 0.1%, and was not taken.

Real-number model
-----------------

The model (model/cunpixrow_model.sv) takes every parameter from the characterisation that
model/characterise.tcl runs at the same corner through the sign-off header and netlist: the
packet bench's own deck for the packets with pd at vthr and C_x at every gain, the latch
bench for the threshold and delay, the reset bench for M5's turn-off step, an .ac run for
C_pd and .noise runs (without KLU) for the reset's kT/C and the latch's input-referred
noise. The two noise figures are estimates from .noise, because ngspice has no periodic
noise analysis. The same command runs the whole row in held mode on transistors (pixel 0 held
at gain 0, OSR 128 samples, half a gain 0 packet of light per slot, benches/held.sp) and
compares its count with the model's at the same light.

Characterisation of the first cut (``signoff sim`` of the model bench, one run a corner,
pixel_row and the latch extracted, the rest schematic):

=========================  =========  =========  =========
parameter                  tt         ss         ff
=========================  =========  =========  =========
gain 0 packet (fC)         14.887     11.695     17.908
gain 7 packet (fC)         0.0125     0.00495    0.00141
C_x at gain 0 (fF)         5.02       5.48       5.61
C_pd (fF)                  116.9      131.5      99.9
latch offset (mV)          2.72       -7.24      16.69
latch delay (ns)           1.66       2.01       1.46
M5 turn-off step (mV)      2.32       -4.56      15.86
kT/C, .noise (uV rms)      168        143        201
latch, .noise (uV rms)     404        354        474
CPU of the command (min)   19.7       18.0       19.0
=========================  =========  =========  =========

Failures met while building it:

- Both pd levels of the packet measured in one transient gave gain 5 to 7 packets of 0.11,
  -0.03 and -0.14 fC, because node B keeps the previous packet's level and is not refilled
  at high gains. The packet step runs the packet bench's two transients, as the bench does.
- The model's C_x term first offset the packet at vthr by -2·C_x·(vthr - vrst). The formula
  takes the packet measured at vthr as its reference now, and a test of the model (tests/
  model.tcl, model-cx) catches the old form.
- A missing dynamic range made the whole command exit non-zero, which lost the held-mode
  figures at ss and ff. Only that figure is left out now, with its reason on stderr, so its
  stretch row shows no value.

Three rows miss at one corner each in these runs (one attempt each, listed in
signoff/pending):

- snr at ss: every one of the 64 frames holds 85 ones at one third of full scale, a count of
  84.5 against the ideal 85.33, so the figure is a gain error, not noise. C_x (5.5 fF) makes
  a packet delivered below vthr about 1.1% larger than the full-scale packet measured at
  vthr, and the latch offset of -7.2 mV keeps pd a further 7 mV down.
- model_agreement at ff: the held transistor pixel counts 65.5 against the model's 61.5
  (64.5 and 62.5 at tt, 63.5 and 62.5 at ss, counts as ones less half a count, CI run of
  2e0687e). In the transistor run the held pixel takes 17.6 fC a
  packet at ff against 17.9 fC from the packet bench, packets shrink when they follow each
  other, and about 0.6 fC reaches the held photodiode in each slot without a packet at tt.
  The held bitstream on transistors is irregular at tt and ff (runs such as 1100 and 0000
  at mid-scale, where the model gives 1010) and a clean 1010 at ss. Two tt runs whose light
  differed by 0.05% gave 66 and 65 counts, so the held figure also carries about one count
  of simulator noise at reltol 1e-2. lclk rises only 0.4 ns (tt) and 0.25 ns (ff) after g5
  crosses 0.9 V in the packet bench, against 0.6 ns at ss, which is the first suspect for
  the packets that follow each other.
  The held run's own ammeter record in the CI run of 2e0687e (charge into the held
  photodiode in each 20 ns slot, read against the decision stream after the run) separates
  two effects that the model does not carry. Each slot without a packet brings 0.61, 0.33
  and 0.81 fC into the photodiode at tt, ss and ff, and the packets in held mode are 14.0
  to 14.3, 11.5 and 16.2 to 17.0 fC against 14.89, 11.69 and 17.91 fC from the packet
  bench, smallest at ff when a packet follows a packet. Smaller packets need more of them
  for the same light, so the transistors count above the model at every corner, most at
  ff. The next attempt is a packet step that measures packets in held sequence and the
  charge of a slot without one, so that the model takes both from the same run.
- model_dynamic_range (stretch) at ss and ff: the gain 7 dark count fills the frame (256 of
  256), because C_pd·(vthr + offset - vrst - turn-off step) is 2.3 fC at ss and 2.1 fC at ff
  against gain 7 packets of 4.9 aC and 1.4 aC. At tt the dark count at gain 7 is 202 of 256
  and the dynamic range 104.1 dB. In the CI run of 88f3ad7, with g4 settled onto the gain 7
  level (The gain 7 level), the gain 7 packets are 39, 18 and 21 aC, the gain 7 dark count
  is 61, 126 and 96 of 256, and the dynamic range is 103.5, 103.5 and 106.2 dB at tt, ss and
  ff, so the stretch row has a value at every corner.

The records of ``make model-records`` (the model alone on the tt parameters of one model
bench run, 1.5 CPU minutes, counts then taken with the dark count removed) were: at gain 0
up to 5 counts below ideal near full scale (the C_x gain error); the worst distance from
ideal at gains 1 to 6 of 3.0, 2.0, 2.0, 2.5, 4.5 and 15.0 counts; gain 7 saturated at 54
counts above dark; SNR at gain 0 of 13.2, 21.1, 32.6, 45.3, 35.4 and 32.6 dB at 0.01, 0.03,
0.1, 1/3, 0.6 and 0.9 of full scale; dynamic range 104.1 dB. The records remove the
measured dark count, so the half count of the datasheet's convention drops out of them,
while the snr row takes the counts as the convention gives them.

Sequencer logic and flow
------------------------

tb/sequencer_tb.sv drives the sequencer with the row model in every mode and checks its
outputs against the rules of the datasheet. One run covered 34,018 decisions, 15,868
packets, 458 whole frames (26 in held mode) and 28 wake-up waits with no failure, and each
of these changes to a scratch copy of the sequencer was caught: the phase enable retimed on
the rising edge, a reset window one slot short, discarded decisions reported, the wake-up
wait one slot short and the other pixels released in held mode. The reset test caught
missing resets on bit_column and phase_enable. Icarus 13's $isunknown returned 1 for a fully
known vector (16'h0010), so both benches test for unknowns with a reduction XOR. The planted
logic fault (fb for the pixel selected in the same slot) gave 16,814 failures.

The flow (flow/run.sh, the kit's OpenROAD flow on sky130hd, 155 flip-flops) times the slow
corner with the kit's ss Liberty at 1.60 V and -40 C and the fast corner with its ff Liberty
at 1.95 V and -40 C, because the kit has no Liberty at 1.71 or 1.89 V; both lie outside the
row's corners. Its outputs carry a generic output delay of 4 ns, so the 1.5 ns from clk to
the drivers that the slot budget allows at ss is not constrained by it. The worst setup path
is phase_enable, a flip-flop on the falling edge that drives an output. The flow's power
report at 50 MHz with OpenSTA's default activity gives 0.69 mW (ss Liberty) and 1.05 mW (ff
Liberty), and the leakage with ff at 1.95 V and 100 C is 11.6 uW, about 6 uA of VDDD.

The clean-clone run of ``bash .ci/run`` on commit 2e0687e, with an empty HOME on 8 cores,
took 63.8 minutes of wall time and 364 CPU minutes (362 user, 2 system), against the 45
minutes and 200 CPU minutes of the budget. Its verdicts were SIGNOFF OPEN for cunpixrow
(every failing item on signoff/pending) and SIGNOFF PASS for latch and pixel_row, with 49
script tests and 11 model tests passed and the three planted faults of cunpixrow caught. The
spec group took 2,963 s and the faults group 738 s, almost all of it the ladder fault's three
packet runs. Of the new benches, the model bench took 1,403 to 1,506 s a corner, the flow
542 s (on two threads) and the logic bench about 20 s; the three scan runs (2,580 to 2,622 s)
and the conversion run (2,468 s) were again the longest, and they started about 12 minutes
into the run.
