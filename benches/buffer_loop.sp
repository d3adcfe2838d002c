* buffer_loop: level_buffer loop gain with its vm4 load

.param rlad=1 rlow=1t
.param t1=0 t2=0 t3=0 t4=1 t5=0 t6=0 t7=0

* supplies and reference
vdda vdda 0 {vdd}
vref ref 0 1.3 ac 1
rref ref vrst 1k
vrow row 0 1.3
rrow row vrow 1k
ven en0 0 {vdd}
ren en0 en 1k

* ladder with one tap selected
vs1 s1 0 {t1*vdd}
vs2 s2 0 {t2*vdd}
vs3 s3 0 {t3*vdd}
vs4 s4 0 {t4*vdd}
vs5 s5 0 {t5*vdd}
vs6 s6 0 {t6*vdd}
vs7 s7 0 {t7*vdd}
rs1 s1 tsel1 1k
rs2 s2 tsel2 1k
rs3 s3 tsel3 1k
rs4 s4 tsel4 1k
rs5 s5 tsel5 1k
rs6 s6 tsel6 1k
rs7 s7 tsel7 1k
xladder tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 en vtap vrst vdda 0 ladder

* input from the tap or from a 0.1 V level
vlow low0 0 0.1 ac 1
rlow low0 vin {rlow}
rlad vtap vin {rlad}

xbias en ibias islew vdda 0 bias
rislew vdda islew 100k $ the clock generator's slew reference, not simulated here
xbuf vin vm4 ibias en vdda 0 level_buffer

* vm4 line, about 240 um
cnear vm4 0 20f
rline vm4 far 100
cfar far 0 20f

* sixteen column drivers on the line, column 0 holding its m4 gate on vm4 as in a packet,
* the others with p2u and p2v high and fb low
vhigh on 0 {vdd}
xd0 0 on 0 0 on on 0 0 0 0 0 0 0 far sel0 ga0 gb0 gc0 vdda 0 column_driver
xd1 0 0 0 0 on on 0 0 0 0 0 0 0 far sel1 ga1 gb1 gc1 vdda 0 column_driver
xd2 0 0 0 0 on on 0 0 0 0 0 0 0 far sel2 ga2 gb2 gc2 vdda 0 column_driver
xd3 0 0 0 0 on on 0 0 0 0 0 0 0 far sel3 ga3 gb3 gc3 vdda 0 column_driver
xd4 0 0 0 0 on on 0 0 0 0 0 0 0 far sel4 ga4 gb4 gc4 vdda 0 column_driver
xd5 0 0 0 0 on on 0 0 0 0 0 0 0 far sel5 ga5 gb5 gc5 vdda 0 column_driver
xd6 0 0 0 0 on on 0 0 0 0 0 0 0 far sel6 ga6 gb6 gc6 vdda 0 column_driver
xd7 0 0 0 0 on on 0 0 0 0 0 0 0 far sel7 ga7 gb7 gc7 vdda 0 column_driver
xd8 0 0 0 0 on on 0 0 0 0 0 0 0 far sel8 ga8 gb8 gc8 vdda 0 column_driver
xd9 0 0 0 0 on on 0 0 0 0 0 0 0 far sel9 ga9 gb9 gc9 vdda 0 column_driver
xd10 0 0 0 0 on on 0 0 0 0 0 0 0 far sel10 ga10 gb10 gc10 vdda 0 column_driver
xd11 0 0 0 0 on on 0 0 0 0 0 0 0 far sel11 ga11 gb11 gc11 vdda 0 column_driver
xd12 0 0 0 0 on on 0 0 0 0 0 0 0 far sel12 ga12 gb12 gc12 vdda 0 column_driver
xd13 0 0 0 0 on on 0 0 0 0 0 0 0 far sel13 ga13 gb13 gc13 vdda 0 column_driver
xd14 0 0 0 0 on on 0 0 0 0 0 0 0 far sel14 ga14 gb14 gc14 vdda 0 column_driver
xd15 0 0 0 0 on on 0 0 0 0 0 0 0 far sel15 ga15 gb15 gc15 vdda 0 column_driver
xp0 vrow 0 0 sel0 vrow ga0 gb0 gc0 vdda 0 pixel
xp1 vrow 0 0 sel1 vrow ga1 gb1 gc1 vdda 0 pixel
xp2 vrow 0 0 sel2 vrow ga2 gb2 gc2 vdda 0 pixel
xp3 vrow 0 0 sel3 vrow ga3 gb3 gc3 vdda 0 pixel
xp4 vrow 0 0 sel4 vrow ga4 gb4 gc4 vdda 0 pixel
xp5 vrow 0 0 sel5 vrow ga5 gb5 gc5 vdda 0 pixel
xp6 vrow 0 0 sel6 vrow ga6 gb6 gc6 vdda 0 pixel
xp7 vrow 0 0 sel7 vrow ga7 gb7 gc7 vdda 0 pixel
xp8 vrow 0 0 sel8 vrow ga8 gb8 gc8 vdda 0 pixel
xp9 vrow 0 0 sel9 vrow ga9 gb9 gc9 vdda 0 pixel
xp10 vrow 0 0 sel10 vrow ga10 gb10 gc10 vdda 0 pixel
xp11 vrow 0 0 sel11 vrow ga11 gb11 gc11 vdda 0 pixel
xp12 vrow 0 0 sel12 vrow ga12 gb12 gc12 vdda 0 pixel
xp13 vrow 0 0 sel13 vrow ga13 gb13 gc13 vdda 0 pixel
xp14 vrow 0 0 sel14 vrow ga14 gb14 gc14 vdda 0 pixel
xp15 vrow 0 0 sel15 vrow ga15 gb15 gc15 vdda 0 pixel

* the op must find the running bias state
.nodeset v(xbias.vng)=0.5 v(xbias.vpg)=0.9

.control
save vin vm4
let pm = vector(3)
let ugf = vector(3)
let adc = vector(3)
let level = vector(3)
let k = 0
foreach case 0 1 2
  if $case = 0
    alterparam rlad=1t
    alterparam rlow=1
  else
    alterparam rlad=1
    alterparam rlow=1t
    alterparam t4=0
    alterparam t7=0
    if $case = 1
      alterparam t4=1
    else
      alterparam t7=1
    end
  end
  reset
  op
  let level[k] = v(vm4)
  ac dec 20 10 1g

* the feedback is inside the block, so the loop gain is taken from the closed loop, t = h/(1-h)
  let t = v(vm4)/(v(vin)-v(vm4))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let f0 = 0
  let p0 = -180
  if tdb[0] > 0
    meas ac f0 when tdb=0 fall=1
    meas ac p0 find tph at=f0
  end
  let pm[k] = 180 + p0
  let ugf[k] = f0/1e6
  let adc[k] = tdb[0]
  let k = k + 1
end
let vlevel_low = level[0]
let vlevel_mid = level[1]
let vlevel_top = level[2]
let pm_low = pm[0]
let pm_mid = pm[1]
let pm_top = pm[2]
let phase_margin_deg = vecmin(pm)
let unity_gain_mhz = vecmin(ugf)
let dc_gain_db = vecmin(adc)
let adc_low = adc[0]
let adc_mid = adc[1]
let adc_top = adc[2]
print pm_low pm_mid pm_top adc_low adc_mid adc_top vlevel_low vlevel_mid vlevel_top
print phase_margin_deg unity_gain_mhz dc_gain_db
.endc
