* ladder: m4 replica from vrst, res_high_po taps, one-hot tap select
.subckt ladder tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 enable vtap vrst vdda vss

* replica and resistor string
xm1 tap7 tap7 vrst vrst sky130_fd_pr__pfet_01v8_lvt w=400 l=2 m=3 ad=116 as=116 pd=800.58 ps=800.58 $ m4 length, well at its source for a top tap near the gain 7 level
xr7 tap7 tap6 vss sky130_fd_pr__res_high_po w=0.35 l=198 $ segment lengths set the gain steps
xr6 tap6 tap5 vss sky130_fd_pr__res_high_po w=0.35 l=179
xr5 tap5 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=179
xr4 tap4 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=181
xr3 tap3 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=223
xr2 tap2 tap1 vss sky130_fd_pr__res_high_po w=0.35 l=278
xr1 tap1 bottom vss sky130_fd_pr__res_high_po w=0.35 l=467
xm2 bottom enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ladder switch, ron well below the string

* tap select
xi1n tb1 tsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ select inverter, long for leakage
xi1p tb1 tsel1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ select inverter, long for leakage
xs1n tap1 tsel1 vtap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gate load only, long for leakage
xs1p tap1 tb1 vtap vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gate load only, long for leakage
xi2n tb2 tsel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p tb2 tsel2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2n tap2 tsel2 vtap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2p tap2 tb2 vtap vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3n tb3 tsel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p tb3 tsel3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3n tap3 tsel3 vtap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3p tap3 tb3 vtap vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4n tb4 tsel4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4p tb4 tsel4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4n tap4 tsel4 vtap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4p tap4 tb4 vtap vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi5n tb5 tsel5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi5p tb5 tsel5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs5n tap5 tsel5 vtap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs5p tap5 tb5 vtap vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi6n tb6 tsel6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi6p tb6 tsel6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs6n tap6 tsel6 vtap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs6p tap6 tb6 vtap vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi7n tb7 tsel7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi7p tb7 tsel7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs7n tap7 tsel7 vtap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs7p tap7 tb7 vtap vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
