cunpixrow datasheet
===================

cunpixrow is one row of a sigma-delta image sensor in SKY130. Each of its sixteen pixels
is a first-order incremental sigma-delta modulator whose integrator is the photodiode.
Photocurrent discharges the photodiode, a shared StrongARM latch compares it with vthr
once every 320 ns, and when it is lower the pixel's charge-packet DAC returns one packet
of positive charge. The number of packets in a frame of N samples is the pixel's count.
The pixels hold no amplifier and draw no static current.

.. code-block:: text

     photodiodes pd0..pd15            vrst                vthr
          |                            |                   |
    +-----v----------------------------v-+  col, tail  +---v----------+ outp, outn +----------+
    | pixel_row  16 x (M1 M2 | M3 M4 M5) |------------>| latch        |----------->| sr_latch |--> q
    +-----^------------------------------+             | (ref. half)  |            +----------+
          | sel, g3, g4, g5 per pixel                  +------^-------+
    +-----+---------------------+  row-wide lines             | lclk
    | column_driver x16         |<------------------ clock_generator <-- clk, enables
    +-----^-------------^-------+                             ^
          | vm4         | sel_in, fb, rst                     | islew
    +-----+--------+    +<-- scan_sequencer (VDDD)       +----+----+
    | level_buffer |<-- ladder <-- tsel1..7              |  bias   |
    +--------------+                                     +---------+

Every figure below names its corner, its view (schematic with estimated wire loads,
extracted, or model) and the run that made it. pixel_row and the latch are drawn, and every
bench that holds them simulates their extracted netlists (capacitance only); the other
blocks are schematics with estimated wire loads.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - quantity
     - range
     - note
   * - VDDA, VDDD
     - 1.71 to 1.89 V
     - 1.8 V devices only; the corners pair 1.71 V with -20 C and 1.89 V with 85 C
   * - temperature
     - -20 to 85 C
     -
   * - clk
     - 50 MHz
     - one slot of 20 ns, sixteen slots a scan cycle of 320 ns
   * - vrst
     - 1.30 V
     - reset and fill level, from a source of at most 200 Ohm with 0.8 pF at the pin
   * - vthr
     - vrst + 20 mV
     - latch threshold, through 10 kOhm with 0.8 pF at the pin
   * - photodiode
     - 120 to 150 fF at 1.3 V
     - pw2nd junction of 131.88 um² with no perimeter (bench model), dark current 1 pA in the benches
   * - full scale
     - one gain 0 packet per 320 ns
     - 46.5 nA for the 14.9 fC gain 0 packet at tt; in held mode one packet per 20 ns

Pins
----

The analog macro (spice/analog_row.spice) has these pins. The scan sequencer
(rtl/scan_sequencer.sv, on VDDD) drives every control pin.

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - pin
     - direction
     - function
   * - pd0 to pd15
     - analog
     - photodiode cathodes (the photodiodes are not part of the macro)
   * - vrst
     - analog in
     - reset and DAC fill level, 1.30 V
   * - vthr
     - analog in
     - latch threshold, vrst + 20 mV (1.32 V)
   * - clk
     - in
     - slot clock, 50 MHz
   * - lclk_enable, phase_enable
     - in
     - latch clock and DAC phase enables, retimed on clk's rising and falling edge
   * - analog_enable
     - in
     - bias, ladder and buffer on
   * - gain0, tsel1 to tsel7
     - in
     - packet setting: gain 0 puts M4's gate at VSS, tsel picks a ladder tap
   * - sel_in0..15, fb0..15, rst0..15
     - in
     - per pixel: selected for evaluation, packet in this slot, held in reset
   * - q, qb
     - out
     - decision of the last evaluation; q = 1 asks for a packet
   * - vdda, vss
     - supply
     - 1.71 to 1.89 V

The scan sequencer (rtl/scan_sequencer.sv) has these ports. It is synthesised with the
kit's standard cells and runs on VDDD.

.. list-table::
   :header-rows: 1
   :widths: 25 8 10 57

   * - port
     - width
     - direction
     - function
   * - clk
     - 1
     - in
     - slot clock, 50 MHz
   * - rst_n
     - 1
     - in
     - asynchronous reset; the row starts powered down and wakes up
   * - power_down
     - 1
     - in
     - 1 = power-down, synchronised in two stages
   * - q
     - 1
     - in
     - decision of the slot, from the SR latch
   * - gain
     - 3
     - in
     - packet setting, 0 = largest
   * - osr
     - 3
     - in
     - frame length 16·2^osr samples (osr 0 to 4, 4 after reset)
   * - hold, hold_column
     - 1, 4
     - in
     - held mode and its pixel
   * - sel, fb, rst
     - 16 each
     - out
     - to sel_in, fb and rst of the row
   * - analog_enable, lclk_enable, phase_enable, gain0, tsel
     - 1, 1, 1, 1, 7
     - out
     - to the row
   * - bit_out, bit_column, bit_valid, frame_start
     - 1, 4, 1, 1
     - out
     - decision stream: one decision a slot, frame_start on the first sample of
       bit_column's frame

Operation
---------

A slot is one clk period. At clk's rising edge the sequencer captures q for the pixel of
the previous slot, asserts that pixel's fb (or holds its rst at the end of its frame), and
moves sel to the next pixel. The clock generator makes the DAC's ordering once for the row
as ten row-wide lines, and each column driver only gates them with its own fb and rst.

.. list-table:: Row-wide lines
   :header-rows: 1

   * - line
     - in the column whose fb or rst is set
   * - p1
     - g3 low, M3 on (fill), with fb
   * - p2u
     - g4 pull-up off, with fb; opens before p2v or p2s and closes one gap after them
   * - p2v, p2s
     - g4 to vm4 (gains 1 to 7) or to VSS (gain 0), with fb; only the line of the current
       gain toggles; closes as p3 opens
   * - p3
     - g5 low, M5 on (transfer), with fb; ends a short gap after a replica of a column's
       g4 has been pulled to VDDA
   * - r3, r4u, r4, r5
     - the same for a reset, with rst: M3 on first and off last, g4 at VSS, M5 on inside
   * - vslew
     - gate of every column's slew PMOS, mirrored from the bias's islew; VSS while the
       phases are disabled

In a packet, M3 opens, g4 falls to its low level and M4's channel fills from vrst, M3
closes and M5 opens. g4 then rises at a slew set by islew, so the channel empties through
node B into the photodiode, and once g4 is about 0.3 V past M4's cut-off the column pulls it
hard to VDDA. p3 falls when a replica of a column's g4 in the clock generator has made the
same rise plus a margin, so M5 closes with g4 at VDDA and node B settled on pd, and lclk
rises at least 1 ns later. The latch then decides the newly selected pixel before the next
clk edge.

.. list-table:: Slot timing (clock_start bench, schematic, CI run of 9d27b07)
   :header-rows: 1

   * - interval
     - tt
     - ss
     - ff
   * - clk rise to p1 rise (ns)
     - 1.37
     - 2.03
     - 1.02
   * - p1 high (ns)
     - 2.14
     - 2.81
     - 1.69
   * - smallest gap between line edges (ns)
     - 0.38
     - 0.45
     - 0.32
   * - p2u fall (start of g4's ramp) to p3 fall (ns)
     - 6.63
     - 7.83
     - 5.45
   * - p3 fall (M5 closed) to lclk rise (ns)
     - 1.51
     - 2.11
     - 1.13
   * - clk rise to lclk rise (ns)
     - 12.61
     - 16.14
     - 10.00
   * - lclk rise plus 2.5 ns to the next clk rise (ns)
     - 4.89
     - 1.36
     - 7.50

In the packet_step bench of the CI run of 88f3ad7, M5 closes with g4 at 1.786, 1.701 and
1.868 V (tt, ss, ff) after 1.09, 1.56 and 0.71 ns within 0.1 V of VDDA, with node B 0.5,
-0.2 and 3.5 mV from pd. At ss the latch's q (2.0 ns after lclk at 5 mV of overdrive) comes
18.1 ns after clk, and the sequencer's q path, constrained with an input delay of 18.3 ns,
has 0.47 ns of setup slack at the slow corner. lclk's set stays open from clk's fall to the
next slot, so a late replica trip still raises it within the slot.

A reset uses the reset windows. While rst is high the driver holds M3 and M5 on and g4 at
VSS for most of each slot, so the photodiode settles toward vrst. At the end of each slot
M5 closes first, g4 rises with M3 still on, so M4's channel returns to vrst and not to the
photodiode, and M3 closes last. rst is a level. The sequencer raises a pixel's rst in the
slot after the last sample of its frame, where fb would otherwise come, and holds it for
five slots (RESET_SLOTS, four settle to 2 mV at ss), so in scan mode up to five pixels are
in reset at once. The last of those slots ends the reset. The last sample's decision is
still reported. fb and rst are never high together on one pixel.

In held mode sel stays on one pixel, which is evaluated in every slot. After the last
sample of each frame the pixel spends five slots in reset, their decisions are discarded,
and its next frame starts in the slot after, so a held frame of N samples takes N + 5
slots. The other fifteen pixels stay in reset for as long as the row is held, so none of
them floats towards the forward-bias level of a bright photodiode. Entering or leaving held
mode resets all sixteen pixels through the wake-up wait below.

Power modes and wake-up
-----------------------

The row has two modes. Scanning, it draws its VDDA power from the clock generator, the
level buffer, the ladder and the bias, and the pixels draw no static current. In power-down
the enables are low: nothing on VDDA toggles although clk keeps running,
the latch stays precharged and the drivers hold every gate at its off level. sel, fb and
rst are all low. The sequencer has no switched supply and no clock gate, so while clk runs
in power-down its flops and clock tree keep switching on VDDD, and its VDDD current falls to
its leakage only with clk stopped.

.. list-table:: Sequencer enables and wait, in slots from the clk edge that first acts on power_down
   :header-rows: 1

   * - step
     - release
     - entry
   * - 0
     - analog_enable rises
     - lclk_enable falls, sel, fb and rst go low
   * - 0.5
     -
     - phase_enable falls (falling edge)
   * - 1
     -
     - analog_enable falls
   * - 1.5
     - phase_enable rises (falling edge)
     -
   * - 2 to 49
     - wait: sel and rst on all sixteen pixels, lclk_enable low
     -
   * - 50
     - lclk_enable rises, sel on pixel 0 (or the held pixel), priming round starts
     -
   * - 67
     - first decision of the first frame captured, bit_valid rises
     -

Through power-down the bias holds its start-up node at VSS, so every release starts it from
the same state, and its current settles long before the wait ends.

During the wait every pixel's M2 is on and lclk_enable is low, so no M1 drain floats while
a photodiode sits near −0.4 V. In this revision the clock generator still pulses lclk in
every slot of the wait, because lclk_enable holds only one side of its lclk latch; the
latch then evaluates and precharges the column line once a slot, and the decisions are
discarded (design notes). The wait
lasts 48 slots (WAKE_SLOTS). In the priming round that follows, each pixel's rst falls
after the slot in which the scan passes it, and the decisions of that round are discarded.
Frames start in the next round, and bit_valid stays low until then. A held row has a
priming round of one slot on the held pixel, after which its rst falls and the others'
stay high.

.. image:: wakeup.png
   :alt: wake-up sequence

Count convention
----------------

A pixel's count is the number of ones among the N samples of one frame, less half a count.
At gain 0 each frame starts from a reset within one packet below the threshold, so an
incremental modulator leaves between N·x and N·x + 1 ones for a light x of full scale, and
the half count centres the quantization error on the ideal count N·x. This holds only while
the reset level lies within one packet of the trip point. At higher gains a frame starts
(trip point − reset level)·C_pd below the trip point, which is many of their smaller
packets, so the count carries that many extra ones as a dark count, and at gain 7 it can
fill a short frame. The dark run at gain 7 is not built yet (signoff/pending). The count script (scripts/count.tcl), the
conversion and scan benches and the SNR script (scripts/snr.tcl) use this convention. The
conversion and scan fits are not changed by it, because a constant offset drops out of a
least-squares line.

Packet and gain
---------------

The packet is set by M4's gate level while its channel is filled. Gain 0 puts the gate at
VSS. Gains 1 to 7 take it from a ladder whose top is a diode-connected replica of M4 from
vrst, through the level buffer.

.. list-table:: Packets with pd held at vthr, in fC (packet bench, CI run of 9d27b07, schematic)
   :header-rows: 1

   * - gain
     - tt
     - ss
     - ff
   * - 0
     - 16.16
     - 12.64
     - 19.16
   * - 1
     - 7.53
     - 5.39
     - 9.40
   * - 2
     - 3.48
     - 2.21
     - 4.70
   * - 3
     - 1.37
     - 0.731
     - 2.12
   * - 4
     - 0.532
     - 0.254
     - 0.911
   * - 5
     - 0.220
     - 0.0979
     - 0.364
   * - 6
     - 0.0928
     - 0.0400
     - 0.124
   * - 7
     - 0.0368
     - 0.0162
     - 0.0288

.. image:: packet_gain.png
   :alt: packet against gain at each corner

The packet bench holds the gain static with the row's clock running on all sixteen drivers
and reads the second packet, one scan cycle after the first. The ladder's taps are 0.311,
0.472, 0.599, 0.706, 0.815, 0.925 and 1.047 V at tt (ladder bench), and its top follows the
replica to 0.867 V at ss and 1.238 V at ff. Beside the column driver's NMOS pair, a PMOS pass device, on only
while the column's fb and p2v are both high, takes g4 to the gain 7 level, which rises to
1.25 V at ff when hot; g4 is within 0.62 mV of it at tt and ss and 0.12 mV at ff when M3
closes. packet_range holds at tt and at eleven of the twelve combinations of tt, ss and ff
devices, 1.71 and 1.89 V and -20 and 85 C, which include the ss and ff corners, with ranges
of 313 to 1584 (packet bench, ``signoff sim`` on the schematic, one run a corner). At ff
devices, 1.71 V and 85 C the gain 7 packet is -0.048 fC: the charge that the gate edges
leave on pd falls with the supply and outweighs the gain 7 channel there, so a pixel cannot
convert at gain 7 at that crossing (signoff/pending, crossing_packet_range).

The table's gains 5 to 7, and the ranges above, are not yet the packets that a pixel receives
in use. The bench's second packet has not settled at gains 5 to 7, and integrating the sampled
current afterwards reads them high. With packets repeated once a scan cycle until two
consecutive ones agree within 2% and the charge integrated by the solver (design notes,
Settled packets, schematic), the gain 5, 6 and 7 packets come to 0.208, 0.0778 and about
0.0185 fC at tt, 0.0889, 0.0304 and 0.0062 fC at ss, and 0.355, 0.116 and 0.0189 fC at ff,
and gains 0 to 4 lie within 0.7% of the table at tt and ff and within 3.4% at ss. A full scale
set from the table at gain 7 is therefore about twice too large at tt, 2.6 times at ss and 1.5
times at ff, and the ranges are larger (2028 at ss, 1008 at ff). At ss the last two gain 7
packets of four still differed by 2.3%. That bench is not in CI (signoff/pending,
packet_settled).

Real-number model
-----------------

model/cunpixrow_model.sv is a SystemVerilog real-number model of the row with the pins of
the analog macro that the sequencer drives (clk, the enables, gain0, tsel, sel, fb and rst)
and q. Each photodiode integrates its photocurrent and dark current on C_pd, with photon
shot noise drawn in each slot. Once a slot, after the clock generator's lclk delay, a pixel
whose fb is set receives the packet Q(gain) - C_x(gain)·(pd - vthr), measured with pd at
vthr, and the latch compares the selected pixel's pd with vthr plus its offset and its
input-referred noise and sets q after its delay. A pixel whose rst is set returns to vrst
plus M5's turn-off step plus kT/C noise when the reset releases. Light is set with the task
set_photocurrent(column, amps), and the parameters are read from the file named by
+model_params. Every noise source draws from one seeded generator (+seed).

The model bench (model/characterise.tcl) makes the parameters at each corner from block
simulations in the same run: the packet_step bench for Q and C_x at every gain, the latch bench
for the offset and delay, the reset bench for the turn-off step, an .ac run for C_pd, and
.noise runs for the reset's kT/C noise and the latch's input-referred noise. ngspice has no
periodic noise analysis, so the two noise figures are estimates from .noise. The bench then
runs the model with the sequencer for the SNR at one third of full scale (gain 0, 256
samples, 64 frames), for the dynamic range (full scale at gain 0 over the light of 0 dB SNR
at gain 7, dark count removed), and for one pixel held at mid-scale for 128 decisions,
whose count it compares with a whole-row transistor run in held mode at the same corner and
light.

Characteristics
---------------

Every row of the specification and the project's own rows, from the clean-clone CI run of
commit 9d27b07 (``bash .ci/run``). The whole-row benches run at reltol 1e-3 without device
bypass. The view says what was simulated: "schematic" is the
row's schematics with estimated wire loads, with pixel_row and the latch extracted
(capacitance only) wherever a bench holds them; "model" is the real-number model on
parameters from block simulations of the same run. The flow rows time the sequencer with
the kit's ss Liberty at 1.60 V and -40 C and its ff Liberty at 1.95 V and -40 C. Open rows
and their reasons are listed in signoff/pending and in the design notes. The plots are
drawn by doc/plots.py from doc/plots/figures.txt, which that script collected from the same
run (``make figures``, ``make datasheet-plots``).

.. list-table::
   :header-rows: 1
   :widths: 30 14 9 9 9 15 14

   * - row
     - limit
     - tt
     - ss
     - ff
     - view
     - status
   * - latch_delay: lclk to q at 5 mV overdrive
     - at most 2.5 ns, ss
     -
     - 2.01 ns
     -
     - pixel_row and latch extracted
     - met
   * - packet_range: gain 0 over gain 7, pd held at vthr, gain static
     - at least 100
     - 439
     - 782
     - 666
     - schematic
     - met; gain 7 read before it settles, ff at 1.71 V and 85 C missed (both listed)
   * - packet_monotonic: adjacent gains not 10% apart
     - 0
     - 0
     - 0
     - 0
     - schematic
     - met
   * - gain_mismatch: σ/mean of the gain 0 packet, 30 samples
     - at most 1.5%
     - 1.49%
     -
     -
     - schematic
     - met, without margin
   * - wakeup: scan cycles to the first valid decision
     - at most 8
     - 4.32
     - 4.32
     - 4.32
     - schematic
     - met
   * - powerdown_current: VDDA, dark current excluded
     - at most 200 nA, ff
     -
     -
     - 24.4 nA
     - pixel_row and latch extracted
     - met
   * - active_power: VDDA scanning at 50 MHz
     - at most 0.5 mW, tt
     - 0.444 mW
     -
     -
     - schematic
     - met
   * - snr: one third of full scale, gain 0, 256 samples
     - at least 44 dB
     - 54.2 dB
     - 50.9 dB
     - 54.2 dB
     - model
     - met
   * - model_agreement: held pixel, 128 decisions
     - at most 2 counts
     - 5
     - 3
     - 5
     - model and transistors
     - missed at every corner, listed
   * - conversion: fit error, gain 0, OSR 32
     - at most 1.5 counts, tt
     - 0.49
     -
     -
     - schematic
     - met
   * - scan: fit error, gain 1, OSR 16
     - at most 1.5 counts
     - 0.49
     - 0.46
     - 0.49
     - schematic
     - met
   * - buffer_stability: phase margin
     - at least 60 deg
     - 81.6
     - 82.0
     - 80.9
     - schematic
     - met
   * - clock_startup: faults
     - 0
     - 0
     - 0
     - 0
     - schematic
     - met
   * - bias_startup: settling
     - at most 1000 ns
     - 125 ns
     - 173 ns
     - 103 ns
     - schematic
     - met
   * - logic_bench: check failures
     - 0
     - 0
     -
     -
     - RTL around the model
     - met
   * - logic_reset: unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL
     - met
   * - flow_routing: route violations
     - 0
     - 0
     -
     -
     - routed
     - met
   * - flow setup slack, slow and fast, 5% derate
     - at least 0 ns
     - 0.468, 1.314
     -
     -
     - routed
     - met
   * - flow hold slack, slow and fast, 5% derate
     - at least 0 ns
     - 0.573, 0.118
     -
     -
     - routed
     - met
   * - model_dynamic_range (stretch), with the latch bench's offset and without the
       kickback on a floating photodiode
     - at least 90 dB
     - 104.0 dB
     - 102.5 dB
     - 104.6 dB
     - model
     - met
   * - scan_100mhz (stretch)
     - at most 1.5 counts, ss
     -
     -
     -
     -
     - not built
   * - conversion_slope (own row)
     - at most 10%
     - 1.1%
     -
     -
     - schematic
     - met
   * - scan_slope (own row)
     - at most 10%
     - 3.0%
     - 6.1%
     - 1.9%
     - schematic
     - met
   * - reset_residue (own row)
     - at most 2 mV
     - 0.27 mV
     - 1.28 mV
     - 0.07 mV
     - schematic
     - met
   * - wakeup_rules (own row)
     - 0
     - 19
     - 24
     - 20
     - schematic
     - missed, listed
   * - ladder_order (own row), adjacent gain levels closer than a third of the mean step
     - 0
     - 0
     - 0
     - 0
     - schematic
     - met

Other figures of the same run, at the corner named:

.. list-table::
   :header-rows: 1
   :widths: 50 12 12 12 14

   * - figure
     - tt
     - ss
     - ff
     - bench
   * - latch threshold minus vthr, pixel 0, pd0 through 10 kOhm (mV)
     - 2.7
     - -7.2
     - 16.7
     - model (latch step)
   * - C_pd (fF)
     - 116.8
     - 131.4
     - 99.9
     - model (.ac)
   * - reset kT/C noise, estimate from .noise (uV rms)
     - 168
     - 143
     - 201
     - model (.noise)
   * - latch input-referred noise, estimate from .noise (uV rms)
     - 404
     - 354
     - 474
     - model (.noise)
   * - held pixel at mid-scale, transistors and model (counts of 128)
     - 66.5, 62.5
     - 66.5, 63.5
     - 67.5, 62.5
     - model (held step)
   * - sequencer power at 50 MHz, VDDD (mW)
     - 0.71 (ss Liberty), 1.08 (ff Liberty)
     -
     -
     - flow
   * - sequencer leakage, VDDD, ff Liberty at 1.95 V and 100 C
     - 11.8 uW
     -
     -
     - flow

A photodiode that floats, as in use, takes M1's kickback during the evaluation (about 23 mV
at tt, design notes, Design failures), so its trip point lies higher than the latch bench's.

.. image:: latch_overdrive.png
   :alt: latch delay against overdrive

.. image:: conversion.png
   :alt: counts against light

Layout
------

.. image:: pixel_row_layout.png
   :alt: pixel_row layout

.. image:: latch_layout.png
   :alt: latch layout
