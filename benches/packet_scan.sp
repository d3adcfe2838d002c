packet: charge of a repeated packet into pd at gains 0 to 7, gain static and the row clock running

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* schedule
* Every gain is its own transient from the operating point, so the bias, ladder and buffer start
* settled. Column 15 takes a packet in slots 0 and 16, one scan cycle apart, and column 14 takes
* one in every other slot, which kicks vm4 once a slot as at full scale. The packet is the charge
* into pd in slot 16 less that in slot 15.
.param slot = 20n
.param t0 = 10n
.param edge = 0.2n
.param cycle = {16*slot}
.param vrst_level = 1.30
.param vthr_level = 1.32
.csparam slot = {slot}
.csparam t0 = {t0}
.csparam cycle = {cycle}
.csparam vdd = {vdd}
.csparam tstop = {t0 + cycle + slot}

* enables, static
ven en_s 0 {vdd}
xben en_s 0 0 vddd vddd en sky130_fd_sc_hd__buf_1
vlow low_s 0 0
xblow low_s 0 0 vddd vddd low sky130_fd_sc_hd__buf_1

* clock
vclk clk_s 0 pulse(0 {vdd} {t0} 100p 100p {slot/2 - 100p} {slot})
xbclk clk_s 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* feedback, changed just after clk rises
vfb fb_s 0 pwl(0 0 {t0+edge} 0 {t0+edge+100p} {vdd} {t0+slot+edge} {vdd} {t0+slot+edge+100p} 0
+ {t0+cycle+edge} 0 {t0+cycle+edge+100p} {vdd} {t0+cycle+slot+edge} {vdd} {t0+cycle+slot+edge+100p} 0)
vkick kick_s 0 pwl(0 0 {t0+slot+edge} 0 {t0+slot+edge+100p} {vdd} {t0+cycle+edge} {vdd} {t0+cycle+edge+100p} 0)
xbfb fb_s 0 0 vddd vddd fb sky130_fd_sc_hd__buf_1
xbkick kick_s 0 0 vddd vddd fb_kick sky130_fd_sc_hd__buf_1

* gain, static, set for each run
vgain0 gain0_s 0 0
vt1 tsel1_s 0 0
vt2 tsel2_s 0 0
vt3 tsel3_s 0 0
vt4 tsel4_s 0 0
vt5 tsel5_s 0 0
vt6 tsel6_s 0 0
vt7 tsel7_s 0 0
xbgain0 gain0_s 0 0 vddd vddd gain0 sky130_fd_sc_hd__buf_1
xbt1 tsel1_s 0 0 vddd vddd tsel1 sky130_fd_sc_hd__buf_1
xbt2 tsel2_s 0 0 vddd vddd tsel2 sky130_fd_sc_hd__buf_1
xbt3 tsel3_s 0 0 vddd vddd tsel3 sky130_fd_sc_hd__buf_1
xbt4 tsel4_s 0 0 vddd vddd tsel4 sky130_fd_sc_hd__buf_1
xbt5 tsel5_s 0 0 vddd vddd tsel5 sky130_fd_sc_hd__buf_1
xbt6 tsel6_s 0 0 vddd vddd tsel6 sky130_fd_sc_hd__buf_1
xbt7 tsel7_s 0 0 vddd vddd tsel7 sky130_fd_sc_hd__buf_1

* reset line
vvrst vrst_s 0 {vrst_level}
rvrst vrst_s vrst 200
xcvrst vrst 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF
rvrst_row vrst vrst_pixel 30
cvrst_row vrst_pixel 0 24f

* references
xbias en ibias islew vdda 0 bias
.nodeset v(xbias.vng)=0.5 v(xbias.vpg)=0.9
xladder tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 en vtap vrst vdda 0 ladder
xbuffer_enable gain0 en 0 0 vdda vdda buffer_enable sky130_fd_sc_hd__and2b_1
xbuffer vtap vm4_out ibias buffer_enable vdda 0 level_buffer
rvm4_1 vm4_out vm4_1 25
cvm4_1 vm4_1 0 10f
rvm4_2 vm4_1 vm4_2 25
cvm4_2 vm4_2 0 10f
rvm4_3 vm4_2 vm4_3 25
cvm4_3 vm4_3 0 10f
rvm4_4 vm4_3 vm4 25
cvm4_4 vm4 0 10f

* clock generator, the row lines and all sixteen drivers
xclock clk en en gain0 islew lclk_out p1 p2u p2v p2s p3 r3 r4u r4 r5 vslew vdda 0 clock_generator
rlclk lclk_out lclk 20
clclk lclk 0 10f
xclatch lclk 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ latch tail and precharge gates
.include benches/row_lines.spice
xcolumns p1 p2u p2v p2s p3 r3 r4u r4 r5 vslew vm4
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low fb_kick fb
+ low low low low low low low low low low low low low low low low
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ g3_0 g3_1 g3_2 g3_3 g3_4 g3_5 g3_6 g3_7 g3_8 g3_9 g3_10 g3_11 g3_12 g3_13 g3_14 g3_15
+ g4_0 g4_1 g4_2 g4_3 g4_4 g4_5 g4_6 g4_7 g4_8 g4_9 g4_10 g4_11 g4_12 g4_13 g4_14 g4_15
+ g5_0 g5_1 g5_2 g5_3 g5_4 g5_5 g5_6 g5_7 g5_8 g5_9 g5_10 g5_11 g5_12 g5_13 g5_14 g5_15
+ vdda 0 column_drivers

* pixel gates of the idle columns
cg4_0 g4_0 0 38f
cg4_1 g4_1 0 38f
cg4_2 g4_2 0 38f
cg4_3 g4_3 0 38f
cg4_4 g4_4 0 38f
cg4_5 g4_5 0 38f
cg4_6 g4_6 0 38f
cg4_7 g4_7 0 38f
cg4_8 g4_8 0 38f
cg4_9 g4_9 0 38f
cg4_10 g4_10 0 38f
cg4_11 g4_11 0 38f
cg4_12 g4_12 0 38f
cg4_13 g4_13 0 38f

* kicking column, pd near vthr
rsel14 sel14 sel14_l 20
csel14 sel14_l 0 2f
rg3_14 g3_14 g3_14_l 20
cg3_14 g3_14_l 0 2f
rg4_14 g4_14 g4_14_l 20
cg4_14 g4_14_l 0 2f
rg5_14 g5_14 g5_14_l 20
cg5_14 g5_14_l 0 2f
xpixel14 pd14 col tail sel14_l vrst_pixel g3_14_l g4_14_l g5_14_l vdda 0 pixel
xphotodiode14 0 pd14 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
rhold14 pd14 thr 30k

* measured column
rsel15 sel15 sel15_l 20
csel15 sel15_l 0 2f
rg3_15 g3_15 g3_15_l 20
cg3_15 g3_15_l 0 2f
rg4_15 g4_15 g4_15_l 20
cg4_15 g4_15_l 0 2f
rg5_15 g5_15 g5_15_l 20
cg5_15 g5_15_l 0 2f
xpixel15 pd_pixel col tail sel15_l vrst_pixel g3_15_l g4_15_l g5_15_l vdda 0 pixel
vcharge pd_pixel pd 0
xphotodiode 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0 $ about 115 fF at 1.3 V
rhold pd thr 300k $ pd back at vthr within the 16 slots between packets

* latch in precharge, threshold
rcol vdda col 5k
rtail vdda tail 5k
vthr thr 0 {vthr_level}

* trapezoidal ringing falsifies the small integrated charges, so gear is used
.option klu method=gear reltol=1e-3 chgtol=1e-17

.control
save i(vcharge) v(g4_15_l) v(vm4) v(xcolumns.p1_4) v(xcolumns.p2v_4)
let q = vector(8)
let g4_error = vector(8)
let g4_lowest = vector(8)
let vm4_level = vector(8)
let packet_start = t0 + cycle
let packet_end = packet_start + slot
let idle_start = packet_start - slot
let half = vdd/2
let phase_missing = 0
let gain = 0
while gain < 8
  alter vgain0 dc = 0
  alter vt1 dc = 0
  alter vt2 dc = 0
  alter vt3 dc = 0
  alter vt4 dc = 0
  alter vt5 dc = 0
  alter vt6 dc = 0
  alter vt7 dc = 0
  if gain = 0
    alter vgain0 dc = $&vdd
  end
  if gain = 1
    alter vt1 dc = $&vdd
  end
  if gain = 2
    alter vt2 dc = $&vdd
  end
  if gain = 3
    alter vt3 dc = $&vdd
  end
  if gain = 4
    alter vt4 dc = $&vdd
  end
  if gain = 5
    alter vt5 dc = $&vdd
  end
  if gain = 6
    alter vt6 dc = $&vdd
  end
  if gain = 7
    alter vt7 dc = $&vdd
  end
  tran 2n $&tstop
  meas tran charge integ i(vcharge) from=$&packet_start to=$&packet_end
  meas tran idle integ i(vcharge) from=$&idle_start to=$&packet_start
  let q[gain] = 1e15*(charge - idle)

  * g4 against vm4 when M3 closes; a failed measure leaves its vector as it was, so it is
  * reset first, and a slot where p1 does not fall withholds every figure of the run
  let t_close = -1
  meas tran t_close when v(xcolumns.p1_4)=$&half fall=1 from=$&packet_start to=$&packet_end
  if t_close < 0
    echo "error: p1 does not fall in the packet slot at gain $&gain"
    let phase_missing = phase_missing + 1
    let t_close = packet_end
  end
  meas tran g4_close find v(g4_15_l) at=t_close
  meas tran vm4_close find v(vm4) at=t_close
  meas tran g4_min min v(g4_15_l) from=$&packet_start to=$&t_close
  let g4_error[gain] = 1e3*(g4_close - vm4_close)
  let g4_lowest[gain] = 1e3*(g4_min - vm4_close)
  let vm4_level[gain] = vm4_close
  let gain = gain + 1
end

let q0_fc = q[0]
let q1_fc = q[1]
let q2_fc = q[2]
let q3_fc = q[3]
let q4_fc = q[4]
let q5_fc = q[5]
let q6_fc = q[6]
let q7_fc = q[7]

* no range unless the gain 7 packet is positive
let range_ratio = 0
if q7_fc > 0
  let range_ratio = q0_fc/q7_fc
end
let reversals = 0
let k = 0
while k < 7
  if q[k+1] > 0.9*q[k]
    let reversals = reversals + 1
  end
  let k = k + 1
end

let vm4_gain7_v = vm4_level[7]
let g4_gain7_error_mv = abs(g4_error[7])
let g4_gain7_lowest_mv = g4_lowest[7]
let g4_gain6_error_mv = g4_error[6]
let g4_gain1_error_mv = g4_error[1]

if phase_missing = 0
  print q0_fc q1_fc q2_fc q3_fc q4_fc q5_fc q6_fc q7_fc
  print range_ratio reversals
  print vm4_gain7_v g4_gain7_error_mv g4_gain7_lowest_mv g4_gain6_error_mv g4_gain1_error_mv
end
.endc
.end
