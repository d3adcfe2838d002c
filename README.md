# cunpixrow

cunpixrow is a row-readout hard macro for a SKY130 sigma-delta image sensor. It holds sixteen first-order incremental sigma-delta pixels whose photodiodes are the integrators. One StrongARM latch is split between the pixels and the row: each pixel holds the latch's input transistor M1 and a select switch M2 on the shared column line, and the reference half, the regenerating pairs and an SR latch sit once in the row. Each pixel returns charge through its own three-PMOS charge-packet DAC (M3 fill, M4 storage gate, M5 transfer), clocked like a CCD transfer. The row is scanned at 50 MHz, so each pixel is sampled every 320 ns, and a frame is 16 to 256 samples. Everything runs from 1.71 to 1.89 V on 1.8 V devices, from -20 to 85 C.

```
  bench photodiodes pd0..pd15          vrst                vthr
        |                                |                   |
  +-----v--------------------------------v---+   col, tail   +v-------------+   outp, outn  +----------+
  | pixel_row  16 x pixel (M1 M2 | M3 M4 M5) |-------------->| latch        |-------------->| sr_latch |--> q
  +-----^------------------------------------+               | (StrongARM,  |               +----------+   |
        | sel, g3, g4, g5 for each pixel                     |  ref. half)  |<-- lclk --+                  |
  +-----+-------------------+  p1 p2u p2v p2s p3,            +--------------+           |                  v
  | column_driver x16       |<-r3 r4u r4 r5, vslew -------------------------- clock_generator <-- clk  scan_sequencer
  | (gates the row lines)   |                                  gain0, enables (retimed) ^             (logic, VDDD)
  +-----^-----------^-------+                                                           |                  |
        | vm4       | sel_in, fb, rst (one of each per pixel)                           |                  |
  +-----+--------+  +<------------------------------------------------------------------+------------------+
  | level_buffer |<-- vtap -- ladder (res_high_po, taps 1..7, top = M4 replica from vrst) <-- tsel1..7 ---+
  +-----^--------+
        ibias <-- bias (constant-gm, with start-up) --> islew, the clock generator's slew reference
```

The circuits are hand-written SPICE subcircuits on the SKY130 PDK (spice/, one block a file), the scan sequencer is SystemVerilog (rtl/), and every bench is a plain ngspice deck (benches/). In the benches the sequencer runs in Icarus inside ngspice through d_cosim, and its outputs reach the row through kit standard-cell buffers on VDDD.

## Results

Every figure below comes from the clean-clone CI run of commit 9d27b07 (`bash .ci/run`, empty HOME, 8 cores). That run ended with SIGNOFF OPEN for cunpixrow, whose only failing rows, model_agreement and wakeup_rules, are listed in signoff/pending (below), with its three planted faults caught, and SIGNOFF PASS for latch and pixel_row. The view says what was simulated. "Schematic" means the blocks' schematics with estimated wire loads, with pixel_row and the latch extracted (capacitance only) wherever a bench holds them; "model" means the real-number model on parameters from block simulations at the same corner in the same run. The whole-row benches (conversion, scan, wake-up, power and the model bench's held run) run at reltol 1e-3 without device bypass, the reference of the design notes' solver convergence record. The limits are the specification's.

| row | limit | tt | ss | ff | view | status |
|---|---|---|---|---|---|---|
| latch_delay (lclk to q at 5 mV overdrive) | at most 2.5 ns, ss, extracted | | 2.01 ns | | latch and pixel_row extracted | met |
| packet_range (gain 0 over gain 7, pd held at vthr, gain static) | at least 100 | 439 | 782 | 666 | schematic | met; gain 7 read before it settles, ff at 1.71 V and 85 C missed (both listed) |
| packet_monotonic (adjacent gains not 10% apart) | 0 | 0 | 0 | 0 | schematic | met |
| gain_mismatch (σ/mean, 30 samples) | at most 1.5% | 1.49% | | | schematic | met, without margin |
| wakeup (scan cycles to the first valid decision) | at most 8 | 4.32 | 4.32 | 4.32 | schematic | met |
| powerdown_current (VDDA, entered from scanning) | at most 200 nA, ff, extracted | | | 24.4 nA | latch and pixel_row extracted, the rest schematic | met |
| active_power (VDDA) | at most 0.5 mW, tt | 0.444 mW | | | schematic | met |
| snr (one third of full scale, gain 0, 256 samples) | at least 44 dB | 54.2 dB | 50.9 dB | 54.2 dB | model | met |
| model_agreement (held pixel at mid-scale, 128 decisions) | at most 2 counts | 5 | 3 | 5 | model against schematic | open, two attempts |
| conversion (fit error, gain 0, OSR 32) | at most 1.5 counts, tt | 0.49 | | | schematic | met |
| scan (fit error, gain 1, OSR 16, second frame) | at most 1.5 counts | 0.49 | 0.46 | 0.49 | schematic | met |
| buffer_stability (phase margin) | at least 60 deg | 81.6 | 82.0 | 80.9 | schematic | met |
| clock_startup (faults) | 0 | 0 | 0 | 0 | schematic | met |
| bias_startup (settling) | at most 1000 ns | 125 ns | 173 ns | 103 ns | schematic | met |
| logic_bench (check failures) | 0 | 0 | | | RTL in Icarus around the model | met |
| logic_reset (unknown outputs after reset) | 0 | 0 | | | RTL in Icarus | met |
| flow_routing (route violations) | 0 | 0 | | | routed | met |
| flow_setup_slow, flow_setup_fast (5% derate) | at least 0 ns | 0.468, 1.314 ns | | | routed | met |
| flow_hold_slow, flow_hold_fast (5% derate) | at least 0 ns | 0.573, 0.118 ns | | | routed | met |
| scan_100mhz (stretch) | at most 1.5 counts, ss, extracted | | | | | not built |
| model_dynamic_range (stretch; the model carries the latch bench's offset, without the kickback on a floating photodiode) | at least 90 dB | 104.0 dB | 102.5 dB | 104.6 dB | model | met |

The logic and flow rows run once, with no corner. The flow times the scan sequencer with the kit's ss Liberty at 1.60 V and −40 C and its ff Liberty at 1.95 V and −40 C, because the kit has none at 1.71 or 1.89 V. q's input delay in its constraints, 18.3 ns, covers the q time measured at ss (lclk 16.1 ns after clk in the clock_start bench of this run, 2.0 ns through the latch) with 0.15 ns to spare. The sequencer runs on VDDD, so it is not part of the VDDA rows. The flow's power report at 50 MHz and OpenSTA's default switching activity gives 0.71 mW with the slow Liberty and 1.08 mW with the fast one, and its leakage is 8.6 nW with the fast Liberty and 11.8 µW with ff at 1.95 V and 100 C, the library nearest the fast corner's 85 C. The sequencer has no switched supply and no clock gate, so while clk runs in power-down its flops and clock tree keep switching on VDDD, and its VDDD current falls to its leakage only with clk stopped. The dynamic range now has a value at every corner, because g4 settles onto the gain 7 level and the gain 7 packet is no longer a fraction of its intended size (design notes, The gain 7 level). gain_mismatch's spread follows the fill of M4's channel (design notes).

The project adds rows of its own, which guard the main function against a response that is flat or squeezed, the wake-up figure against a late or early valid flag, the frame-end reset against a residue, and the ladder against two gain selects on one tap.

| row | limit | tt | ss | ff | view | status |
|---|---|---|---|---|---|---|
| conversion_slope (fitted slope against N·T/Q) | at most 10% | 1.1% | | | schematic | met |
| scan_slope | at most 10% | 3.0% | 6.1% | 1.9% | schematic | met |
| wakeup_rules (violations from the first valid decision on) | 0 | 19 | 24 | 20 | schematic | open |
| reset_residue (pd after a four-slot reset against a long one) | at most 2 mV | 0.27 mV | 1.28 mV | 0.07 mV | schematic | met |
| ladder_order (adjacent gain levels closer than a third of the mean step) | 0 | 0 | 0 | 0 | schematic | met |

The drawn blocks have configurations of their own (kind analog), whose rows are the project's because no locked limits file covers them. Both passed in the same run.

| block | checks | row | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| pixel_row (signoff/pixel_row.toml) | DRC clean, LVS match | column_wiring, at most 40 fF | 37.4 fF | 37.3 fF | 37.4 fF | SIGNOFF PASS |
| latch (signoff/latch.toml) | DRC clean, LVS match, planted layout fault caught | latch_alone_delay, at most 2.5 ns | 1.67 ns | 2.03 ns | 1.46 ns | SIGNOFF PASS |

Three planted faults are caught by cunpixrow's configuration: the bias start-up device on the wrong node (bias_startup), the ladder's gain 6 select wired to tap 5 (ladder_order), and fb driven for the pixel selected in the same slot (logic_bench). A pixel's count is its ones in a frame less half a count (datasheet, Count convention). The conversion bench's sixteen counts at tt, for photocurrents from 2% to 80% of full scale in a scrambled order, are 9.5, 16.5, 3.5, 19.5, 0.5, 12.5, 5.5, 17.5, 13.5, 2.5, 18.5, 7.5, 14.5, 4.5, 10.5 and 8.5, with a delivered packet of 16.0 fC. The packet bench holds the gain static with the row's clock running on all sixteen drivers. A PMOS pass device in each column driver takes g4 to the gain 7 level within 0.62 mV at tt and ss and 0.12 mV at ff when M3 closes, and packet_range holds at tt, ss and ff. That bench reads the second packet after the operating point, integrated from the sampled current, which has not settled at gains 5 to 7 and reads them high: repeated once a scan cycle and integrated by the solver, the gain 7 packet comes to about 0.0185 fC at tt, 0.0062 fC at ss and 0.0189 fC at ff against 0.0368, 0.0162 and 0.0288 fC in the table's run, so the ranges are larger; that bench is not in CI yet (listed, datasheet and design notes, Settled packets). Of the twelve combinations of tt, ss and ff devices, 1.71 and 1.89 V and -20 and 85 C, run outside CI with `signoff sim`, only ff at 1.71 V and 85 C misses: its gain 7 packet is -0.048 fC, because the charge that the gate edges leave on pd falls with the supply and outweighs the gain 7 channel (listed, design notes). gain_mismatch reads 1.49% on this run's set of 30 mismatch draws; other sets of 30 gave 1.35 to 1.76% and 120 samples 1.49%, so it is met without margin, and the fill's shortfall that carries it is listed. The conversion bench holds 1,225 MOSFETs, 640 of them in the sixteen column drivers. The CI run took 92.0 minutes of wall time and 669 CPU minutes on 8 cores with no other simulation on the machine, within the 100 minutes that the design budgets but three times the specification's aim of 30 minutes (listed). Every open row and every part not built yet is listed with its reason in signoff/pending, which CI prints.

## Layout

pixel_row is drawn by layout/pixel_row.tcl at a pitch of 15 um, in one row of 240 by 14.95 um. M1 and M2 come from the PDK's device generators, and M1 is drawn exactly as M1r in the latch. M5, M4 and M3 are one series stack in one diffusion strip, so nodes A and B are each one uncontacted diffusion. The latch is drawn by layout/latch.tcl in 34.3 by 47.8 um, with its cross-coupled pairs interdigitated and refcol carrying a drawn wire trimmed against the drawn column. Both scripts place the kit's own device generators and wire them with plain paint commands.

![pixel row](doc/pixel_row_layout.png)

![latch](doc/latch_layout.png)

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45 with d_cosim, Icarus Verilog, Tcl and the SKY130A PDK under `$PDK_ROOT`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

| command | what it does |
|---|---|
| `make conversion` | builds the sequencer and the generated netlists, then runs the main job: the conversion bench at tt, printing the sixteen counts and the fit error |
| `make layout` | draws pixel_row and the latch with Magic into build/layout (GDS is never committed) |
| `make plot` | draws the layout plots in doc/ from the GDS with KLayout |
| `make flow` | runs the scan sequencer through the kit's OpenROAD flow on two threads in build/flow, and prints route violations, the slack at the slow and fast corners with a 5% derate, power and leakage (8 minutes) |
| `make test` | passes the tests of the count, fit, SNR, MOSFET-count and convergence-table scripts and of the real-number model (the command that CI runs) |
| `make model-records` | characterises the row at tt once (the model bench, about 22 CPU minutes), then runs the model alone for the records that CI does not make: counts against light at every gain, SNR against light at gain 0 and the dynamic range, written to build/model_records/records.txt |
| `make figures RUN="name"` | collects the figures that the datasheet plots need from the sign-off run in build/signoff/cunpixrow into doc/plots/figures.txt |
| `make datasheet-plots` | draws the datasheet's plots in doc/ from doc/plots/figures.txt (needs matplotlib, from PyPI) |
| `make -j2 crossings` | runs each block's shortest bench at the five corner crossings of benches/crossings.toml, outside CI, and prints their figures and rows (62 CPU minutes, 31 minutes on two cores) |
| `make -j6 bias-crossings` | runs the bias_start bench at the locked corners and at every crossing of ss, tt and ff devices with 1.71 and 1.89 V and -20 and 85 C, outside CI, and prints the settling of each release (about 8 CPU minutes) |
| `make -j3 convergence` | runs the held deck at tt, conversion at tt and scan at ff at the reference solver setting and at the candidates of HELD_SETTINGS and ROW_SETTINGS, one folder a run under build/convergence/runs, outside CI, and prints their counts, fit and slope errors, packets and CPU against the reference's (the design notes, Solver convergence) |
| `bash .ci/run` | CI: builds from source, runs `make test` and `signoff run` on every configuration in signoff/ |

The configuration is signoff/cunpixrow.toml. It includes signoff/cunpixrow.limits.toml, the locked rows and corners, and adds the benches and the project's own rows. A bench can be run alone while designing, for example `signoff sim signoff/cunpixrow.toml latch --corner tt`.

## Layout of the repository

| folder | holds |
|---|---|
| spice/ | one leaf block a file, and analog_row.spice, which wires them with estimated wire loads where the row is not drawn |
| benches/ | ngspice decks, one a row or a few, with their post scripts and the co-simulation wrapper |
| rtl/ | scan_sequencer.sv |
| tb/ | the sequencer's testbench around the row model, its reset test, and run.tcl, which runs both |
| flow/ | configuration, constraints and run script of the sequencer's OpenROAD flow |
| model/ | the real-number model, its testbench with the sequencer, and the characterisation command that the model bench runs |
| scripts/ | the count, fit, SNR and MOSFET-count scripts (product code) and the generators of the repetitive netlists |
| layout/ | the Magic scripts that draw pixel_row and the latch, and the plot script |
| signoff/ | cunpixrow.toml, the copied lock, pending (the list of open items), and pixel_row.toml and latch.toml for the drawn blocks |
| doc/ | datasheet, design review, design notes, the plots and their script (doc/plots.py, with the collected figures in doc/plots/) |
| tests/ | tests of the scripts, their cases, and the planted faults |

Netlists that repeat one line sixteen times (spice/pixel_row.spice, spice/analog_row.spice, benches/row_bench.spice, benches/sequencer_io.spice and benches/sequencer_cosim.sv) are generated by the Tcl scripts in scripts/ and committed; CI regenerates them and fails if they differ.
