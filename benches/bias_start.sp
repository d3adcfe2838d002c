* bias_start: bias release from cold, after running, and supply ramp, each with its row loads

vddd vddd 0 {vdd}

* the row's bias with its loads: the level buffer at gain 1 on the ladder, the clock
* generator's slew reference on islew (clk held low), vrst through its source impedance
.subckt row_bias enable_in ibias islew vng st vdda vddd
xenable enable_in 0 0 vddd vddd enable sky130_fd_sc_hd__buf_2
xbias enable ibias_b islew vdda 0 bias
vibias ibias ibias_b 0
vrst_source vrst_s 0 1.30
rrst vrst_s vrst 200
xrst_cap vrst 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
vtsel1 tsel1 0 {vdd}
xladder tsel1 0 0 0 0 0 0 enable vtap vrst vdda 0 ladder
xbuffer_enable 0 enable 0 0 vdda vdda buffer_enable sky130_fd_sc_hd__and2b_1
xbuffer vtap vm4 ibias buffer_enable vdda 0 level_buffer
xclock 0 enable enable 0 islew lclk p1 p2u p2v p2s p3 r3 r4u r4 r5 vslew vdda 0 clock_generator
.ends

* release from a power-down held since the start
vdda1 vdda1 0 {vdd}
vbuf1 vbuf1 0 {vdd}
ven1 en1a 0 pwl(0 0 200n 0 200.2n {vdd})
xen1 en1a 0 0 vddd vddd en1 sky130_fd_sc_hd__buf_1
xbias1 en1 ib1 is1 vdda1 0 bias
* slew reference diode of the clock generator
xref1 is1 is1 vdda1 vdda1 sky130_fd_pr__pfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ibias ammeter
vam1 ib1 ib1b 0
vin1 in1a 0 0.6
rin1 in1a in1 1k
xbuf1 in1 vm41 ib1b en1 vbuf1 0 level_buffer

* supply ramp with enable high
vdda2 vdda2 0 pwl(0 0 100n 0 1.1u {vdd})
ven2 en2a 0 {vdd}
xen2 en2a 0 0 vddd vddd en2 sky130_fd_sc_hd__buf_1
xbias2 en2 ib2 is2 vdda2 0 bias
xref2 is2 is2 vdda2 vdda2 sky130_fd_pr__pfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ibias ammeter
vam2 ib2 ib2b 0
vin2 in2a 0 0.6
rin2 in2a in2 1k
xbuf2 in2 vm42 ib2b en2 vdda2 0 level_buffer

* power-down entered from running and released after 100 ns and after 10 us, as the
* sequencer does
.param run_end = 1.3u
.param short_release = {run_end + 100n}
.param long_release = {run_end + 10u}
.csparam run_end = {run_end}
.csparam short_release = {short_release}
.csparam long_release = {long_release}
vdda3 vdda3 0 {vdd}
ven3 en3 0 pwl(0 0 100n 0 100.2n {vddd} {run_end} {vddd} {run_end+0.2n} 0 {short_release} 0 {short_release+0.2n} {vddd})
xrow3 en3 ib3 is3 vng3 st3 vdda3 vddd row_bias
vdda4 vdda4 0 {vdd}
ven4 en4 0 pwl(0 0 100n 0 100.2n {vddd} {run_end} {vddd} {run_end+0.2n} 0 {long_release} 0 {long_release+0.2n} {vddd})
xrow4 en4 ib4 is4 vng4 st4 vdda4 vddd row_bias

* trapezoidal ringing on the ibias node gave a false slow drift, so gear is used
.option method=gear

.control
save vdda1 en1 vm41 i(vam1) i(vam2) i(vdda1) i(vbuf1) xbias1.st
save i(v.xrow3.vibias) i(v.xrow4.vibias) xrow3.enable xrow4.enable xrow3.xbias.vng xrow4.xbias.vng xrow3.xbias.st xrow4.xbias.st
let tstop = long_release + 1.3u
tran 1n $&tstop

meas tran ifinal1 avg i(vam1) from=2.7u to=3u
meas tran ifinal2 avg i(vam2) from=2.7u to=3u
let error1 = abs(i(vam1) - ifinal1)/abs(ifinal1)
let error2 = abs(i(vam2) - ifinal2)/abs(ifinal2)
let tenable = 0
let tlast1 = 3u
let tlast2 = 3u
meas tran tenable when v(en1)=0.9 rise=1
meas tran tlast1 when error1=0.05 cross=last to=3u
meas tran tlast2 when error2=0.05 cross=last to=3u
meas tran vfinal avg v(vm41) from=2.7u to=3u
let error3 = abs(v(vm41) - vfinal)
let tlast3 = 3u
meas tran tlast3 when error3=1m cross=last to=3u

let release_ns = (tlast1 - tenable)*1e9
let ramp_ns = (tlast2 - 1.1u)*1e9
* a reference that never starts has nothing to settle to, so it counts as never settled
if abs(ifinal1) < 0.5u
  let release_ns = 1e6
end
if abs(ifinal2) < 0.5u
  let ramp_ns = 1e6
end

* releases after running, against the current while running before the power-down
let run_from = run_end - 300n
let run_to = run_end - 10n
meas tran irun3 avg i(v.xrow3.vibias) from=$&run_from to=$&run_to
meas tran irun4 avg i(v.xrow4.vibias) from=$&run_from to=$&run_to
meas tran vng_run3 avg v(xrow3.xbias.vng) from=$&run_from to=$&run_to
let error4 = abs(i(v.xrow3.vibias) - irun3)/abs(irun3)
let error5 = abs(i(v.xrow4.vibias) - irun4)/abs(irun4)
meas tran tshort when v(xrow3.enable)=0.9 rise=2
meas tran tlong when v(xrow4.enable)=0.9 rise=2
let short_end = short_release + 1.3u - 1n
let long_end = long_release + 1.3u - 1n
meas tran short_error_end find error4 at=$&short_end
meas tran long_error_end find error5 at=$&long_end
let tlast4 = short_end
let tlast5 = long_end
meas tran tlast4 when error4=0.05 cross=last from=$&short_release to=$&short_end
meas tran tlast5 when error5=0.05 cross=last from=$&long_release to=$&long_end
let short_off_ns = (tlast4 - tshort)*1e9
let long_off_ns = (tlast5 - tlong)*1e9
if short_error_end > 0.05 or abs(irun3) < 0.5u
  let short_off_ns = 1e6
end
if long_error_end > 0.05 or abs(irun4) < 0.5u
  let long_off_ns = 1e6
end
let short_probe = short_release + 1u
let long_probe = long_release + 1u
let long_before = long_release - 1n
meas tran vng_short find v(xrow3.xbias.vng) at=$&short_probe
meas tran vng_long find v(xrow4.xbias.vng) at=$&long_probe
meas tran st_short_min min v(xrow3.xbias.st) from=$&run_end to=$&short_release
meas tran st_long_min min v(xrow4.xbias.st) from=$&run_end to=$&long_release
meas tran st_long_release find v(xrow4.xbias.st) at=$&long_before

* the row's figure is the slowest of the four
let settle_ns = release_ns
if ramp_ns > settle_ns
  let settle_ns = ramp_ns
end
if short_off_ns > settle_ns
  let settle_ns = short_off_ns
end
if long_off_ns > settle_ns
  let settle_ns = long_off_ns
end

* supply currents before release and once settled
meas tran ioff_bias avg i(vdda1) from=100n to=190n
meas tran ioff_buffer avg i(vbuf1) from=100n to=190n
meas tran ion_bias avg i(vdda1) from=2.7u to=3u
meas tran ion_buffer avg i(vbuf1) from=2.7u to=3u
let bias_off_na = -ioff_bias*1e9
let buffer_off_na = -ioff_buffer*1e9
let bias_uw = -ion_bias*v(vdda1)[0]*1e6
let buffer_uw = -ion_buffer*v(vdda1)[0]*1e6
let buffer_settle_ns = (tlast3 - tenable)*1e9
let ibias_ua = abs(ifinal1)*1e6
let ibias_row_ua = abs(irun3)*1e6
meas tran kick_gate_v find v(xbias1.st) at=3u
print release_ns ramp_ns short_off_ns long_off_ns settle_ns buffer_settle_ns ibias_ua ibias_row_ua kick_gate_v
print vng_run3 vng_short vng_long st_short_min st_long_min st_long_release
print bias_uw buffer_uw bias_off_na buffer_off_na
.endc
