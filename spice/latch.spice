* latch: strongarm latch, reference half and shared tail
.subckt latch col tail vthr lclk outp outn vdda vss

* tail
xtail1 tail lclk tailmid vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stacked pair, wide for a fast tail fall
xtail2 tailmid lclk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stack and l=0.25 cut leakage at ff

* reference input, same devices as the pixel
* The reference gate is given the photodiode's impedance so that it takes the same
* kickback from m1r as pd takes from m1, which would otherwise add a large upward offset.
xrg vthr vthrg vss sky130_fd_pr__res_high_po w=0.35 l=9.8 $ 10 kohm, kick settles within a slot
xcg vthrg vss sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3 $ 107 fF, with m1r gate matches the kickback on pd
xm1r d1r vthrg tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of pixel m1
xm2r refcol vdda d1r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of pixel m2, always on

* dummy column load
* The fifteen off selects sit on tail so that their leakage and junctions follow the real column.
xdm0 refcol vss tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off m2 drain
xdm1 refcol vss tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off m2 drain
xdm2 refcol vss tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off m2 drain
xdm3 refcol vss tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off m2 drain
xdm4 refcol vss tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off m2 drain
xdm5 refcol vss tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off m2 drain
xdm6 refcol vss tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off m2 drain
xdm7 refcol vss tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off m2 drain
xdm8 refcol vss tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off m2 drain
xdm9 refcol vss tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off m2 drain
xdm10 refcol vss tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off m2 drain
xdm11 refcol vss tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off m2 drain
xdm12 refcol vss tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off m2 drain
xdm13 refcol vss tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off m2 drain
xdm14 refcol vss tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off m2 drain
* refcol also carries a drawn column wire, about 100 um of 1 um metal2 over a metal1
* plane on vss that extracts to the column's 24 fF. It is in the extracted netlist only.

* regeneration
xnp outp outn refcol vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast regeneration, small output load
xnn outn outp col vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast regeneration, small output load
xpp outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the high side
xpn outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the high side

* precharge
xcp outp lclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small output node
xcn outn lclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small output node
xcc col lclk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores 40 fF column in 1 ns
xcr refcol lclk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches column precharge
* The tail is precharged too. Left to the input devices' subthreshold current it held the
* previous slot's pd and shifted the threshold by more than 5 mV.
xct tail lclk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail and 16 sources in 2 ns
.ends
