* bias: constant-gm reference, ibias sinks about 2 uA from the level_buffer and islew about 32 uA from the clock_generator
.subckt bias enable ibias islew vdda vss

* beta multiplier
xm1 vng vng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit device, long for matching
xm2 vpg vng nr vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units wide, sets ln(4) across r
xm3 vng vpg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror, long for matching
xm4 vpg vpg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
xr nr vss vss sky130_fd_pr__res_high_po w=0.35 l=36 $ sets about 2 uA at tt

* output, sunk from the buffer
xm5 ibias vng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xm1, 1:1

* slew reference, sunk from the clock generator
xm12 islew vng vss vss sky130_fd_pr__nfet_01v8 w=21 l=1 ad=6.09 as=6.09 pd=44.58 ps=44.58 $ about 16 times xm1's current, about 32 ua, the current of one column's ramp; l of 1 um keeps vng's load at or below that of the former 39 um2, so the bias starts as fast

* start-up, idle once vng is up
xm6 vpg st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick current, long for leakage
xm7 st vng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears the kick once running
xc1 vdda st sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ kick on a supply ramp
xc2 enk st sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ kick on enable rising, from the delayed enable, so it lands after xm13 lets st go

* power-down
xm8 enb enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ enable inverter, long for leakage
xm9 enb enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ enable inverter, long for leakage
xm10 vng enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the nmos gates off
xm11 vpg enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the pmos gates off

* start-up reset: st starts every release from VSS
xm13 st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds st at VSS through power-down, clears enk's falling kick
xm14 enk enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second inverter, enable delayed past enb's fall
xm15 enk enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives xc2's 50 fF within a few ns
.ends
