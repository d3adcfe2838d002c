packet_max: gain 0 packet of one event into pd

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* schedule
* pd is held at vthr until one slot before the packet, which comes once the bias has
* started and vslew has settled.
.param slot = 20n
.param t0 = 10n
.param tp = {t0 + 8*slot}
.param edge = 0.2n
.param vrst_level = 1.30
.param vthr_level = 1.32
.csparam slot = {slot}
.csparam tp = {tp}
.csparam tstop = {tp + slot + 1n}
.csparam vhalf = {vdd/2}
.csparam vdd = {vdd}

* clock enables, static once up
ven_clock clock_enable_s 0 pwl(0 0 2n 0 2.1n {vdd})
ren_lclk clock_enable_s lclk_enable 1k
ren_phase clock_enable_s phase_enable 1k

* clock
vclk clk_s 0 pulse(0 {vdd} {t0} 100p 100p {slot/2 - 100p} {slot})
xbclk clk_s 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* driver inputs, changed just after clk rises
vfb fb_s 0 pwl(0 0 {tp+edge} 0 {tp+edge+100p} {vdd} {tp+slot+edge} {vdd} {tp+slot+edge+100p} 0)
vrst_in rst_s 0 0
vsel_in sel_s 0 0
vgain0 gain0_s 0 {vdd}
xbfb fb_s 0 0 vddd vddd fb sky130_fd_sc_hd__buf_2
xbrst rst_s 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
xbsel sel_s 0 0 vddd vddd sel_in sky130_fd_sc_hd__buf_2
xbgain0 gain0_s 0 0 vddd vddd gain0 sky130_fd_sc_hd__buf_2

* reset line
vvrst vrst_s 0 {vrst_level}
rvrst vrst_s vrst 200
xcvrst vrst 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF
* row wire to the far pixel
rvrst_row vrst vrst_pixel 30
cvrst_row vrst_pixel 0 24f

* clocks, row lines and the bias that sets g4's slew
ven_analog analog_enable_s 0 pwl(0 0 1n 0 1.1n {vdd})
ren_analog analog_enable_s analog_enable 1k
xbias analog_enable ibias islew vdda 0 bias
rbias vdda ibias 10k $ the level buffer's bias input, off at gain 0
.include benches/row_lines.spice
xlines clk lclk_enable phase_enable gain0 islew lclk p1 p2u p2v p2s p3 r3 r4u r4 r5 vslew vdda 0 row_lines
xclatch lclk 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ latch tail and precharge gates

* vm4 with the buffer off at gain 0, left on its decoupling
rvm4 vm4 0 1meg
xcvm4 vm4 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ buffer decoupling, about 5 pF

* driver at the far end of the row lines
xdriver sel_in fb rst p1 p2u p2v p2s p3 r3 r4u r4 r5 vslew vm4 sel g3 g4 g5 vdda 0 column_driver
rsel sel sel_l 20
csel sel_l 0 2f
rg3 g3 g3_l 20
cg3 g3_l 0 2f
rg4 g4 g4_l 20
cg4 g4_l 0 2f
rg5 g5 g5_l 20
cg5 g5_l 0 2f

* pixel, latch in precharge
xpixel pd_pixel col tail sel_l vrst_pixel g3_l g4_l g5_l vdda 0 pixel
rcol vdda col 5k
rtail vdda tail 5k

* photodiode, no light
vcharge pd_pixel pd 0
xphotodiode 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0 $ about 115 fF at 1.3 V

* pd hold, opens one slot before the packet
.model holdswitch sw vt={vdd/2} vh=0.1 ron=1k roff=1t
vhold hold 0 {vthr_level}
shold pd hold hold_on 0 holdswitch
vhold_on hold_on 0 pwl(0 {vdd} {tp-slot} {vdd} {tp-slot+100p} 0)

* trapezoidal ringing falsifies the integrated charge, so gear is used
.option method=gear reltol=1e-3 chgtol=1e-16

.control
save i(vcharge) v(xpixel.na) v(xpixel.nb) v(g3_l) v(g4_l) v(g5_l) v(vrst_pixel) v(pd)
tran 1n $&tstop
let b = tp + slot
let charge = 0
meas tran charge integ i(vcharge) from=$&tp to=$&b
let charge_fc = 1e15*charge

* where the spread comes from: nodes a and b just before M5 opens, g4 and node b just before it closes
let vopen = vdd - 0.2
meas tran t_open when v(g5_l)=$&vopen fall=1 from=$&tp to=$&b
meas tran t_end when v(g5_l)=0.2 rise=1 from=$&tp to=$&b
let t_before = t_end - 0.3n
let vnear = vdd - 0.1
* from M5's opening, because g4 also dips and recovers when fb rises at the slot's start
meas tran t_high when v(g4_l)=$&vnear rise=1 from=$&t_open to=$&b
meas tran a_filled find v(xpixel.na) at=t_open
meas tran b_filled find v(xpixel.nb) at=t_open
meas tran vrst_filled find v(vrst_pixel) at=t_open
meas tran b_end find v(xpixel.nb) at=t_before
meas tran pd_end find v(pd) at=t_before
meas tran g4_end find v(g4_l) at=t_end
let fill_error_mv = 1e3*(a_filled - vrst_filled)
let fill_error_b_mv = 1e3*(b_filled - vrst_filled)
let b_pd_end_mv = 1e3*(b_end - pd_end)
let g4_close_v = g4_end
let g4_high_ns = 1e9*(t_end - t_high)
print charge_fc fill_error_mv fill_error_b_mv b_pd_end_mv g4_close_v g4_high_ns
.endc
.end
