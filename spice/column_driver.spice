.subckt column_driver sel_in fb rst p1 p2u p2v p2s p3 r3 r4u r4 r5 vslew vm4 sel g3 g4 g5 vdda vss

* select buffer
xms1 selb sel_in vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l, low leakage
xms2 selb sel_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in power-down, long l
xms3 sel selb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ m2 gate and wire
xms4 sel selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on in power-down

* g3 = !(fb p1 + rst r3)
xm3a g3 fb j3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack, pixel gate is 2 ff
xm3b j3 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on row line
xm3c g3 rst k3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xm3d k3 r3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on row line
xm3e h3 fb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series
xm3f h3 p1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on row line
xm3g g3 rst h3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series
xm3h g3 r3 h3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on row line

* g5 = !(fb p3 + rst r5)
xm5a g5 fb j5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack, pixel gate is 2 ff
xm5b j5 p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on row line
xm5c g5 rst k5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
xm5d k5 r5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on row line
xm5e h5 fb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series
xm5f h5 p3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on row line
xm5g g5 rst h5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series
xm5h g5 r5 h5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on row line

* g4 to vss at gain 0 and in reset
xm4a g4 fb j4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ m4 gate about 38 ff to vss within 1 ns
xm4b j4 p2s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ m4 gate about 38 ff to vss within 1 ns
xm4c g4 rst k4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ m4 gate about 38 ff to vss within 1 ns
xm4d k4 r4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ m4 gate about 38 ff to vss within 1 ns

* g4 to vm4 at gains 1 to 7
* xm4e sits in an isolated p-well (deep n-well at VDDA) tied to its source i4: with its body at
* VSS and its source near the gain 7 level it had about 0.1 V of overdrive, and g4 was 0.6 V short
* of vm4 when M3 closed. xm4f keeps its body at VSS: a well at vm4 forward-biases into i4 whenever
* g4 and i4 go to VSS (gain 0), and a well at i4 into vm4 while i4 follows g4 up in the transfer.
* The ramp charges i4 and its well through xm4e, which the slew current and the replica allow for.
xm4e g4 fb i4 i4 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ own isolated p-well at its source, no body effect, so it passes the gain 7 level (1.24 v at ff)
xm4f i4 p2v vm4 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um settles g4 to the gain 7 level in the fill, both at 8 um slowed the ramp by 9%
c4e i4 vdda 10f $ xm4e's p-well to its deep n-well at vdda, about 25 um2 of pw2dn at 0.39 ff/um2

* g4 to vm4 through a pmos as well
* The NMOS pair has its source near the gain 7 level, which rises when hot (1.10 V at ss and
* 1.24 V at ff, 85 C), so with p2v at VDDA it ran in weak inversion and g4 was still well
* above vm4 when M3 closed (0.36 V at ff). A PMOS behind a local NAND of fb and p2v passes that level with
* its full gate drive, and the pair still takes g4 to the low levels of gains 1 to 5.
xm4p pg4 fb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, minimum
xm4q pg4 p2v vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, minimum load on row line
xm4r pg4 p2v t4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ next to the output, so p2v's edge only discharges pg4
xm4s t4 fb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, off in power-down
xm4t g4 pg4 vm4 vdda sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 3.5 kohm near the gain 7 level at ss and 85 c, hvt so that the idle columns leak pa into vm4

* g4 rise at a set slew
xm4g u4 rst vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 25 mv at 10 ua keeps the mirror in step
xm4h u4 r4u vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 25 mv at 10 ua, minimum load on row line
xm4i s4 fb u4 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, s4 leaks into g4 while g4 sits on vm4
xm4j s4 p2u u4 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, s4 leaks into g4 while g4 sits on vm4
xm4k g4 vslew s4 vdda sky130_fd_pr__pfet_01v8 w=6.5 l=0.25 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ the reference diode's size at 1:1, one device so that its spread is drawn once, about 0.2 v/ns into the 50 ff of g4 at ss

* hard pull once m4 is past cut-off
* The channel is empty about 0.3 V past M4's cut-off, so g4 is taken the rest of the way to VDDA
* by a switch instead of the slew, and the transfer can close early.
xm4l kick g4 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trip tracks m4's threshold
xm4m kick g4 foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, skews the trip high
xm4o foot p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off outside the transfer, so the lvt inverter leaks into nothing in power-down
xm4n g4 kick s4 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ g4 to vdda in about 0.5 ns
.ends
