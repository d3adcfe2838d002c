.subckt nand a b y vdd vss
xn1 y a s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn2 s b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xc y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
