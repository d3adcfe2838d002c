cunpixrow datasheet
===================

cunpixrow is one row of a sigma-delta image sensor in SKY130. Each of its sixteen pixels
is a first-order incremental sigma-delta modulator whose integrator is the photodiode.
Photocurrent discharges the photodiode, a shared StrongARM latch compares it with vthr
once every 320 ns, and when it is lower the pixel's charge-packet DAC returns one packet
of positive charge. The number of packets in a frame of N samples is the pixel's count.
The pixels hold no amplifier and draw no static current.

All figures in this datasheet are simulated on the schematic with estimated wire loads,
at the typical corner unless a corner is named. None comes from an extracted layout yet,
and none from the model.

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
     - latch threshold, vrst + 30 mV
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

Operation
---------

A slot is one clk period. At clk's rising edge the sequencer captures q for the pixel of
the previous slot, asserts that pixel's fb (or rst at the end of its frame), and moves
sel to the next pixel. The column drivers then run one DAC sequence: p2 puts M4's gate at
vm4, p1 fills M4's channel from vrst through M3, p3 opens M5, and p2's fall pushes the
packet into the photodiode. lclk rises after p3 falls, and the latch decides the newly
selected pixel before the next clk edge.

.. list-table:: DAC phase timing (clock_start bench)
   :header-rows: 1

   * - interval
     - tt
     - ss
     - ff
   * - clk rise to p2 rise (ns)
     - 1.18
     - 1.69
     - 0.86
   * - p2 rise to p3 fall (ns)
     - 6.90
     - 9.88
     - 5.05
   * - p1 high (ns)
     - 2.83
     - 3.83
     - 2.10
   * - smallest gap between phase edges (ns)
     - 0.62
     - 0.80
     - 0.43
   * - p2 fall to p3 fall (ns)
     - 2.12
     - 2.96
     - 1.57
   * - clk rise to lclk rise (ns)
     - 8.34
     - 11.95
     - 6.05

Reset uses the same phases. From p2's rise to p3's fall the driver turns M3 and M5 on and
pulls M4's gate to VSS, so the photodiode settles to vrst. rst is a level. The sequencer
raises a pixel's rst in the slot after the last sample of its frame, where fb would
otherwise come, and holds it for five slots (RESET_SLOTS), so in scan mode up to five
pixels are in reset at once. The phases of the last of those slots end the reset. The last
sample's decision is still reported. fb and rst are never high together on one pixel.

In held mode sel stays on one pixel, which is evaluated in every slot. After the last
sample of each frame the pixel spends five slots in reset, their decisions are discarded,
and its next frame starts in the slot after, so a held frame of N samples takes N + 5
slots. Entering or leaving held mode resets all sixteen pixels through the wake-up wait
below.

In power-down the enables are low: nothing on VDDA toggles although clk keeps running,
the latch stays precharged and the drivers hold every gate at its off level. sel, fb and
rst are all low.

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

During the wait every pixel's M2 is on and the latch stays precharged, which holds the
column line at VDDA, so no M1 drain floats while a photodiode sits near −0.4 V. The wait
lasts 48 slots (WAKE_SLOTS). In the priming round that follows, each pixel's rst falls
after the slot in which the scan passes it, and the decisions of that round are discarded.
Frames start in the next round, and bit_valid stays low until then. A held row has a
priming round of one slot on the held pixel, after which every rst falls together.

Packet and gain
---------------

The packet is set by M4's gate level while its channel is filled. Gain 0 puts the gate at
VSS. Gains 1 to 7 take it from a ladder whose top is a diode-connected replica of M4 from
vrst, through the level buffer.

.. list-table:: Ladder taps and packets at pd = vrst, bench-driven gates (ladder bench)
   :header-rows: 1

   * - gain
     - tap at tt (V)
     - packet tt (fC)
     - packet ss (fC)
     - packet ff (fC)
   * - 0
     - VSS
     - 12.34
     - 8.44
     - 16.56
   * - 1
     - 0.258
     - 6.07
     - 3.50
     - 9.03
   * - 2
     - 0.412
     - 3.01
     - 1.62
     - 5.07
   * - 3
     - 0.535
     - 1.46
     - 0.755
     - 2.58
   * - 4
     - 0.635
     - 0.740
     - 0.373
     - 1.32
   * - 5
     - 0.734
     - 0.363
     - 0.192
     - 0.647
   * - 6
     - 0.833
     - 0.158
     - 0.095
     - 0.284
   * - 7
     - 0.942
     - 0.076
     - 0.053
     - 0.111

With the photodiode held at vrst + 60 mV, the highest latch threshold the offset budget
allows, the gain 5 to 7 packets vanish (packet bench), because node B is refilled to vrst
in every fill and gives back C_nb·(pd − vrst). This is an open item.

Characteristics
---------------

The figures are from the sign-off run of the benches named, on the schematic.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss
     - ff
     - bench
   * - latch, lclk to q at 5 mV overdrive (ns)
     - 1.05
     - 1.20
     - 0.98
     - latch
   * - latch threshold minus vthr, pixel 0 (mV)
     - 1.2
     - 1.2
     - 2.1
     - latch
   * - conversion fit error, gain 0, OSR 32 (counts)
     - 0.29
     -
     -
     - conversion
   * - scan fit error, gain 1, OSR 16 (counts)
     - 0.53
     - 0.45
     - 0.50
     - scan
   * - packet delivered in a frame, gain 1 (fC)
     - 7.7
     - 4.0
     - 6.0
     - scan
   * - first valid decision after release (scan cycles)
     - 4.25
     - not measured
     - not measured
     - wakeup
   * - VDDA power scanning at 50 MHz, gain 1 (mW)
     - 0.239
     -
     -
     - active
   * - VDDA current in power-down, clk running (nA)
     -
     -
     - 10.8
     - powerdown
   * - VDDD current of the sequencer's pin buffers in power-down (nA)
     -
     -
     - 303
     - powerdown
   * - level buffer phase margin (deg)
     - 82.3
     - 82.7
     - 81.8
     - buffer_loop
   * - bias settling after release or supply ramp (ns)
     - 77
     - 110
     - 62
     - bias_start
   * - gain 0 packet, σ/mean over 30 mismatch samples
     - 2.21%
     -
     -
     - packet_max

The sign-off row runs the latch bench at ss alone; its figures at tt and ff are from the
same bench run with ``signoff sim`` on the same schematic.
