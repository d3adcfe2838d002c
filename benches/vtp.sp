* m4 threshold at size and bias
vsrc s 0 1.3
vwell b 0 {vdd}
vdrn d 0 1.2
vgate g 0 0.6
xm4 d g s b sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
op
let vth_bsim = abs(@m.xm4.msky130_fd_pr__pfet_01v8_lvt[vth])
print vth_bsim
dc vgate 0 1.3 0.002
let id = abs(i(vdrn))
* constant-current threshold at 100 nA per square
meas dc vg_cc find v(g) when id=4e-7
let vtp_cc = 1.3 - vg_cc
print vtp_cc
.endc
