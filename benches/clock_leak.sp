power-down leakage of the clock generator and sixteen drivers

vddd vddd 0 {vdd}
vddcg vdda 0 {vdd}
vddcol vdda_col 0 {vdd}

* clock keeps running, enables and driver inputs low
vclk clk_src 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0) r=5n
xbclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
xblow 0 0 0 vddd vddd low sky130_fd_sc_hd__buf_1

* slew reference off, on its own supply
vddbias vdda_bias 0 {vdd}
xbias low ibias islew vdda_bias 0 bias
rbias vdda_bias ibias 10k

xdut clk low low low islew lclk p1 p2u p2v p2s p3 r3 r4u r4 r5 vslew vdda 0 clock_generator

* row lines, 240 um in four pieces
rp1_0 p1 p1_0 25
cp1_0 p1_0 0 10f
rp1_1 p1_0 p1_1 25
cp1_1 p1_1 0 10f
rp1_2 p1_1 p1_2 25
cp1_2 p1_2 0 10f
rp1_3 p1_2 p1_3 25
cp1_3 p1_3 0 10f
rp2u_0 p2u p2u_0 25
cp2u_0 p2u_0 0 10f
rp2u_1 p2u_0 p2u_1 25
cp2u_1 p2u_1 0 10f
rp2u_2 p2u_1 p2u_2 25
cp2u_2 p2u_2 0 10f
rp2u_3 p2u_2 p2u_3 25
cp2u_3 p2u_3 0 10f
rp2v_0 p2v p2v_0 25
cp2v_0 p2v_0 0 10f
rp2v_1 p2v_0 p2v_1 25
cp2v_1 p2v_1 0 10f
rp2v_2 p2v_1 p2v_2 25
cp2v_2 p2v_2 0 10f
rp2v_3 p2v_2 p2v_3 25
cp2v_3 p2v_3 0 10f
rp2s_0 p2s p2s_0 25
cp2s_0 p2s_0 0 10f
rp2s_1 p2s_0 p2s_1 25
cp2s_1 p2s_1 0 10f
rp2s_2 p2s_1 p2s_2 25
cp2s_2 p2s_2 0 10f
rp2s_3 p2s_2 p2s_3 25
cp2s_3 p2s_3 0 10f
rp3_0 p3 p3_0 25
cp3_0 p3_0 0 10f
rp3_1 p3_0 p3_1 25
cp3_1 p3_1 0 10f
rp3_2 p3_1 p3_2 25
cp3_2 p3_2 0 10f
rp3_3 p3_2 p3_3 25
cp3_3 p3_3 0 10f
rr3_0 r3 r3_0 25
cr3_0 r3_0 0 10f
rr3_1 r3_0 r3_1 25
cr3_1 r3_1 0 10f
rr3_2 r3_1 r3_2 25
cr3_2 r3_2 0 10f
rr3_3 r3_2 r3_3 25
cr3_3 r3_3 0 10f
rr4u_0 r4u r4u_0 25
cr4u_0 r4u_0 0 10f
rr4u_1 r4u_0 r4u_1 25
cr4u_1 r4u_1 0 10f
rr4u_2 r4u_1 r4u_2 25
cr4u_2 r4u_2 0 10f
rr4u_3 r4u_2 r4u_3 25
cr4u_3 r4u_3 0 10f
rr4_0 r4 r4_0 25
cr4_0 r4_0 0 10f
rr4_1 r4_0 r4_1 25
cr4_1 r4_1 0 10f
rr4_2 r4_1 r4_2 25
cr4_2 r4_2 0 10f
rr4_3 r4_2 r4_3 25
cr4_3 r4_3 0 10f
rr5_0 r5 r5_0 25
cr5_0 r5_0 0 10f
rr5_1 r5_0 r5_1 25
cr5_1 r5_1 0 10f
rr5_2 r5_1 r5_2 25
cr5_2 r5_2 0 10f
rr5_3 r5_2 r5_3 25
cr5_3 r5_3 0 10f
rvslew_0 vslew vslew_0 25
cvslew_0 vslew_0 0 10f
rvslew_1 vslew_0 vslew_1 25
cvslew_1 vslew_1 0 10f
rvslew_2 vslew_1 vslew_2 25
cvslew_2 vslew_2 0 10f
rvslew_3 vslew_2 vslew_3 25
cvslew_3 vslew_3 0 10f
rlclk_0 lclk lclk_0 25
clclk_0 lclk_0 0 10f
rlclk_1 lclk_0 lclk_1 25
clclk_1 lclk_1 0 10f
rlclk_2 lclk_1 lclk_2 25
clclk_2 lclk_2 0 10f
rlclk_3 lclk_2 lclk_3 25
clclk_3 lclk_3 0 10f
xtail tailn lclk_3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rtailn tailn 0 1k
clatch lclk_3 0 20f

* vm4 line with the level buffer off
rvm4 vm4 0 100k
xcvm4 vm4 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* sixteen columns with gate loads, pixels left out because their leakage is their own
xcol0 low low low p1_0 p2u_0 p2v_0 p2s_0 p3_0 r3_0 r4u_0 r4_0 r5_0 vslew_0 vm4 sel0 g3_0 g4_0 g5_0 vdda_col 0 column_driver
csel0 sel0 0 3.5f
cg3_0 g3_0 0 3.5f
cg4_0 g4_0 0 36f
cg5_0 g5_0 0 3.5f
xcol1 low low low p1_0 p2u_0 p2v_0 p2s_0 p3_0 r3_0 r4u_0 r4_0 r5_0 vslew_0 vm4 sel1 g3_1 g4_1 g5_1 vdda_col 0 column_driver
csel1 sel1 0 3.5f
cg3_1 g3_1 0 3.5f
cg4_1 g4_1 0 36f
cg5_1 g5_1 0 3.5f
xcol2 low low low p1_0 p2u_0 p2v_0 p2s_0 p3_0 r3_0 r4u_0 r4_0 r5_0 vslew_0 vm4 sel2 g3_2 g4_2 g5_2 vdda_col 0 column_driver
csel2 sel2 0 3.5f
cg3_2 g3_2 0 3.5f
cg4_2 g4_2 0 36f
cg5_2 g5_2 0 3.5f
xcol3 low low low p1_0 p2u_0 p2v_0 p2s_0 p3_0 r3_0 r4u_0 r4_0 r5_0 vslew_0 vm4 sel3 g3_3 g4_3 g5_3 vdda_col 0 column_driver
csel3 sel3 0 3.5f
cg3_3 g3_3 0 3.5f
cg4_3 g4_3 0 36f
cg5_3 g5_3 0 3.5f
xcol4 low low low p1_1 p2u_1 p2v_1 p2s_1 p3_1 r3_1 r4u_1 r4_1 r5_1 vslew_1 vm4 sel4 g3_4 g4_4 g5_4 vdda_col 0 column_driver
csel4 sel4 0 3.5f
cg3_4 g3_4 0 3.5f
cg4_4 g4_4 0 36f
cg5_4 g5_4 0 3.5f
xcol5 low low low p1_1 p2u_1 p2v_1 p2s_1 p3_1 r3_1 r4u_1 r4_1 r5_1 vslew_1 vm4 sel5 g3_5 g4_5 g5_5 vdda_col 0 column_driver
csel5 sel5 0 3.5f
cg3_5 g3_5 0 3.5f
cg4_5 g4_5 0 36f
cg5_5 g5_5 0 3.5f
xcol6 low low low p1_1 p2u_1 p2v_1 p2s_1 p3_1 r3_1 r4u_1 r4_1 r5_1 vslew_1 vm4 sel6 g3_6 g4_6 g5_6 vdda_col 0 column_driver
csel6 sel6 0 3.5f
cg3_6 g3_6 0 3.5f
cg4_6 g4_6 0 36f
cg5_6 g5_6 0 3.5f
xcol7 low low low p1_1 p2u_1 p2v_1 p2s_1 p3_1 r3_1 r4u_1 r4_1 r5_1 vslew_1 vm4 sel7 g3_7 g4_7 g5_7 vdda_col 0 column_driver
csel7 sel7 0 3.5f
cg3_7 g3_7 0 3.5f
cg4_7 g4_7 0 36f
cg5_7 g5_7 0 3.5f
xcol8 low low low p1_2 p2u_2 p2v_2 p2s_2 p3_2 r3_2 r4u_2 r4_2 r5_2 vslew_2 vm4 sel8 g3_8 g4_8 g5_8 vdda_col 0 column_driver
csel8 sel8 0 3.5f
cg3_8 g3_8 0 3.5f
cg4_8 g4_8 0 36f
cg5_8 g5_8 0 3.5f
xcol9 low low low p1_2 p2u_2 p2v_2 p2s_2 p3_2 r3_2 r4u_2 r4_2 r5_2 vslew_2 vm4 sel9 g3_9 g4_9 g5_9 vdda_col 0 column_driver
csel9 sel9 0 3.5f
cg3_9 g3_9 0 3.5f
cg4_9 g4_9 0 36f
cg5_9 g5_9 0 3.5f
xcol10 low low low p1_2 p2u_2 p2v_2 p2s_2 p3_2 r3_2 r4u_2 r4_2 r5_2 vslew_2 vm4 sel10 g3_10 g4_10 g5_10 vdda_col 0 column_driver
csel10 sel10 0 3.5f
cg3_10 g3_10 0 3.5f
cg4_10 g4_10 0 36f
cg5_10 g5_10 0 3.5f
xcol11 low low low p1_2 p2u_2 p2v_2 p2s_2 p3_2 r3_2 r4u_2 r4_2 r5_2 vslew_2 vm4 sel11 g3_11 g4_11 g5_11 vdda_col 0 column_driver
csel11 sel11 0 3.5f
cg3_11 g3_11 0 3.5f
cg4_11 g4_11 0 36f
cg5_11 g5_11 0 3.5f
xcol12 low low low p1_3 p2u_3 p2v_3 p2s_3 p3_3 r3_3 r4u_3 r4_3 r5_3 vslew_3 vm4 sel12 g3_12 g4_12 g5_12 vdda_col 0 column_driver
csel12 sel12 0 3.5f
cg3_12 g3_12 0 3.5f
cg4_12 g4_12 0 36f
cg5_12 g5_12 0 3.5f
xcol13 low low low p1_3 p2u_3 p2v_3 p2s_3 p3_3 r3_3 r4u_3 r4_3 r5_3 vslew_3 vm4 sel13 g3_13 g4_13 g5_13 vdda_col 0 column_driver
csel13 sel13 0 3.5f
cg3_13 g3_13 0 3.5f
cg4_13 g4_13 0 36f
cg5_13 g5_13 0 3.5f
xcol14 low low low p1_3 p2u_3 p2v_3 p2s_3 p3_3 r3_3 r4u_3 r4_3 r5_3 vslew_3 vm4 sel14 g3_14 g4_14 g5_14 vdda_col 0 column_driver
csel14 sel14 0 3.5f
cg3_14 g3_14 0 3.5f
cg4_14 g4_14 0 36f
cg5_14 g5_14 0 3.5f
xcol15 low low low p1_3 p2u_3 p2v_3 p2s_3 p3_3 r3_3 r4u_3 r4_3 r5_3 vslew_3 vm4 sel15 g3_15 g4_15 g5_15 vdda_col 0 column_driver
csel15 sel15 0 3.5f
cg3_15 g3_15 0 3.5f
cg4_15 g4_15 0 36f
cg5_15 g5_15 0 3.5f

.save i(vddcg) i(vddcol)

.control
tran 0.5n 205n
meas tran icg avg i(vddcg) from=45n to=205n
meas tran icol avg i(vddcol) from=45n to=205n
let clock_leak_na = -1e9*icg
let driver_leak_na = -1e9*icol
let leak_na = clock_leak_na + driver_leak_na
echo "clock_leak_na = $&clock_leak_na"
echo "driver_leak_na = $&driver_leak_na"
echo "leak_na = $&leak_na"
.endc
.end
