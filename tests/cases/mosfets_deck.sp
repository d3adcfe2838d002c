mosfet count case: two inverters, a nand from an included file and one primitive mosfet
.include mosfets_cells.spice
.subckt inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.15
.ends
x1 in mid vdd 0 inverter
x2 mid out vdd 0 inverter $ second stage
x3 out mid y vdd 0 nand
m4 y in 0 0 nmos_primitive
* xcomment a b inverter
r1 y 0 1k
