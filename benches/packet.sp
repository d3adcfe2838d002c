packet: charge of one packet into pd at gains 0 to 7, through the buffer and the column driver

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* schedule
* Gain k is set just after the clock edge at sk and measured in the slot from pkk.
* The clock runs for the two slots before each packet and the one after it, and pauses
* while the buffer settles. Idle slots move no charge onto vm4 or pd.
* pd is held at a level until one slot before each packet: at vthr, and one gain 0 step
* below it, whose difference gives C_x. The gain 0 packet comes once the bias and vslew
* have settled (about 200 ns at ss), because the slew and the replica follow islew.
.param slot = 20n
.param t0 = 20n
.param settle_first = 1500n
.param settle = 600n
.param s1 = {t0 + 12*slot}
.param pk0 = {s1 - slot}
.param pk1 = {s1 + settle_first}
.param pk2 = {pk1 + slot + settle}
.param pk3 = {pk2 + slot + settle}
.param pk4 = {pk3 + slot + settle}
.param pk5 = {pk4 + slot + settle}
.param pk6 = {pk5 + slot + settle}
.param pk7 = {pk6 + slot + settle}
.param s2 = {pk1 + slot}
.param s3 = {pk2 + slot}
.param s4 = {pk3 + slot}
.param s5 = {pk4 + slot}
.param s6 = {pk5 + slot}
.param s7 = {pk6 + slot}
.param s8 = {pk7 + slot}
.param edge = 0.2n
.param high = {slot/2}
.param vrst_level = 1.30
.param vthr_level = 1.32
.param cox = 8.2m
.csparam vrst_level = {vrst_level}
.csparam vthr_level = {vthr_level}
.csparam cox = {cox}
.csparam vdd = {vdd}
.csparam slot = {slot}
.csparam pk0 = {pk0}
.csparam pk1 = {pk1}
.csparam pk2 = {pk2}
.csparam pk3 = {pk3}
.csparam pk4 = {pk4}
.csparam pk5 = {pk5}
.csparam pk6 = {pk6}
.csparam pk7 = {pk7}
.csparam tstop = {s8 + 1n}

* enables, static once up
ven_analog analog_enable_s 0 pwl(0 0 2n 0 2.1n {vdd})
ren_analog analog_enable_s analog_enable 1k
ven_clock clock_enable_s 0 pwl(0 0 5n 0 5.1n {vdd})
ren_lclk clock_enable_s lclk_enable 1k
ren_phase clock_enable_s phase_enable 1k

* clock, runs around each packet
vclk clk_s 0 pwl(0 0
+ {t0} 0 {t0+100p} {vdd} {t0+high} {vdd} {t0+high+100p} 0
+ {t0+slot} 0 {t0+slot+100p} {vdd} {t0+slot+high} {vdd} {t0+slot+high+100p} 0
+ {pk0-slot} 0 {pk0-slot+100p} {vdd} {pk0-slot+high} {vdd} {pk0-slot+high+100p} 0
+ {pk0} 0 {pk0+100p} {vdd} {pk0+high} {vdd} {pk0+high+100p} 0
+ {s1} 0 {s1+100p} {vdd} {s1+high} {vdd} {s1+high+100p} 0
+ {pk1-slot} 0 {pk1-slot+100p} {vdd} {pk1-slot+high} {vdd} {pk1-slot+high+100p} 0
+ {pk1} 0 {pk1+100p} {vdd} {pk1+high} {vdd} {pk1+high+100p} 0
+ {s2} 0 {s2+100p} {vdd} {s2+high} {vdd} {s2+high+100p} 0
+ {pk2-slot} 0 {pk2-slot+100p} {vdd} {pk2-slot+high} {vdd} {pk2-slot+high+100p} 0
+ {pk2} 0 {pk2+100p} {vdd} {pk2+high} {vdd} {pk2+high+100p} 0
+ {s3} 0 {s3+100p} {vdd} {s3+high} {vdd} {s3+high+100p} 0
+ {pk3-slot} 0 {pk3-slot+100p} {vdd} {pk3-slot+high} {vdd} {pk3-slot+high+100p} 0
+ {pk3} 0 {pk3+100p} {vdd} {pk3+high} {vdd} {pk3+high+100p} 0
+ {s4} 0 {s4+100p} {vdd} {s4+high} {vdd} {s4+high+100p} 0
+ {pk4-slot} 0 {pk4-slot+100p} {vdd} {pk4-slot+high} {vdd} {pk4-slot+high+100p} 0
+ {pk4} 0 {pk4+100p} {vdd} {pk4+high} {vdd} {pk4+high+100p} 0
+ {s5} 0 {s5+100p} {vdd} {s5+high} {vdd} {s5+high+100p} 0
+ {pk5-slot} 0 {pk5-slot+100p} {vdd} {pk5-slot+high} {vdd} {pk5-slot+high+100p} 0
+ {pk5} 0 {pk5+100p} {vdd} {pk5+high} {vdd} {pk5+high+100p} 0
+ {s6} 0 {s6+100p} {vdd} {s6+high} {vdd} {s6+high+100p} 0
+ {pk6-slot} 0 {pk6-slot+100p} {vdd} {pk6-slot+high} {vdd} {pk6-slot+high+100p} 0
+ {pk6} 0 {pk6+100p} {vdd} {pk6+high} {vdd} {pk6+high+100p} 0
+ {s7} 0 {s7+100p} {vdd} {s7+high} {vdd} {s7+high+100p} 0
+ {pk7-slot} 0 {pk7-slot+100p} {vdd} {pk7-slot+high} {vdd} {pk7-slot+high+100p} 0
+ {pk7} 0 {pk7+100p} {vdd} {pk7+high} {vdd} {pk7+high+100p} 0
+ {s8} 0 {s8+100p} {vdd} {s8+high} {vdd} {s8+high+100p} 0)
xbclk clk_s 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* driver inputs, changed just after clk rises
vfb fb_s 0 pwl(0 0
+ {pk0+edge} 0 {pk0+edge+100p} {vdd} {s1+edge} {vdd} {s1+edge+100p} 0
+ {pk1+edge} 0 {pk1+edge+100p} {vdd} {s2+edge} {vdd} {s2+edge+100p} 0
+ {pk2+edge} 0 {pk2+edge+100p} {vdd} {s3+edge} {vdd} {s3+edge+100p} 0
+ {pk3+edge} 0 {pk3+edge+100p} {vdd} {s4+edge} {vdd} {s4+edge+100p} 0
+ {pk4+edge} 0 {pk4+edge+100p} {vdd} {s5+edge} {vdd} {s5+edge+100p} 0
+ {pk5+edge} 0 {pk5+edge+100p} {vdd} {s6+edge} {vdd} {s6+edge+100p} 0
+ {pk6+edge} 0 {pk6+edge+100p} {vdd} {s7+edge} {vdd} {s7+edge+100p} 0
+ {pk7+edge} 0 {pk7+edge+100p} {vdd} {s8+edge} {vdd} {s8+edge+100p} 0)
vrst_in rst_s 0 0
vsel_in sel_s 0 0
vgain0 gain0_s 0 pwl(0 {vdd} {s1+edge} {vdd} {s1+edge+100p} 0)
xbfb fb_s 0 0 vddd vddd fb sky130_fd_sc_hd__buf_2
xbrst rst_s 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
xbsel sel_s 0 0 vddd vddd sel_in sky130_fd_sc_hd__buf_2
xbgain0 gain0_s 0 0 vddd vddd gain0 sky130_fd_sc_hd__buf_2
xcgain0 gain0 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ fifteen other drivers and wire

* tap select, one step a gain
vt1 tsel1_s 0 pwl(0 0 {s1+edge} 0 {s1+edge+100p} {vdd} {s2+edge} {vdd} {s2+edge+100p} 0)
vt2 tsel2_s 0 pwl(0 0 {s2+edge} 0 {s2+edge+100p} {vdd} {s3+edge} {vdd} {s3+edge+100p} 0)
vt3 tsel3_s 0 pwl(0 0 {s3+edge} 0 {s3+edge+100p} {vdd} {s4+edge} {vdd} {s4+edge+100p} 0)
vt4 tsel4_s 0 pwl(0 0 {s4+edge} 0 {s4+edge+100p} {vdd} {s5+edge} {vdd} {s5+edge+100p} 0)
vt5 tsel5_s 0 pwl(0 0 {s5+edge} 0 {s5+edge+100p} {vdd} {s6+edge} {vdd} {s6+edge+100p} 0)
vt6 tsel6_s 0 pwl(0 0 {s6+edge} 0 {s6+edge+100p} {vdd} {s7+edge} {vdd} {s7+edge+100p} 0)
vt7 tsel7_s 0 pwl(0 0 {s7+edge} 0 {s7+edge+100p} {vdd})
rt1 tsel1_s tsel1 1k
rt2 tsel2_s tsel2 1k
rt3 tsel3_s tsel3 1k
rt4 tsel4_s tsel4 1k
rt5 tsel5_s tsel5 1k
rt6 tsel6_s tsel6 1k
rt7 tsel7_s tsel7 1k

* reset line
vvrst vrst_s 0 {vrst_level}
rvrst vrst_s vrst 200
xcvrst vrst 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF
* row wire to the far pixel
rvrst_row vrst vrst_pixel 30
cvrst_row vrst_pixel 0 24f

* clocks and the row lines
.include benches/row_lines.spice
xlines clk lclk_enable phase_enable gain0 islew lclk p1 p2u p2v p2s p3 r3 r4u r4 r5 vslew vdda 0 row_lines
xclatch lclk 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ latch tail and precharge gates

* references
xbias analog_enable ibias islew vdda 0 bias
xladder tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 analog_enable vtap vrst vdda 0 ladder
xbuffer_enable gain0 analog_enable 0 0 vdda vdda buffer_enable sky130_fd_sc_hd__and2b_1
xbuffer vtap vm4_out ibias buffer_enable vdda 0 level_buffer
rvm4_1 vm4_out vm4_1 25
cvm4_1 vm4_1 0 10f
rvm4_2 vm4_1 vm4_2 25
cvm4_2 vm4_2 0 10f
rvm4_3 vm4_2 vm4_3 25
cvm4_3 vm4_3 0 10f
rvm4_4 vm4_3 vm4_4 25
cvm4_4 vm4_4 0 10f

* other drivers on the vm4 line, switch junctions
xcvm4_1 vm4_1 0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ four drivers
xcvm4_2 vm4_2 0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ four drivers
xcvm4_3 vm4_3 0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ four drivers
xcvm4_4 vm4_4 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ three drivers

* driver at the far end of the row lines
xdriver sel_in fb rst p1 p2u p2v p2s p3 r3 r4u r4 r5 vslew vm4_4 sel g3 g4 g5 vdda 0 column_driver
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

* pd hold, opens one slot before each packet
.model holdswitch sw vt={vdd/2} vh=0.1 ron=1k roff=1t
vhold hold 0 {vthr_level}
shold pd hold hold_on 0 holdswitch
vhold_on hold_on 0 pwl(0 {vdd}
+ {pk0-slot} {vdd} {pk0-slot+100p} 0 {s1+1n} 0 {s1+1n+100p} {vdd}
+ {pk1-slot} {vdd} {pk1-slot+100p} 0 {s2+1n} 0 {s2+1n+100p} {vdd}
+ {pk2-slot} {vdd} {pk2-slot+100p} 0 {s3+1n} 0 {s3+1n+100p} {vdd}
+ {pk3-slot} {vdd} {pk3-slot+100p} 0 {s4+1n} 0 {s4+1n+100p} {vdd}
+ {pk4-slot} {vdd} {pk4-slot+100p} 0 {s5+1n} 0 {s5+1n+100p} {vdd}
+ {pk5-slot} {vdd} {pk5-slot+100p} 0 {s6+1n} 0 {s6+1n+100p} {vdd}
+ {pk6-slot} {vdd} {pk6-slot+100p} 0 {s7+1n} 0 {s7+1n+100p} {vdd}
+ {pk7-slot} {vdd} {pk7-slot+100p} 0 {s8+1n} 0 {s8+1n+100p} {vdd})

* |Vtp| of M4 at its size and bias, 100 nA per square with its source at vrst
xvtp vtp_gate vtp_gate vtp_source vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vvtp_source vtp_source 0 {vrst_level}
ivtp vtp_gate 0 100n

* trapezoidal ringing falsifies the small integrated charges, so gear is used
.option method=gear reltol=1e-3 chgtol=1e-17

.control
save i(vcharge) v(xpixel.na) v(xpixel.nb) v(g3_l) v(g4_l) v(g5_l) v(vrst_pixel) v(vtp_gate) v(pd)
let levels = vector(2)
let levels[0] = vthr_level
let low_step = 150m
let levels[1] = vthr_level - low_step
let q = vector(16)
let nodes = vector(11)
let starts = vector(8)
let run = 0
while run < 2
  let level = levels[run]
  alter vhold dc = $&level
  tran 2n $&tstop
  let starts[0] = pk0
  let starts[1] = pk1
  let starts[2] = pk2
  let starts[3] = pk3
  let starts[4] = pk4
  let starts[5] = pk5
  let starts[6] = pk6
  let starts[7] = pk7
  let k = 0
  while k < 8
    let a = starts[k]
    let b = a + slot
    let charge = 0
    meas tran charge integ i(vcharge) from=$&a to=$&b
    let q[8*run + k] = 1e15*charge
    let k = k + 1
  end
  if run = 0
    * nodes a and b just before M5 opens and just before it closes, gain 0 at vthr
    let a = pk0
    let b = pk0 + slot
    meas tran t_fill when v(g3_l)=0.9 fall=1 from=$&a to=$&b
    meas tran t_transfer when v(g5_l)=0.9 fall=1 from=$&a to=$&b
    meas tran t_end when v(g5_l)=0.2 rise=1 from=$&a to=$&b
    let t_before = t_end - 0.3n
    let vnear = vdd - 0.1
    meas tran t_high when v(g4_l)=$&vnear rise=1 from=t_transfer to=$&b
    meas tran a_open find v(xpixel.na) at=t_fill
    let vopen = vdd - 0.2
    meas tran t_open when v(g5_l)=$&vopen fall=1 from=$&a to=$&b
    meas tran a_filled find v(xpixel.na) at=t_open
    meas tran b_filled find v(xpixel.nb) at=t_open
    meas tran vrst_filled find v(vrst_pixel) at=t_open
    meas tran a_max max v(xpixel.na) from=t_transfer to=$&b
    meas tran a_end find v(xpixel.na) at=t_before
    meas tran b_end find v(xpixel.nb) at=t_before
    meas tran pd_end find v(pd) at=t_before
    meas tran g4_end find v(g4_l) at=t_end
    meas tran vtp_gate_v find v(vtp_gate) at=t_end
    let nodes[0] = a_open
    let nodes[1] = a_filled
    let nodes[2] = vrst_filled
    let nodes[3] = a_max
    let nodes[4] = a_end
    let nodes[5] = b_end
    let nodes[6] = vtp_gate_v
    let nodes[7] = pd_end
    let nodes[8] = g4_end
    let nodes[9] = 1e9*(t_end - t_high)
    let nodes[10] = b_filled
  end
  let run = run + 1
end

let q0_fc = q[0]
let q1_fc = q[1]
let q2_fc = q[2]
let q3_fc = q[3]
let q4_fc = q[4]
let q5_fc = q[5]
let q6_fc = q[6]
let q7_fc = q[7]
let low_q0_fc = q[8]
let low_q3_fc = q[11]
let low_q7_fc = q[15]
* C_x: the packet's fall per volt of pd, between the two levels
let cx0_ff = (q[8] - q[0])/low_step
let cx3_ff = (q[11] - q[3])/low_step
let cx7_ff = (q[15] - q[7])/low_step

* no range unless the gain 7 packet is positive
let range_ratio = 0
if q7_fc > 0
  let range_ratio = q0_fc/q7_fc
end
let reversals = 0
let low_reversals = 0
let k = 0
while k < 7
  if q[k+1] > 0.9*q[k]
    let reversals = reversals + 1
  end
  if q[k+9] > 0.9*q[k+8]
    let low_reversals = low_reversals + 1
  end
  let k = k + 1
end
let q7_over_cx_step = 0
if cx7_ff > 0
  let q7_over_cx_step = q7_fc/(cx7_ff*(vthr_level - vrst_level))
end

* complete transfer and settled fill
let vtp_v = vrst_level - nodes[6]
let q0_ideal_fc = cox*4*(vrst_level - vtp_v)*1e3
let transfer_pct = 100*q0_fc/q0_ideal_fc
let fill_error_mv = 1e3*(nodes[1] - nodes[2])
let fill_error_b_mv = 1e3*(nodes[10] - nodes[2])
let a_open_v = nodes[0]
let a_max_v = nodes[3]
let ab_end_mv = 1e3*(nodes[4] - nodes[5])
let b_pd_end_mv = 1e3*(nodes[5] - nodes[7])
let g4_close_v = nodes[8]
let g4_high_ns = nodes[9]

print q0_fc q1_fc q2_fc q3_fc q4_fc q5_fc q6_fc q7_fc
print low_q0_fc low_q3_fc low_q7_fc low_reversals
print range_ratio reversals cx0_ff cx3_ff cx7_ff q7_over_cx_step
print vtp_v q0_ideal_fc transfer_pct fill_error_mv fill_error_b_mv a_open_v a_max_v ab_end_mv b_pd_end_mv g4_close_v g4_high_ns
.endc
.end
