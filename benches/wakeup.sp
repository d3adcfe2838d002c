wakeup: release at gain 3 from a power-down entered from scanning
* The row starts with every photodiode at -0.4 V, wakes from reset, scans from about 1.4 us and
* enters power-down at 1.7 us. power_down falls 100 ns later, so analog_enable is low for
* about 100 ns, and the figures are those of this second release.
.include benches/row_bench.spice
vlight_scale light_scale 0 1

.param vddd = {vdd}
.param gain_code = 3 osr_code = 0 hold_code = 0
.param down_start = 0 down_end = 1 down_time = 1.7u up_time = 1.8u up_end = 0
.param clk_delay = 21n idark = 1p pd_start = -0.4
* photocurrents from 2% to 80% of the gain 3 full scale at ss (0.75 fC per 320 ns)
.param full_scale = 2.3n
.param iph0 = {0.02*full_scale + 7*0.052*full_scale}
.param iph1 = {0.02*full_scale + 12*0.052*full_scale}
.param iph2 = {0.02*full_scale + 2*0.052*full_scale}
.param iph3 = {0.02*full_scale + 15*0.052*full_scale}
.param iph4 = {0.02*full_scale + 0*0.052*full_scale}
.param iph5 = {0.02*full_scale + 9*0.052*full_scale}
.param iph6 = {0.02*full_scale + 4*0.052*full_scale}
.param iph7 = {0.02*full_scale + 13*0.052*full_scale}
.param iph8 = {0.02*full_scale + 10*0.052*full_scale}
.param iph9 = {0.02*full_scale + 1*0.052*full_scale}
.param iph10 = {0.02*full_scale + 14*0.052*full_scale}
.param iph11 = {0.02*full_scale + 5*0.052*full_scale}
.param iph12 = {0.02*full_scale + 11*0.052*full_scale}
.param iph13 = {0.02*full_scale + 3*0.052*full_scale}
.param iph14 = {0.02*full_scale + 8*0.052*full_scale}
.param iph15 = {0.02*full_scale + 6*0.052*full_scale}

* the photodiodes float, so the whole row runs at the convergence record's reference (design notes)
.options klu bypass=0 reltol=1e-3 method=gear
.meas tran release_ns param='up_time*1e9'

.control
save v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7) v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14) v(pd15)
save i(vcharge0) i(vcharge1) i(vcharge2) i(vcharge3) i(vcharge4) i(vcharge5) i(vcharge6) i(vcharge7)
save i(vcharge8) i(vcharge9) i(vcharge10) i(vcharge11) i(vcharge12) i(vcharge13) i(vcharge14) i(vcharge15)
save v(vthr) v(vrst)
tran 20n 3.9u
let grid_ns = 20
print grid_ns
let charge0 = integ(i(vcharge0))
let charge1 = integ(i(vcharge1))
let charge2 = integ(i(vcharge2))
let charge3 = integ(i(vcharge3))
let charge4 = integ(i(vcharge4))
let charge5 = integ(i(vcharge5))
let charge6 = integ(i(vcharge6))
let charge7 = integ(i(vcharge7))
let charge8 = integ(i(vcharge8))
let charge9 = integ(i(vcharge9))
let charge10 = integ(i(vcharge10))
let charge11 = integ(i(vcharge11))
let charge12 = integ(i(vcharge12))
let charge13 = integ(i(vcharge13))
let charge14 = integ(i(vcharge14))
let charge15 = integ(i(vcharge15))
let threshold = v(vthr)
let reset_level = v(vrst)
linearize v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7) v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14) v(pd15) threshold reset_level charge0 charge1 charge2 charge3 charge4 charge5 charge6 charge7 charge8 charge9 charge10 charge11 charge12 charge13 charge14 charge15
wrdata wake.txt v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7) v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14) v(pd15) threshold reset_level charge0 charge1 charge2 charge3 charge4 charge5 charge6 charge7 charge8 charge9 charge10 charge11 charge12 charge13 charge14 charge15
.endc
.end
