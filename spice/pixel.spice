* pixel: latch input M1, select M2, charge-packet DAC M3 M4 M5
.subckt pixel pd col tail sel vrst g3 g4 g5 vdda vss
xm1 d1 pd tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2 col sel d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 vrst g3 na vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 nb g4 na vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 pd g5 nb vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
