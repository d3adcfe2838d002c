Design notes
============

These notes keep the measurements that fixed the sizes, every design failure met on the
way with its cause and fix, and each attempt at a missed limit. Every figure names the
bench that made it. All figures here are from the schematic with estimated wire loads;
nothing has been extracted yet.

M4 threshold
------------

|Vtp| of pfet_01v8_lvt was measured at M4's size (W = 4 um, L = 1 um) and bias (source at
vrst = 1.30 V, well at VDDA, drain at 1.2 V) by ``signoff sim signoff/cunpixrow.toml vtp``,
before M4 was sized. The constant-current figure is taken at 100 nA per square.

======  ====================  ====================  =================
corner  |Vtp|, BSIM vth (V)   |Vtp|, 100 nA/sq (V)  overdrive at vrst
======  ====================  ====================  =================
tt      0.573                 0.586                 0.71 V
ss      0.738                 0.744                 0.56 V
ff      0.386                 0.413                 0.89 V
ss 85C  0.533                 0.550                 0.75 V
======  ====================  ====================  =================

The overdrive is above 0.5 V at every corner, so M4 keeps W·L = 4 um² at L = 1 um.

Largest packet
--------------

The gain 0 packet is 12.3 fC at tt (ladder bench), about half of
Cox·W·L·(vrst − |Vtp|). ngspice's quasi-static charge model parts M4's channel charge
between node A and node B when g4 rises, and the half left on node A returns to vrst at
the next fill. Full scale is therefore about 38 nA at gain 0 and tt, and the conversion
bench sets its photocurrents from that figure. The packet keeps its dependence on the
overdrive, so the matching budget is unchanged.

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
       reset residue); open
     - in a reset M5 closes at p3's fall together with g4's rise from VSS, so part of M4's
       full channel is pushed into pd
     - tried: M5 opened with p2 alone in a reset (g5 = !(p3·fb + p2·rst)), so that M3 carries
       the push back to vrst; the driver bench passed, but the wake-up bench then stopped
       with a time step too small at the first reset from -0.4 V at every corner, and the
       change was taken back; the wake-up rules stay open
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

Open limits and their attempts
------------------------------

packet_range and packet_monotonic (packet bench, pd held at vrst + 60 mV): 0 and 1
reversal at tt, 0 and 2 at ss, 0 and 0 at ff. The gain 5 to 7 packets turn negative. Node
B, between M4 and M5, is refilled to vrst in every fill and takes C_nb·(pd − vrst) back
from pd in the transfer, which is more than the gain 7 packet once pd is 30 mV above vrst.
With pd held at 1.30 V the same bench gives a range of 381 and no reversal, and at vthr
the gain 7 packet is already -0.005 fC. The same dependence shows at gain 3 in the wake-up
bench, where packets spread from 0.81 to 1.11 fC as pd moves 20 mV. No fix has been tried
yet. The candidates are a smaller node B (M4 narrower and longer at the same area), a fill
level that follows pd, and a reset level above vthr with the dead zone that this brings.

gain_mismatch (packet_max, 30 samples at tt): σ/mean 2.21% against 1.5%. M4's threshold
spread is 7.3 mV against the 5.45 mV of the budget, correlated with the charge at -0.55.
M3 and M5 correlate weakly, and the three together explain 48% of the variance. No fix has
been tried yet; a larger M4 (the budget's area is at its lower end) is the first candidate.

wakeup at ss and ff: the bench stops with a time step too small at a pixel's M1 drain in
the first reset from -0.4 V, about 90 ns after release. Runs of the bench at ss, each
stopped at 0.4 us: gear with a 1 TOhm shunt on every node stopped; the same with gmin of
1e-10 stopped; with the default reltol of 1e-3 stopped; with itl4 = 200 it got past the
reset but had not reached 0.4 us after 20 CPU minutes; with a 1 GOhm shunt it also got
past, but that shunt puts 1.3 nA on every photodiode, as much as the light, and is not
used. At tt the bench runs (4.25 scan cycles, 17 violations of the wake-up rules).

scan_slope (scan bench, sign-off run): 14.6% at tt, 2.8% at ss and 39% at ff against 10%,
while the fit error is 0.53, 0.45 and 0.50 counts. The photocurrents are set from the ss
packet, so the counts of one 16-sample frame span only 1 to 7 at tt and 0 to 4 at ff. The
packet behind the expected slope is the charge into the photodiodes over the frame divided
by the packets, and the latch's kick on pd enters that charge when the frame's first and
last decisions differ. The true gain error at ff and this estimate have not been separated
yet.

Bench CPU times
---------------

User CPU time of one run at tt on one thread, from ``time signoff sim``.

=============  ============  ==========================================
bench          CPU at tt     note
=============  ============  ==========================================
vtp            1 s
latch          51 s          threshold bisection and both polarities
packet         68 s          the clock pauses while the buffer settles
packet_max     7 s           a sample; 30 samples take about 3.5 min
buffer_loop    26 s          sixteen column drivers on the vm4 line
bias_start     2.5 s
clock_start    4.7 min       sixteen drivers on the phase lines
ladder         44 s          not run by CI, as no row uses it
driver         11 s          not run by CI
clock_leak     33 s at ff    not run by CI
powerdown      under 1 min   at ff; the analog blocks stay off
active         14.9 min      2.15 us, wake-up included
wakeup         15.3 min      2.3 us from -0.4 V, before gear integration
scan           47.6 min      6.7 us; run before the sequencer fix above
conversion     about 73 min  11.8 us, wall time in the sign-off run beside the other benches
=============  ============  ==========================================

The sign-off run of ``bash .ci/run`` on a clean clone took 75.8 minutes of wall time and
262 CPU minutes on 8 cores, with the conversion bench as the longest run. On a machine
with 2 cores the same run would take more than two hours.

The whole row holds about 2,050 MOSFETs, 1,540 of them in the sixteen column drivers, and
takes about 130 time points a slot. One microsecond of the row costs about six CPU
minutes, so the conversion bench alone sets the length of a CI run.
