* sr_latch: nand pair holding the decision through precharge
.subckt sr_latch outp outn q qb vdda vss

* set side
xpq1 q outp vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt for power-down leakage
xpq2 q qb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt for power-down leakage
xnq1 q qb nq vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.3 for leakage, drives buffer load
* The latch output drives the bottom device of each stack. Its channel then sits at vss
* whatever the stored state, so both latch outputs see the same gate capacitance and the
* stored decision cannot bias the next one.
xnq2 nq outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.3 for leakage, drives buffer load

* reset side
xpb1 qb outn vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the set side
xpb2 qb q vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the set side
xnb1 qb q nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the set side
xnb2 nb outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the set side
.ends
