Design review
=============

The plan of the row was reviewed twice before and during the first transistor cut. Each
finding below has its failing case, its severity, the fix carried into the design, and the
bench or run that covers it. The runs named here are the sign-off benches in
signoff/cunpixrow.toml; their figures are in the README's table of results.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - gain 0 at tt: M4 as pfet_01v8 has |Vtp| of about 1.1 V, leaving 0.1 V of overdrive
       and a 1.7 fC packet with 3.5% mismatch
     - serious
     - M3 to M5 are pfet_01v8_lvt, vrst is 1.30 V, M4 is 4 um by 1 um; |Vtp| measured
       before sizing (design notes)
     - vtp bench at every corner; packet bench (gain 0 packet at every corner);
       gain_mismatch row through packet_max
   * - R2
     - gain 7 at vm4 = 0.8·VDDA: M4 never conducts, gains 5 to 7 deliver no packet and tie
     - serious
     - the ladder's top is a diode-connected M4 replica from vrst, every tap a fraction
       of it
     - packet_range and packet_monotonic rows at every corner (packet bench)
   * - R3
     - ff, 1.89 V, 85 C: a running clock toggles the clock input on VDDA in power-down,
       about 11.7 uA
     - serious
     - clk enters the clock generator through a NAND with phase_enable; retiming moved
       into the sequencer
     - powerdown bench at ff with clk running at 50 MHz; clock_leak bench
   * - R4
     - wake-up after a long power-down: pd near -0.4 V, one reset window cannot restore it
     - serious
     - rst on every pixel in every slot of the wake-up wait, then each pixel's own reset
       in a priming round; the same on leaving held mode
     - wakeup bench from -0.4 V, with the reset residue checked for every pixel
   * - R5
     - the DAC sequence did not fit the first half-slot at ss
     - serious
     - lclk is self-timed from p3's fall and falls with clk
     - clock_start bench prints the phase intervals at every corner
   * - R6
     - reset below threshold by 100 mV makes a dead zone of 67 gain 7 packets
     - minor
     - vthr = vrst + 30 mV
     - conversion and scan rows with the dimmest pixel at 2% of full scale
   * - R7
     - lclk runt when the enable falls just after clk rises
     - minor
     - lclk enable retimed on the rising edge, phase enable on the falling edge
     - clock_start bench counts pulses around entry
   * - R8
     - CI time of the tt corner, 50 CPU-minutes by estimate
     - minor
     - benches run side by side; times measured and recorded
     - design notes, CPU times
   * - R9
     - a vm4 kick of about 40 fC a packet makes a packet depend on the previous decision
     - minor
     - buffer recovery to 0.1% of a packet within one slot (about 50 uA of output current)
     - ladder bench kick residue; scan row at gain 1

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or status
     - covered by
   * - S1
     - a decision stuck at 1, or sel stuck on one pixel, gives sixteen equal counts whose
       least-squares fit error is zero, so conversion and scan pass
     - serious
     - fixed: the fit script also compares the fitted slope with N·T/Q, where Q is the
       packet charge delivered into the photodiodes in the same frame, divided by the
       packets counted
     - conversion_slope and scan_slope rows, at most 10%; conversion_slope is met and
       scan_slope is open at tt and ff (design notes)
   * - S2
     - power-down current counts VDDA alone, while VDDD leaks and the sequencer's clock
       tree toggles
     - serious
     - open: the powerdown and active benches print VDDD beside VDDA, but the sequencer
       is behavioural in the benches and has no powered-down domain yet
     - listed in signoff/pending
   * - S3
     - at one third of full scale the count rounds up by the starting offset, so the
       error is 0.67 count and the SNR 42 dB
     - serious
     - not built yet: the SNR script and the model come later, with the count defined as
       ones minus a fixed half count
     - listed in signoff/pending
   * - S4
     - the wake-up figure ignored bit_valid, so a late or early valid flag passed
     - serious
     - fixed: the wakeup bench reports the first decision marked valid and counts every
       decision, packet and reset from there on that breaks the rules
     - wakeup row and wakeup_rules row, both open (design notes)
   * - S5
     - at gain 7 node B's charge can swallow the packet before pd reaches threshold
     - serious
     - the packet bench measures every packet with pd at vrst + 60 mV and prints the
       gain 7 packet there; a dark run at gain 7 is not built yet
     - packet bench; the dark run is listed in signoff/pending
