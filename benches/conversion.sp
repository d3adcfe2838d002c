conversion: sixteen pixels, gain 0, osr 32, one frame after wake-up
.include benches/row_bench.spice
vlight_scale light_scale 0 1

.param vddd = {vdd}
.param gain_code = 0 osr_code = 1 hold_code = 0
.param down_start = 0 down_end = 0 down_time = 1u up_time = 1 up_end = 0
.param clk_delay = 21n idark = 1p pd_start = 1.25
* full scale is one gain 0 packet (12.3 fC at tt) per 320 ns
.param full_scale = 38.4n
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
.options klu bypass=0 reltol=1e-3
.meas tran iph0 param='iph0'
.meas tran iph1 param='iph1'
.meas tran iph2 param='iph2'
.meas tran iph3 param='iph3'
.meas tran iph4 param='iph4'
.meas tran iph5 param='iph5'
.meas tran iph6 param='iph6'
.meas tran iph7 param='iph7'
.meas tran iph8 param='iph8'
.meas tran iph9 param='iph9'
.meas tran iph10 param='iph10'
.meas tran iph11 param='iph11'
.meas tran iph12 param='iph12'
.meas tran iph13 param='iph13'
.meas tran iph14 param='iph14'
.meas tran iph15 param='iph15'

.control
save i(vcharge0) i(vcharge1) i(vcharge2) i(vcharge3) i(vcharge4) i(vcharge5) i(vcharge6) i(vcharge7)
save i(vcharge8) i(vcharge9) i(vcharge10) i(vcharge11) i(vcharge12) i(vcharge13) i(vcharge14) i(vcharge15)
save v(q) i(vdda)
tran 20n 11.8u
let samples = 32
let fit_frame = 0
let sample_ns = 320
let grid_ns = 20
print samples sample_ns grid_ns fit_frame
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
linearize charge0 charge1 charge2 charge3 charge4 charge5 charge6 charge7 charge8 charge9 charge10 charge11 charge12 charge13 charge14 charge15
wrdata charge.txt charge0 charge1 charge2 charge3 charge4 charge5 charge6 charge7 charge8 charge9 charge10 charge11 charge12 charge13 charge14 charge15
.endc
.end
