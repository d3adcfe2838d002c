packet_max: gain 0 packet of one event into pd

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* schedule
* pd is held at vrst until one slot before the packet, which is the third slot.
.param slot = 20n
.param t0 = 10n
.param tp = {t0 + 2*slot}
.param edge = 0.2n
.param vrst_level = 1.30
.csparam slot = {slot}
.csparam tp = {tp}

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
rvrst_row vrst vrst_pixel 192
cvrst_row vrst_pixel 0 24f

* clocks
xclock clk lclk_enable phase_enable lclk_out p1_out p2_out p3_out vdda 0 clock_generator
rp1_1 p1_out p1_1 25
cp1_1 p1_1 0 10f
rp1_2 p1_1 p1_2 25
cp1_2 p1_2 0 10f
rp1_3 p1_2 p1_3 25
cp1_3 p1_3 0 10f
rp1_4 p1_3 p1_4 25
cp1_4 p1_4 0 10f
rp2_1 p2_out p2_1 25
cp2_1 p2_1 0 10f
rp2_2 p2_1 p2_2 25
cp2_2 p2_2 0 10f
rp2_3 p2_2 p2_3 25
cp2_3 p2_3 0 10f
rp2_4 p2_3 p2_4 25
cp2_4 p2_4 0 10f
rp3_1 p3_out p3_1 25
cp3_1 p3_1 0 10f
rp3_2 p3_1 p3_2 25
cp3_2 p3_2 0 10f
rp3_3 p3_2 p3_3 25
cp3_3 p3_3 0 10f
rp3_4 p3_3 p3_4 25
cp3_4 p3_4 0 10f
rlclk lclk_out lclk 20
clclk lclk 0 10f
xclatch lclk 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ latch tail and precharge gates

* other drivers on the phase lines, 2 fF each
xcp1_1 p1_1 0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ four drivers
xcp1_2 p1_2 0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ four drivers
xcp1_3 p1_3 0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ four drivers
xcp1_4 p1_4 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ three drivers
xcp2_1 p2_1 0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ four drivers
xcp2_2 p2_2 0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ four drivers
xcp2_3 p2_3 0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ four drivers
xcp2_4 p2_4 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ three drivers
xcp3_1 p3_1 0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ four drivers
xcp3_2 p3_2 0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ four drivers
xcp3_3 p3_3 0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ four drivers
xcp3_4 p3_4 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ three drivers

* vm4 with the buffer off at gain 0, left on its decoupling
rvm4 vm4 0 1meg
xcvm4 vm4 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ buffer decoupling, about 5 pF

* driver at the far end of the row lines
xdriver sel_in fb rst gain0 p1_4 p2_4 p3_4 vm4 sel g3 g4 g5 vdda 0 column_driver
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
xphotodiode 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=130 perim=46 $ about 115 fF at 1.3 V

* pd hold, opens one slot before the packet
.model holdswitch sw vt={vdd/2} vh=0.1 ron=1k roff=1t
vhold hold 0 {vrst_level}
shold pd hold hold_on 0 holdswitch
vhold_on hold_on 0 pwl(0 {vdd} {tp-slot} {vdd} {tp-slot+100p} 0)

* trapezoidal ringing falsifies the integrated charge, so gear is used
.option method=gear reltol=1e-3 chgtol=1e-16

.control
save i(vcharge)
tran 0.1n 71n
let b = tp + slot
let charge = 0
meas tran charge integ i(vcharge) from=$&tp to=$&b
let charge_fc = 1e15*charge
print charge_fc
.endc
.end
