column driver with one pixel and the vm4 line

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* clock and sequencer outputs through kit buffers
vclk clk_src 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0) r=5n
xbclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
ven en_src 0 pwl(0 0 0.1n {vdd})
xben en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_1
vsel sel_src 0 pwl(0 0 26.3n 0 26.4n {vdd} 86.3n {vdd} 86.4n 0 106.3n 0 106.4n {vdd} 126.3n {vdd} 126.4n 0 146.3n 0 146.4n {vdd} 166.3n {vdd} 166.4n 0)
vfb fb_src 0 pwl(0 0 26.3n 0 26.4n {vdd} 46.3n {vdd} 46.4n 0 66.3n 0 66.4n {vdd} 86.3n {vdd} 86.4n 0 106.3n 0 106.4n {vdd} 126.3n {vdd} 126.4n 0 146.3n 0 146.4n {vdd} 166.3n {vdd} 166.4n 0)
vrst rst_src 0 pwl(0 0 46.3n 0 46.4n {vdd} 66.3n {vdd} 66.4n 0)
vgain gain_src 0 pwl(0 0 66.3n 0 66.4n {vdd} 86.3n {vdd} 86.4n 0)
xbsel sel_src 0 0 vddd vddd sel_in sky130_fd_sc_hd__buf_1
xbfb fb_src 0 0 vddd vddd fb sky130_fd_sc_hd__buf_1
xbrst rst_src 0 0 vddd vddd rst sky130_fd_sc_hd__buf_1
xbgain gain_src 0 0 vddd vddd gain0 sky130_fd_sc_hd__buf_1

* phases from the clock generator, row lines with fifteen other drivers as 2 ff each
xclk clk en en lclk p1a p2a p3a vdda 0 clock_generator
rp1 p1a p1 100
rp2 p2a p2 100
rp3 p3a p3 100
cp1 p1 0 70f
cp2 p2 0 70f
cp3 p3 0 70f
rlclk lclk lclkl 100
clclk lclkl 0 66f

* vm4 from the level buffer output impedance and its decoupling capacitor
* upper level is m4's cut-off, vrst less |vtp|, which is 0.56 v at ss and 0.89 v at ff
.param vm4top = {0.556 + 1.84*(vdd - 1.71)}
vvm4 vm4_src 0 pwl(0 0.5 88n 0.5 90n {vm4top} 128n {vm4top} 130n 0.1)
rvm4 vm4_src vm4 1k
xcvm4 vm4 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vkick vm4 vm4d 0

xdut sel_in fb rst gain0 p1 p2 p3 vm4d sel g3 g4 g5 vdda 0 column_driver

* local wire and one pixel
rsel sel sell 20
csel sell 0 2f
rg3 g3 g3l 20
cg3 g3l 0 2f
rg4 g4 g4l 20
cg4 g4l 0 2f
rg5 g5 g5l 20
cg5 g5l 0 2f
vvrst vrst_src 0 1.3
rvrst vrst_src vrst 200
rcol vdda col 5k
rtail tail 0 5k
xpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=130 perim=46
xpix pd col tail sell vrst g3l g4l g5l vdda 0 pixel

.save v(vdda) v(p1) v(p2) v(p3) v(g3l) v(g4l) v(g5l) v(sell) v(vm4) i(vkick)

.control
tran 50p 185n

* settled levels, slot k starts at 5 + 20k ns
meas tran tp1 when v(p1)=0.9 rise=1 from=25n to=45n
meas tran tp3 when v(p3)=0.9 rise=1 from=25n to=45n
meas tran tp2 when v(p2)=0.9 rise=1 from=45n to=65n
let ta = tp1 + 1.5e-9
let tb = tp3 + 1.5e-9
let tc = tp2 + 3e-9
let td = tp2 + 23e-9
meas tran g3_low find v(g3l) at=ta
meas tran g5_low find v(g5l) at=tb
meas tran g4_rst find v(g4l) at=tc
meas tran g4_gain0 find v(g4l) at=td
meas tran g3_high find v(g3l) at=43n
meas tran g5_high find v(g5l) at=43n
meas tran g4_high find v(g4l) at=43n
meas tran sel_high find v(sell) at=83n
meas tran sel_low find v(sell) at=103n
meas tran vsup find v(vdda) at=43n

* g4 against vm4 when p1 falls, at 0.5 v, the upper level and 0.1 v
let e1 = 1
let m1 = 0
let e5 = 1
let m5 = 0
let e7 = 1
let m7 = 0
meas tran t1 when v(p1)=0.9 fall=1 from=25n to=45n
meas tran t5 when v(p1)=0.9 fall=1 from=105n to=125n
meas tran t7 when v(p1)=0.9 fall=1 from=145n to=165n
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
meas tran idle3 min v(g3l) from=88n to=105n
meas tran idle4 min v(g4l) from=88n to=105n
meas tran idle5 min v(g5l) from=88n to=105n
let idle_min = idle3
if idle4 < idle_min
  let idle_min = idle4
end
if idle5 < idle_min
  let idle_min = idle5
end

* charge that one packet pushes into vm4
meas tran qk integ i(vkick) from=25n to=45n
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
if g4_rst < 0.05
  let passes = passes + 1
end
if g4_gain0 < 0.05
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
echo "g3_low_v = $&g3_low"
echo "g3_high_v = $&g3_high"
echo "g5_low_v = $&g5_low"
echo "g5_high_v = $&g5_high"
echo "g4_high_v = $&g4_high"
echo "g4_reset_low_v = $&g4_rst"
echo "g4_gain0_low_v = $&g4_gain0"
echo "g4_vm4_error_mv = $&err_mv"
echo "idle_min_v = $&idle_min"
echo "vm4_kick_fc = $&vm4_kick_fc"
echo "passes = $&passes"
echo "checks = 11"
.endc
.end
