* bias_start: bias release and supply ramp, each loaded with a level_buffer

vddd vddd 0 {vdd}

* release from power-down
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

* trapezoidal ringing on the ibias node gave a false slow drift, so gear is used
.option method=gear

.control
save vdda1 en1 vm41 i(vam1) i(vam2) i(vdda1) i(vbuf1) xbias1.st
tran 1n 3u

meas tran ifinal1 avg i(vam1) from=2.7u to=3u
meas tran ifinal2 avg i(vam2) from=2.7u to=3u
let error1 = abs(i(vam1) - ifinal1)/abs(ifinal1)
let error2 = abs(i(vam2) - ifinal2)/abs(ifinal2)
let tenable = 0
let tlast1 = 3u
let tlast2 = 3u
meas tran tenable when v(en1)=0.9 rise=1
meas tran tlast1 when error1=0.05 cross=last
meas tran tlast2 when error2=0.05 cross=last
meas tran vfinal avg v(vm41) from=2.7u to=3u
let error3 = abs(v(vm41) - vfinal)
let tlast3 = 3u
meas tran tlast3 when error3=1m cross=last

let release_ns = (tlast1 - tenable)*1e9
let ramp_ns = (tlast2 - 1.1u)*1e9
let settle_ns = max(release_ns, ramp_ns)
* a reference that never starts has nothing to settle to, so it counts as never settled
if abs(ifinal1) < 0.5u
  let settle_ns = 1e6
end
if abs(ifinal2) < 0.5u
  let settle_ns = 1e6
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
let kick_gate_v = v(xbias1.st)[length(time)-1]
print release_ns ramp_ns settle_ns buffer_settle_ns ibias_ua kick_gate_v
print bias_uw buffer_uw bias_off_na buffer_off_na
.endc
