* ladder: tap levels and packet at each gain through the level_buffer

vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}
vddd vddd 0 {vdd}

* reset line, 1.30 V through 1 kohm
vref ref 0 1.3
rref ref vrst 1k

* enable at 50 ns
ven ena 0 pwl(0 0 50n 0 50.2n {vdd})
xen ena 0 0 vddd vddd en sky130_fd_sc_hd__buf_1

* one window of 600 ns a gain, from 1 us, gains 1 to 7 then gain 0
* tap 1 is selected from the start, so that vm4 has settled before the first window
vt1 t1a 0 pwl(0 {vdd} 1.6u {vdd} 1.6002u 0)
vt2 t2a 0 pwl(0 0 1.6u 0 1.6002u {vdd} 2.2u {vdd} 2.2002u 0)
vt3 t3a 0 pwl(0 0 2.2u 0 2.2002u {vdd} 2.8u {vdd} 2.8002u 0)
vt4 t4a 0 pwl(0 0 2.8u 0 2.8002u {vdd} 3.4u {vdd} 3.4002u 0)
vt5 t5a 0 pwl(0 0 3.4u 0 3.4002u {vdd} 4.0u {vdd} 4.0002u 0)
vt6 t6a 0 pwl(0 0 4.0u 0 4.0002u {vdd} 4.6u {vdd} 4.6002u 0)
vt7 t7a 0 pwl(0 0 4.6u 0 4.6002u {vdd})
xt1 t1a 0 0 vddd vddd tsel1 sky130_fd_sc_hd__buf_1
xt2 t2a 0 0 vddd vddd tsel2 sky130_fd_sc_hd__buf_1
xt3 t3a 0 0 vddd vddd tsel3 sky130_fd_sc_hd__buf_1
xt4 t4a 0 0 vddd vddd tsel4 sky130_fd_sc_hd__buf_1
xt5 t5a 0 0 vddd vddd tsel5 sky130_fd_sc_hd__buf_1
xt6 t6a 0 0 vddd vddd tsel6 sky130_fd_sc_hd__buf_1
xt7 t7a 0 0 vddd vddd tsel7 sky130_fd_sc_hd__buf_1
vg0 gain0 0 pwl(0 0 5.2u 0 5.2002u {vdd})

xladder tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 en vtap vrst vdda 0 ladder
xbias en ibias islew vdda 0 bias
rislew vdda islew 100k $ the clock generator's slew reference, not simulated here
xbuf vtap vm4 ibias en vdda 0 level_buffer

* vm4 line, about 240 um
cnear vm4 0 20f
rline vm4 far 100
cfar far 0 20f

* g4 low level, vm4 or vss at gain 0
.model benchswitch sw vt=0.9 vh=0.1 ron=10 roff=1t
.model benchswitchlow sw vt=-0.9 vh=0.1 ron=10 roff=1t
sfar g4low far 0 gain0 benchswitchlow on
svss g4low 0 gain0 0 benchswitch off

* two dac sequences at 480 ns and 500 ns into every window
vp1 p1 0 pwl(0 0 481n 0 481.2n {vdd} 484n {vdd} 484.2n 0 501n 0 501.2n {vdd} 504n {vdd} 504.2n 0 600n 0) r=0 td=1u
vp2 p2 0 pwl(0 0 480n 0 480.2n {vdd} 487n {vdd} 487.2n 0 500n 0 500.2n {vdd} 507n {vdd} 507.2n 0 600n 0) r=0 td=1u
vp3 p3 0 pwl(0 0 484.5n 0 484.7n {vdd} 489n {vdd} 489.2n 0 504.5n 0 504.7n {vdd} 509n {vdd} 509.2n 0 600n 0) r=0 td=1u
xg3 p1 0 0 vdrv vdrv g3 sky130_fd_sc_hd__inv_1
xg5 p3 0 0 vdrv vdrv g5 sky130_fd_sc_hd__inv_1

* g4 through bench switches, because a kit inverter with its ground at 0.94 V pulls g4 down too slowly
.model driverswitch sw vt=0.9 vh=0.1 ron=1.5k roff=1t
.model driverswitchlow sw vt=-0.9 vh=0.1 ron=1.5k roff=1t
sg4high g4 vdrv 0 p2 driverswitchlow on
sg4low g4 g4low p2 0 driverswitch off

* pixel, photodiode held at 1.30 V
xpixel pd 0 0 0 vrst g3 g4 g5 vdda 0 pixel
xdiode 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
vhold hold 0 1.3
rhold hold pd 1k

* trapezoidal ringing falsifies small integrated currents, so gear is used
.option method=gear reltol=1e-4 chgtol=1e-18

.control
save vdda vtap vm4 xladder.tap7 i(vhold) i(vref) i(vdda)
tran 0.1n 5.8u

let q = vector(8)
let tap = vector(8)
let k = 1
while k < 9
  let start = 1u + (k - 1)*600n
  let a = start + 400n
  let b = start + 470n
  let c = start + 500n
  let d = start + 520n
  meas tran vtap_avg avg v(vtap) from=$&a to=$&b
  meas tran charge integ i(vhold) from=$&c to=$&d
  let tap[k % 8] = vtap_avg
  let q[k % 8] = charge*1e15
  let k = k + 1
end
let tap[0] = 0

* kick of the first sequence, and what is left of it when the second starts
let start = 1u
let a = start + 479.9n
let b = start + 499.9n
meas tran before find v(vm4) at=$&a
meas tran after find v(vm4) at=$&b
meas tran peak max v(vm4) from=$&a to=$&b
let kick1_peak_mv = (peak - before)*1e3
let kick1_mv = (after - before)*1e3
let kick1_pct = 100*(after - before)*(q[0] - q[2])/(tap[2] - tap[0])/q[1]
let start = 4.6u
let a = start + 479.9n
let b = start + 499.9n
meas tran before find v(vm4) at=$&a
meas tran after find v(vm4) at=$&b
meas tran peak max v(vm4) from=$&a to=$&b
let kick7_peak_mv = (peak - before)*1e3
let kick7_mv = (after - before)*1e3
let kick7_pct = 100*(after - before)*(q[6] - q[7])/(tap[7] - tap[6])/q[7]

* ladder current before release
meas tran ioff_ladder avg i(vref) from=10n to=45n
let ladder_off_na = -ioff_ladder*1e9

* quiet currents in the gain 7 window
meas tran iref avg i(vref) from=4.9u to=5.07u
meas tran idda avg i(vdda) from=4.9u to=5.07u
meas tran vsupply avg v(vdda) from=4.9u to=5.07u
meas tran replica_v avg v(xladder.tap7) from=5.0u to=5.07u
let ladder_uw = -iref*1.3e6
let analog_uw = -idda*vsupply*1e6

let tap1_v = tap[1]
let tap2_v = tap[2]
let tap3_v = tap[3]
let tap4_v = tap[4]
let tap5_v = tap[5]
let tap6_v = tap[6]
let tap7_v = tap[7]
let q0_fc = q[0]
let q1_fc = q[1]
let q2_fc = q[2]
let q3_fc = q[3]
let q4_fc = q[4]
let q5_fc = q[5]
let q6_fc = q[6]
let q7_fc = q[7]
let range_ratio = q[0]/q[7]

* tap order: a step under a third of the mean step means two selects share a tap
let tap_step_min_mv = 1e6
let close_taps = 0
let k = 1
while k < 7
  let step_mv = (tap[k+1] - tap[k])*1e3
  if step_mv < tap_step_min_mv
    let tap_step_min_mv = step_mv
  end
  if step_mv < (tap[7] - tap[1])*1e3/18
    let close_taps = close_taps + 1
  end
  let k = k + 1
end
let reversals = 0
let k = 0
while k < 7
  if q[k+1] > 0.9*q[k]
    let reversals = reversals + 1
  end
  let k = k + 1
end
print tap1_v tap2_v tap3_v tap4_v tap5_v tap6_v tap7_v replica_v
print q0_fc q1_fc q2_fc q3_fc q4_fc q5_fc q6_fc q7_fc
print range_ratio reversals
print tap_step_min_mv close_taps
print ladder_off_na
print kick1_peak_mv kick1_mv kick1_pct kick7_peak_mv kick7_mv kick7_pct ladder_uw analog_uw
.endc
