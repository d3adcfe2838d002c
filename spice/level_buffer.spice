* level_buffer: unity-gain buffer from the ladder tap onto vm4, ibias is sunk by the bias block
.subckt level_buffer vin vm4 ibias enable vdda vss

* bias mirror
xm1 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes 2 uA, low overdrive
xm2 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA tail, headroom above the top tap
xm3 vm4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=140 l=0.5 ad=40.6 as=40.6 pd=280.58 ps=280.58 $ about 50 uA, output gm clears a packet kick within a slot

* input stage
xm4 n1 vin tail vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, well at vdda lifts the tail for a 0.1 V input
xm5 n2 vm4 tail vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm4
xm6 n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ load diode, low vgs for a 0.1 V input
xm7 n1 n2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xm6

* output stage and compensation
xm8 vm4 n1 vss vss sky130_fd_pr__nfet_01v8 w=420 l=0.5 ad=121.8 as=121.8 pd=840.58 ps=840.58 $ 35 times xm7, as xm3 is to xm1, for zero offset
xrz n1 nz vss sky130_fd_pr__res_high_po w=0.35 l=3.2 $ about 3 kohm, just past 1/gm of xm8, a larger one leaves more undershoot after a kick
xcc nz vm4 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, a faster loop overshoots the kick recovery
xcl vm4 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ about 5 pF decoupling

* enable
xm9 enb enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ enable inverter, long for leakage
xm10 enb enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ enable inverter, long for leakage
xm11 ibias enable vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias gate, opens so ibias stops
xm12 ibias enb vbp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias gate, pmos half
xm13 vbp enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ turns the pmos sources off
xm14 n1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ turns xm8 off
.ends
