column driver with one pixel, the clock generator and fifteen idle drivers on the row lines

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* clock and sequencer outputs through kit buffers, slot k starts at 5 + 20k ns
vclk clk_src 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0) r=5n
xbclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
ven en_src 0 {vdd}
xben en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_1
vsel sel_src 0 pwl(0 0 26.3n 0 26.4n {vdd} 46.3n {vdd} 46.4n 0 106.3n 0 106.4n {vdd} 126.3n {vdd} 126.4n 0)
vfb fb_src 0 pwl(0 0 26.3n 0 26.4n {vdd} 46.3n {vdd} 46.4n 0 66.3n 0 66.4n {vdd} 86.3n {vdd} 86.4n 0 106.3n 0 106.4n {vdd} 126.3n {vdd} 126.4n 0 146.3n 0 146.4n {vdd} 166.3n {vdd} 166.4n 0)
vrst rst_src 0 pwl(0 0 86.3n 0 86.4n {vdd} 106.3n {vdd} 106.4n 0)
vgain gain_src 0 pwl(0 0 6.3n 0 6.4n {vdd} 46.3n {vdd} 46.4n 0)
xbsel sel_src 0 0 vddd vddd sel_in sky130_fd_sc_hd__buf_1
xbfb fb_src 0 0 vddd vddd fb sky130_fd_sc_hd__buf_1
xbrst rst_src 0 0 vddd vddd rst sky130_fd_sc_hd__buf_1
xbgain gain_src 0 0 vddd vddd gain0 sky130_fd_sc_hd__buf_1
xblow 0 0 0 vddd vddd low sky130_fd_sc_hd__buf_1

* bias for the slew reference
xbias en ibias islew vdda 0 bias
rbias vdda ibias 10k
.nodeset v(xbias.vng)=0.5 v(xbias.vpg)=0.9

xclock clk en en gain0 islew lclk p1 p2u p2v p2s p3 r3 r4u r4 r5 vslew vdda 0 clock_generator
rlclk lclk lclkl 100
clclk lclkl 0 66f

* vm4 from the level buffer's output impedance and its decoupling capacitor
* the upper level is the gain 7 tap, 0.87 V at ss, 1.05 V at tt and 1.24 V at ff (ladder bench)
.param vm4top = {1.047 + 2.06*(vdd - 1.8)}
vvm4 vm4_src 0 pwl(0 0.5 88n 0.5 90n {vm4top} 128n {vm4top} 130n 0.1)
rvm4 vm4_src vm4 1k
xcvm4 vm4 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vkick vm4 vm4d 0

* the row lines and sixteen drivers, the last one under test at the far end with three idle ones
.include benches/row_lines.spice
xcolumns p1 p2u p2v p2s p3 r3 r4u r4 r5 vslew vm4d
+ low low low low low low low low low low low low low low low sel_in
+ low low low low low low low low low low low low low low low fb
+ low low low low low low low low low low low low low low low rst
+ isel0 isel1 isel2 isel3 isel4 isel5 isel6 isel7 isel8 isel9 isel10 isel11 isel12 isel13 isel14 sel
+ ig3_0 ig3_1 ig3_2 ig3_3 ig3_4 ig3_5 ig3_6 ig3_7 ig3_8 ig3_9 ig3_10 ig3_11 ig3_12 ig3_13 ig3_14 g3
+ ig4_0 ig4_1 ig4_2 ig4_3 ig4_4 ig4_5 ig4_6 ig4_7 ig4_8 ig4_9 ig4_10 ig4_11 ig4_12 ig4_13 ig4_14 g4
+ ig5_0 ig5_1 ig5_2 ig5_3 ig5_4 ig5_5 ig5_6 ig5_7 ig5_8 ig5_9 ig5_10 ig5_11 ig5_12 ig5_13 ig5_14 g5
+ vdda 0 column_drivers
cig4_0 ig4_0 0 38f
cig4_1 ig4_1 0 38f
cig4_2 ig4_2 0 38f
cig4_3 ig4_3 0 38f
cig4_4 ig4_4 0 38f
cig4_5 ig4_5 0 38f
cig4_6 ig4_6 0 38f
cig4_7 ig4_7 0 38f
cig4_8 ig4_8 0 38f
cig4_9 ig4_9 0 38f
cig4_10 ig4_10 0 38f
cig4_11 ig4_11 0 38f
cig4_12 ig4_12 0 38f
cig4_13 ig4_13 0 38f
cig4_14 ig4_14 0 38f

* local wire and one pixel, pd held at vthr behind 1 kOhm
rsel sel sell 20
csel sell 0 2f
rg3 g3 g3l 20
cg3 g3l 0 2f
rg4 g4 g4l 20
cg4 g4l 0 5f
rg5 g5 g5l 20
cg5 g5l 0 2f
vvrst vrst_src 0 1.3
rvrst vrst_src vrst 200
rcol vdda col 5k
rtail tail 0 5k
xpix pdp col tail sell vrst g3l g4l g5l vdda 0 pixel
vcharge pdp pd 0
xpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
vthr thr 0 1.33
rhold thr pd 1k

.save v(vdda) v(xcolumns.p1_4) v(xcolumns.p2u_4) v(xcolumns.p2v_4) v(xcolumns.p2s_4) v(xcolumns.p3_4) v(xcolumns.r3_4) v(xcolumns.r4_4) v(xcolumns.r5_4) v(g3l) v(g4l) v(g5l) v(sell) v(vm4) i(vkick) i(vcharge)

.control
tran 50p 170n

let vsup = vdda[0]
let vh = 0.5*vsup
set vhs = "$&vh"
let cutoff = 0.556 + 1.84*(vsup - 1.71)

* gain 0 packet in slot 1, vm4 at 0.5 v in slot 3, reset in slot 4
meas tran tp1 when v(xcolumns.p1_4)=$vhs rise=1 from=25n to=45n
meas tran tp3 when v(xcolumns.p3_4)=$vhs rise=1 from=25n to=45n
meas tran tr4 when v(xcolumns.r4_4)=$vhs rise=1 from=85n to=105n
meas tran tr5 when v(xcolumns.r5_4)=$vhs rise=1 from=85n to=105n
let ta = tp1 + 1e-9
let tb = tp3 + 0.5e-9
let tc = tr5 + 1e-9
* g4 is released on the edge that opens M5, so its gain 0 level is read just before p3 rises
let td = tp3 - 0.3e-9
meas tran g3_low find v(g3l) at=ta
meas tran g5_low find v(g5l) at=tb
meas tran g4_reset find v(g4l) at=tc
meas tran g4_gain0 find v(g4l) at=td
meas tran g3_reset find v(g3l) at=tc
meas tran g5_reset find v(g5l) at=tc
meas tran g3_high find v(g3l) at=64n
meas tran g5_high find v(g5l) at=64n
meas tran g4_high find v(g4l) at=64n
meas tran sel_high find v(sell) at=44n
meas tran sel_low find v(sell) at=64n

* g4 rise in the gain 0 packet, from p2u's fall at the column to m4's cut-off
meas tran tpu when v(xcolumns.p2u_4)=$vhs fall=1 from=25n to=45n
meas tran tcut when v(g4l)=$&cutoff rise=1 from=25n to=45n
meas tran tp3f when v(xcolumns.p3_4)=$vhs fall=1 from=25n to=45n
meas tran g4_p3 find v(g4l) at=tp3f
let g4_rise_ns = 1e9*(tcut - tpu)
let g4_slew_v_ns = 1e-9*cutoff/(tcut - tpu)
let p3_margin_v = g4_p3 - cutoff

* g4 rise at the end of the reset, against r3's fall
meas tran tr3f when v(xcolumns.r3_4)=$vhs fall=1 from=85n to=105n
meas tran tr5f when v(xcolumns.r5_4)=$vhs fall=1 from=85n to=105n
meas tran tcutr when v(g4l)=$&cutoff rise=1 from=85n to=105n
meas tran g4_r3 find v(g4l) at=tr3f
meas tran g5_r4 find v(g5l) at=tcutr
let r3_margin_v = g4_r3 - cutoff
let r5_window_ns = 1e9*(tr5f - tr5)

* g4 against vm4 when p1 falls, at 0.5 v, the upper level and 0.1 v
meas tran t1 when v(xcolumns.p1_4)=$vhs fall=1 from=65n to=85n
meas tran t5 when v(xcolumns.p1_4)=$vhs fall=1 from=105n to=125n
meas tran t7 when v(xcolumns.p1_4)=$vhs fall=1 from=145n to=165n
meas tran e1 find v(g4l) at=t1
meas tran m1 find v(vm4) at=t1
meas tran e5 find v(g4l) at=t5
meas tran m5 find v(vm4) at=t5
meas tran e7 find v(g4l) at=t7
meas tran m7 find v(vm4) at=t7
let err_mv = 1000*abs(e1 - m1)
if 1000*abs(e5 - m5) > err_mv
  let err_mv = 1000*abs(e5 - m5)
end
if 1000*abs(e7 - m7) > err_mv
  let err_mv = 1000*abs(e7 - m7)
end

* idle slot holds every gate at vdda
meas tran idle3 min v(g3l) from=128n to=145n
meas tran idle4 min v(g4l) from=128n to=145n
meas tran idle5 min v(g5l) from=128n to=145n
let idle_min = idle3
if idle4 < idle_min
  let idle_min = idle4
end
if idle5 < idle_min
  let idle_min = idle5
end

* packets into pd held at vthr, and the kick of the gain 0.5 v packet on vm4
meas tran q0 integ i(vcharge) from=25n to=45n
meas tran qv integ i(vcharge) from=65n to=85n
meas tran qidle integ i(vcharge) from=45n to=65n
meas tran qk integ i(vkick) from=65n to=85n
let packet_gain0_fc = 1e15*(q0 - qidle)
let packet_vm4_fc = 1e15*(qv - qidle)
let vm4_kick_fc = -1e15*qk

let v = vsup
let passes = 0
if g3_low < 0.05
  let passes = passes + 1
end
if g3_high > v - 0.05
  let passes = passes + 1
end
if g5_low < 0.05
  let passes = passes + 1
end
if g5_high > v - 0.05
  let passes = passes + 1
end
if g4_high > v - 0.05
  let passes = passes + 1
end
if g4_reset < 0.05
  let passes = passes + 1
end
if g4_gain0 < 0.05
  let passes = passes + 1
end
if g3_reset < 0.05
  let passes = passes + 1
end
if g5_reset < 0.05
  let passes = passes + 1
end
if g5_r4 > v - 0.05
  let passes = passes + 1
end
if err_mv < 2
  let passes = passes + 1
end
if idle_min > v - 0.05
  let passes = passes + 1
end
if sel_high > v - 0.05
  let passes = passes + 1
end
if sel_low < 0.05
  let passes = passes + 1
end
if p3_margin_v > 0.2
  let passes = passes + 1
end
if r3_margin_v > 0.2
  let passes = passes + 1
end
echo "g4_rise_ns = $&g4_rise_ns"
echo "g4_slew_v_ns = $&g4_slew_v_ns"
echo "p3_margin_v = $&p3_margin_v"
echo "r3_margin_v = $&r3_margin_v"
echo "r5_window_ns = $&r5_window_ns"
echo "g4_vm4_error_mv = $&err_mv"
echo "idle_min_v = $&idle_min"
echo "packet_gain0_fc = $&packet_gain0_fc"
echo "packet_vm4_fc = $&packet_vm4_fc"
echo "vm4_kick_fc = $&vm4_kick_fc"
echo "passes = $&passes"
echo "checks = 16"
.endc
.end
