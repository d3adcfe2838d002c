# cunpixrow

cunpixrow is a row-readout hard macro for a SKY130 sigma-delta image sensor. It holds sixteen first-order incremental sigma-delta pixels whose photodiodes are the integrators. One StrongARM latch is split between the pixels and the row: each pixel holds the latch's input transistor M1 and a select switch M2 on the shared column line, and the reference half, the regenerating pairs and an SR latch sit once in the row. Each pixel returns charge through its own three-PMOS charge-packet DAC (M3 fill, M4 storage gate, M5 transfer), clocked like a CCD transfer. The row is scanned at 50 MHz, so each pixel is sampled every 320 ns, and a frame is 16 to 256 samples. Everything runs from 1.71 to 1.89 V on 1.8 V devices, from -20 to 85 C.

```
  bench photodiodes pd0..pd15          vrst                vthr
        |                                |                   |
  +-----v--------------------------------v---+   col, tail   +v-------------+   outp, outn  +----------+
  | pixel_row  16 x pixel (M1 M2 | M3 M4 M5) |-------------->| latch        |-------------->| sr_latch |--> q
  +-----^------------------------------------+               | (StrongARM,  |               +----------+   |
        | sel, g3, g4, g5 for each pixel                     |  ref. half)  |<-- lclk --+                  |
  +-----+-------------------+   p1 p2 p3                     +--------------+           |                  v
  | column_driver x16       |<--------------------------------------------- clock_generator <-- clk   scan_sequencer
  +-----^-----------^-------+                                          enables (retimed) ^           (logic, VDDD)
        | vm4       | sel_in, fb, rst (one of each per pixel), gain0                      |               |
  +-----+--------+  +<--------------------------------------------------------------------+---------------+
  | level_buffer |<-- vtap -- ladder (res_high_po, taps 1..7, top = M4 replica from vrst) <-- tsel1..7 --+
  +-----^--------+
        ibias <-- bias (constant-gm, with start-up)
```

The circuits are hand-written SPICE subcircuits on the SKY130 PDK (spice/, one block a file), the scan sequencer is SystemVerilog (rtl/), and every bench is a plain ngspice deck (benches/). In the benches the sequencer runs in Icarus inside ngspice through d_cosim, and its outputs reach the row through kit standard-cell buffers on VDDD.

## Results

The figures below come from the sign-off run of `bash .ci/run` on a clean clone of the commit before the last one, which differs from it only in signoff/pending and the documents (75.8 minutes of wall time on 8 cores). Every figure is simulated on the schematic with estimated wire loads. Nothing is extracted yet, and the model is not built yet. The limits are the specification's.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| latch_delay (lclk to q at 5 mV overdrive) | at most 2.5 ns, ss, extracted | | 1.20 ns | | met on the schematic; extraction open |
| packet_range (gain 0 over gain 7) | at least 100 | 0 | 0 | 0 | open: gain 5 to 7 packets vanish with pd at vrst + 60 mV |
| packet_monotonic (reversals) | 0 | 1 | 2 | 0 | open, same cause |
| gain_mismatch (σ/mean, 30 samples) | at most 1.5% | 2.21% | | | open |
| wakeup (scan cycles to the first valid decision) | at most 8 | 4.25 | not measured | not measured | open: the bench does not converge at ss and ff |
| powerdown_current (VDDA) | at most 200 nA, ff, extracted | | | 10.8 nA | met on the schematic; extraction open |
| active_power (VDDA) | at most 0.5 mW, tt | 0.239 mW | | | met |
| snr | at least 44 dB, model | | | | not built |
| model_agreement | at most 2 counts | | | | not built |
| conversion (fit error, gain 0, OSR 32) | at most 1.5 counts, tt | 0.29 | | | met |
| scan (fit error, gain 1, OSR 16) | at most 1.5 counts | 0.53 | 0.45 | 0.50 | met |
| buffer_stability (phase margin) | at least 60 deg | 82.3 | 82.7 | 81.8 | met |
| clock_startup (faults) | 0 | 0 | 0 | 0 | met |
| bias_startup (settling) | at most 1000 ns | 77 ns | 110 ns | 62 ns | met |
| logic_bench, logic_reset | 0 | | | | not built |
| flow_routing, flow slack rows | 0, at least 0 ns | | | | not built |
| scan_100mhz (stretch) | at most 1.5 counts, ss, extracted | | | | not built |
| model_dynamic_range (stretch) | at least 90 dB | | | | not built |

The project adds three rows of its own, which guard the main function against a response that is flat or squeezed and the wake-up figure against a late or early valid flag.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| conversion_slope (fitted slope against N·T/Q) | at most 10% | 3.2% | | | met |
| scan_slope | at most 10% | 14.6% | 2.8% | 39% | open |
| wakeup_rules (violations from the first valid decision on) | 0 | 17 | not measured | not measured | open |

The conversion bench's sixteen counts at tt, for photocurrents from 2% to 80% of full scale in a scrambled order, are 11, 19, 4, 23, 1, 14, 7, 20, 16, 2, 22, 8, 17, 5, 13 and 10, with a delivered packet of 14.1 fC. Every open row and every part not built yet is listed with its reason in signoff/pending, which CI prints. The last line of that run was SIGNOFF FAIL, because scan_slope had not been listed yet; with the list as committed, every failing item of the run is on it.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45 with d_cosim, Icarus Verilog, Tcl and the SKY130A PDK under `$PDK_ROOT`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

| command | what it does |
|---|---|
| `make conversion` | builds the sequencer and the generated netlists, then runs the main job: the conversion bench at tt, printing the sixteen counts and the fit error |
| `make test` | passes the tests of the count and fit scripts (the command that CI runs) |
| `bash .ci/run` | CI: builds from source, runs `make test` and `signoff run` on every configuration in signoff/ |

The configuration is signoff/cunpixrow.toml. It includes signoff/cunpixrow.limits.toml, the locked rows and corners, and adds the benches and the project's own rows. A bench can be run alone while designing, for example `signoff sim signoff/cunpixrow.toml latch --corner tt`.

## Layout of the repository

| folder | holds |
|---|---|
| spice/ | one leaf block a file, and analog_row.spice, which wires them with estimated wire loads |
| benches/ | ngspice decks, one a row or a few, with their post scripts and the co-simulation wrapper |
| rtl/ | scan_sequencer.sv |
| scripts/ | the count and fit scripts (product code) and the generators of the repetitive netlists |
| signoff/ | cunpixrow.toml, the copied lock and pending, the list of open items |
| doc/ | datasheet, design review, design notes |
| tests/ | tests of the scripts, their cases, and the planted faults |

Netlists that repeat one line sixteen times (spice/pixel_row.spice, spice/analog_row.spice, benches/row_bench.spice, benches/sequencer_io.spice and benches/sequencer_cosim.sv) are generated by the Tcl scripts in scripts/ and committed; CI regenerates them and fails if they differ.
