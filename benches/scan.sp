scan: sixteen pixels, gain 1 through the buffer, osr 16, the second frame after wake-up
.include benches/row_bench.spice

.param vddd = {vdd}
.param gain_code = 1 osr_code = 0 hold_code = 0
.param down_start = 0 down_end = 0 down_time = 1u up_time = 1 up_end = 0
.param clk_delay = 21n idark = 1p pd_start = 1.25
* photocurrents as fractions of full scale, one gain 1 packet per 320 ns measured below
.param iph0 = {0.02 + 7*0.052}
.param iph1 = {0.02 + 12*0.052}
.param iph2 = {0.02 + 2*0.052}
.param iph3 = {0.02 + 15*0.052}
.param iph4 = {0.02 + 0*0.052}
.param iph5 = {0.02 + 9*0.052}
.param iph6 = {0.02 + 4*0.052}
.param iph7 = {0.02 + 13*0.052}
.param iph8 = {0.02 + 10*0.052}
.param iph9 = {0.02 + 1*0.052}
.param iph10 = {0.02 + 14*0.052}
.param iph11 = {0.02 + 5*0.052}
.param iph12 = {0.02 + 11*0.052}
.param iph13 = {0.02 + 3*0.052}
.param iph14 = {0.02 + 8*0.052}
.param iph15 = {0.02 + 6*0.052}

* gain 1 packet probe
* A seventeenth driver and pixel sit on the row's own lines at the far end, with pd held at
* vthr. It takes four packets in the last slots of the wake-up wait, when no pixel of the row
* takes one, and their mean charge per 320 ns sets the light of the row before frames start.
.param probe_start = {clk_delay + 44*20n + 0.3n}
.param probe_end = {probe_start + 4*20n}
vprobe_fb_source probe_fb_s 0 pwl(0 0 {probe_start} 0 {probe_start+100p} {vddd} {probe_end} {vddd} {probe_end+100p} 0)
xprobe_fb probe_fb_s 0 0 vddd vddd probe_fb sky130_fd_sc_hd__buf_1
xprobe_driver 0 probe_fb 0 xrow.p1_4 xrow.p2u_4 xrow.p2v_4 xrow.p2s_4 xrow.p3_4 xrow.r3_4 xrow.r4u_4
+ xrow.r4_4 xrow.r5_4 xrow.vslew_4 xrow.vm4_4 probe_sel probe_g3 probe_g4 probe_g5 vdda 0 column_driver
xprobe_pixel probe_pd probe_col probe_tail probe_sel vrst probe_g3 probe_g4 probe_g5 vdda 0 pixel
rprobe_col vdda probe_col 5k
rprobe_tail vdda probe_tail 5k
vprobe_hold probe_hold 0 1.32
vprobe_charge probe_pd probe_hold 0
* the probe's charge is integrated only around its packets, so its leakage at the operating
* point does not charge the integrator
bprobe 0 probe_q i=i(vprobe_charge)*u(time-{probe_start-1n})*u({probe_end+19n}-time)
cprobe_q probe_q 0 1p
rprobe_q probe_q 0 1t
blight_scale light_scale 0 v={max(v(probe_q), 0)*1p/4/320n}
.csparam iph0 = {iph0}
.csparam iph1 = {iph1}
.csparam iph2 = {iph2}
.csparam iph3 = {iph3}
.csparam iph4 = {iph4}
.csparam iph5 = {iph5}
.csparam iph6 = {iph6}
.csparam iph7 = {iph7}
.csparam iph8 = {iph8}
.csparam iph9 = {iph9}
.csparam iph10 = {iph10}
.csparam iph11 = {iph11}
.csparam iph12 = {iph12}
.csparam iph13 = {iph13}
.csparam iph14 = {iph14}
.csparam iph15 = {iph15}

* the photodiodes float, so the whole row runs at the convergence record's reference (design notes)
.options klu bypass=0 reltol=1e-3

.control
save i(vcharge0) i(vcharge1) i(vcharge2) i(vcharge3) i(vcharge4) i(vcharge5) i(vcharge6) i(vcharge7)
save i(vcharge8) i(vcharge9) i(vcharge10) i(vcharge11) i(vcharge12) i(vcharge13) i(vcharge14) i(vcharge15)
save v(q) i(vdda) v(probe_q) v(light_scale)
tran 20n 11.8u
let samples = 16
let fit_frame = 1
meas tran full_scale find v(light_scale) at=1.2u
meas tran probe_packet_fc find v(probe_q) at=1.2u
let sample_ns = 320
let grid_ns = 20
let probe_packet_fc = probe_packet_fc*1e3/4
let iph0 = iph0*full_scale
let iph1 = iph1*full_scale
let iph2 = iph2*full_scale
let iph3 = iph3*full_scale
let iph4 = iph4*full_scale
let iph5 = iph5*full_scale
let iph6 = iph6*full_scale
let iph7 = iph7*full_scale
let iph8 = iph8*full_scale
let iph9 = iph9*full_scale
let iph10 = iph10*full_scale
let iph11 = iph11*full_scale
let iph12 = iph12*full_scale
let iph13 = iph13*full_scale
let iph14 = iph14*full_scale
let iph15 = iph15*full_scale
print samples sample_ns grid_ns fit_frame probe_packet_fc full_scale
print iph0 iph1 iph2 iph3 iph4 iph5 iph6 iph7 iph8 iph9 iph10 iph11 iph12 iph13 iph14 iph15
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
