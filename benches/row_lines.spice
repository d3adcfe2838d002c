* clock generator and its row lines as one driver at the far end sees them
* Each line has four 60 um segments of metal1 and, at each segment end, the gates of four
* other column drivers (three at the far end, where the driver under test sits).

.subckt row_line in out gate=1.5f
r1 in n1 25
c1 n1 0 {10f + 4*gate}
r2 n1 n2 25
c2 n2 0 {10f + 4*gate}
r3 n2 n3 25
c3 n3 0 {10f + 4*gate}
r4 n3 out 25
c4 out 0 {10f + 3*gate}
.ends

.subckt row_lines clk lclk_enable phase_enable gain0 islew lclk p1 p2u p2v p2s p3 r3 r4u r4 r5 vslew vdda vss
xclock clk lclk_enable phase_enable gain0 islew lclk_out p1_out p2u_out p2v_out p2s_out p3_out
+ r3_out r4u_out r4_out r5_out vslew_out vdda vss clock_generator
xp1 p1_out p1 row_line gate=1.5f
xp2u p2u_out p2u row_line gate=1.5f
xp2v p2v_out p2v row_line gate=3.4f
xp2s p2s_out p2s row_line gate=1.5f
xp3 p3_out p3 row_line gate=1.5f
xr3 r3_out r3 row_line gate=1.5f
xr4u r4u_out r4u row_line gate=1.5f
xr4 r4_out r4 row_line gate=1.5f
xr5 r5_out r5 row_line gate=1.5f
xvslew vslew_out vslew row_line gate=60f
rlclk lclk_out lclk 20
clclk lclk 0 60f
.ends
