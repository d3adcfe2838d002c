* pixel: latch input M1, select M2, charge-packet DAC M3 M4 M5
* Nodes A and B are each one uncontacted diffusion shared by two gates, as drawn in
* layout/pixel_row.tcl, because their capacitance is refilled to vrst in every fill and taken
* back from pd in the transfer.
.subckt pixel pd col tail sel vrst g3 g4 g5 vdda vss
xm1 d1 pd tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch input, matches m1r
xm2 col sel d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ select, small drain on col
xm3 vrst g3 na vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.30625 pd=3.58 ps=2.325 $ fill settles in 3 ns at ss
xm4 nb g4 na vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.26575 as=0.30625 pd=2.325 ps=2.325 $ 4 um2 for matching, long l keeps nodes a and b small against the packet
xm5 pd g5 nb vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.26575 pd=1.42 ps=2.325 $ minimum, sets the turn-off step on pd
.ends
