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
     - gain 0 at tt: M4 as pfet_01v8 has \|Vtp\| of about 1.1 V, leaving 0.1 V of overdrive
       and a 1.7 fC packet with 3.5% mismatch
     - serious
     - M3 to M5 are pfet_01v8_lvt, vrst is 1.30 V, M4 is 4 um by 1 um; \|Vtp\| measured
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
     - vthr = vrst + 30 mV in the first cut, vrst + 20 mV since the review of that cut (V3)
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
     - fixed in the count convention: a frame's count is its ones less half a count, in
       scripts/count.tcl for the conversion and scan benches and in scripts/snr.tcl
     - tests of both scripts (make test); snr row on the model bench (52.8, 40.2 and
       54.2 dB at tt, ss and ff in the CI run of 2e0687e, open at ss)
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

Review of the first transistor cut
----------------------------------

The first cut was reviewed with its netlists, benches, notes and the packet bench's
waveforms at tt, and the revised plan was reviewed once more. The status column says what
this revision of the row does about each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or status
     - covered by
   * - C1
     - tt, pd held at 1.30, 1.33 and 1.36 V: the gain 7 packet is 0.022, -0.021 and
       -0.080 fC, so the small packets vanish at the level where they are requested
     - serious
     - packets measured with pd at vthr and one gain 0 step lower; C_x made small by a
       2 um long M4 with minimum shared diffusions; vthr at vrst + 20 mV (design notes,
       DAC operating point)
     - packet bench at every corner, printing C_x at gains 0, 3 and 7
   * - C2
     - tt, gain 0: g4 rises in 0.3 ns, node A takes half of the channel, rises to 2.1 V
       and returns it to vrst
     - serious
     - g4 rises at a slew set by a bias current while M5 is on; p3 ends from a replica of
       that ramp
     - packet bench (node A's highest voltage, V_A - V_B when p3 falls, the gain 0 packet
       against Cox·W·L·(vrst - \|Vtp\|)); driver bench
   * - C3
     - tt, gain 0: the fill ends 7 mV short of vrst when M3 opens
     - serious
     - M3 opens before g4 falls and is 1.5/0.35 um
     - packet bench (node A against vrst when M3 closes); packet_max bench
   * - C4
     - tt, wake-up bench: a reset leaves pd 30 mV above vrst
     - serious
     - reset windows r3, r4u, r4 and r5 release M5 first, then g4 with M3 on, then M3
     - reset bench at every corner (reset_residue row)
   * - C5
     - 2,050 MOSFETs and 6 CPU-minutes per simulated microsecond; a CI run timed out
     - serious
     - ordering moved into the clock generator; each column driver is 31 MOSFETs
     - MOSFET count printed by every whole-row bench; CPU times in the design notes
   * - C6
     - ss and ff: the wake-up bench stops about 90 ns after release
     - serious
     - see V4; the bench runs without node shunts
     - wakeup bench at every corner
   * - C7
     - ff: the scan light, set from the ss packet, spans only 0 to 4 counts
     - serious
     - the scan bench measures the gain 1 packet on a probe pixel in the wake-up wait of
       the same run and sets the light from it
     - scan row and scan_slope row at every corner
   * - C8
     - the power-down bench never enters power-down from operation
     - minor
     - the bench scans for two scan cycles, enters power-down with clk running, and
       averages VDDA from 0.5 us after entry over 1 us
     - powerdown row at ff
   * - V1
     - ss: a frame-end reset through three small devices needs about 30 ns, more than a
       slot, and no bench ran one
     - serious
     - rst is a level held over several slots (RESET_SLOTS = 5, four settle at ss); the
       scan bench fits the second frame, which starts from a frame-end reset
     - reset bench at every corner; scan bench
   * - V2
     - ss: complete transfer and the rest of the slot sum to about 26 ns
     - serious
     - the g4 ramp is current-set and p3 ends from its replica; lclk rises 12.5 ns after
       clk at ss
     - clock_start bench (every interval and the time left after the latch)
   * - V3
     - ss: no vthr - vrst meets both the gain 7 rule and 100:1
     - serious
     - vthr = vrst + 20 mV with C_x near 1.3 fF at gain 7; the ladder's replica still
       puts gain 7 too high at ss (open)
     - packet bench at every corner
   * - V4
     - the wake-up wait runs lclk with floating M1 drains
     - serious
     - lclk_enable rises only at the end of the wait, and every pixel is selected during
       it. The clock generator still pulses lclk in the wait, because the enable holds
       only one side of its lclk latch; the fix is run and held back (design notes)
     - wakeup bench at every corner; open at ss (signoff/pending)
   * - V5
     - the device and CPU budget does not close with 48-device drivers
     - minor
     - mode-specific row lines (p2v at gains 1 to 7, p2s at gain 0, reset windows), so
       the driver is 31 MOSFETs
     - MOSFET counts and CPU times in the design notes

Review of the drawn row
-----------------------

The drawn row, its model, the sequencer's bench and flow and the datasheet were reviewed with
the gain 0 packet bench rerun and its nodes written out. A second reviewer read the revised
plan. The findings below are the ones that the row's transfer, slot timing, solver setting
and bench photodiode answer. The kickback, SNR and dynamic-range findings of the same review
(D3, D5, D8, W3, W4) are carried by the model and are listed in signoff/pending until they are
built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - gain 0 packet at every corner: M5 closed with g4 at 0.90 to 1.24 V and node B 130 to
       190 mV above pd, the rest of the channel went onto node A (up to 2.06 V), 61% of the
       channel arrived and the packet followed the ramp's position
     - serious
     - g4 ramps from M5's opening and each column pulls it hard to VDDA once it is about
       0.3 V past M4's cut-off; p3 ends from a replica of a column's g4 with its slew device,
       load, trip and hard pull, so M5 closes with g4 within 0.1 V of VDDA
     - packet bench (g4, B - pd and the time at VDDA when M5 closes, at every corner);
       packet_max (the same over 30 samples); gain_mismatch
   * - D2
     - ss: the 5 ns budget from q to the capture edge forced M5 to close mid-transfer
     - serious
     - the slot is summed at ss and ff; q's input delay in the flow's SDC is the measured ss
       q time (lclk 16.0 ns, latch 2.0 ns) plus 0.3 ns, 18.3 ns; lclk's set stays open from
       clk's fall to the next slot, so a late trip at ss still sets it
     - clock_start (every interval at each corner); flow_setup_slow
   * - D4
     - held mode: lclk rose 0.27 to 0.61 ns after M5 closed
     - serious
     - lclk rises on tap i, at least 1 ns after p3 falls at ff; pd floats once M5 is closed
     - clock_start (lclk_gap_ns at every corner)
   * - D6
     - the thirteen slew units of a column were one instance with m=13, one mismatch draw
     - serious
     - each slew mirror is one device of the units' total area, and the reference diode and
       the replica use the same device, so all sit in one model width bin
     - packet_max at tt over 30 samples
   * - D7
     - no whole-row figure was shown to converge in the time step (reltol 1e-2 with bypass)
     - serious
     - no cheaper setting kept every count of scan at ff, so the whole-row benches run at
       the reference, reltol 1e-3 without bypass; a run at reltol 5e-4 with chgtol 1e-16
       gives the same held count and conversion figures within 0.01 counts, with two
       conversion counts one lower; its scan run was stopped unfinished (listed)
     - make convergence, recorded in the design notes
   * - W1
     - a p3 window from delay stages cannot track a ramp set by a current
     - serious
     - p3 ends a short tap after the replica's trip; the replica lags a column by about
       1.8 ns at every corner, which scales with the ramp
     - clock_start; packet and packet_max (time at VDDA before M5 closes)
   * - W2
     - 364 CPU minutes cannot fit 45 minutes on 8 cores
     - serious
     - longest rows first in the locked file; the budget is 100 minutes of wall time on
       8 cores with no bench over 100 CPU minutes at tt
     - CPU time of every bench and the CI wall time in the design notes
   * - W5
     - the wake-up bench stopped at ss where the kit diode's sidewall charge steps at 0.1 V
       forward
     - serious
     - every bench's photodiode has all of its capacitance in the area (131.88 um², no
       perimeter)
     - wakeup and wakeup_rules at every corner; photodiode_cv bench
   * - B1
     - after 100 ns of power-down from running the bias stays at zero current at tt and ss
     - serious
     - st held at VSS through power-down by xm13, and the enable kick delayed by one
       inverter so that it lands after xm13 lets go
     - bias_start (three releases), make bias-crossings and wakeup from scanning
   * - B2
     - the gain 7 packet is negative at ff on the row's own drivers, gain static
     - serious
     - a PMOS pass device to vm4 behind a NAND of fb and p2v in each column driver; ff,
       1.71 V and 85 C stays negative (listed)
     - packet at every corner and crossing
   * - B3
     - the packet bench read an unsettled second packet and integrated sampled current,
       overstating gains 5 to 7
     - serious
     - packets once a scan cycle until two agree within 2%, charge integrated by the solver;
       not yet in CI
     - listed (packet_settled)
