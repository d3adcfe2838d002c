model noise: photodiode capacitance, reset kT/C and latch input noise, from .ac and .noise

.param vrst_level = 1.30
.param vthr_level = 1.32
.param col_level = 1.6
.csparam col_level = {col_level}

vdda vdda 0 {vdd}

* pixel 0 on the column line, pixel 1 in reset
xrow pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 col tail vrst
+ sel0 sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off
+ vdda g3_1 vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda g4_1 vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda g5_1 vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda 0 pixel_row
rsel0 vdda sel0 1k
rsel_off sel_off 0 1k
vg3 g3_1 0 0
vg4 g4_1 0 0
vg5 g5_1 0 0

* reset level through its source impedance
vrst_source vrst_s 0 {vrst_level}
rrst vrst_s vrst 200
xrst_cap vrst 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* photodiodes, pd0 driven for its admittance and as the latch's input
vpd0 pd0 0 dc {vthr_level} ac 1
xd0 0 pd0 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
xd1 0 pd1 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
vpd_rest pd_rest 0 {vrst_level}
rpd2 pd_rest pd2 10k
rpd3 pd_rest pd3 10k
rpd4 pd_rest pd4 10k
rpd5 pd_rest pd5 10k
rpd6 pd_rest pd6 10k
rpd7 pd_rest pd7 10k
rpd8 pd_rest pd8 10k
rpd9 pd_rest pd9 10k
rpd10 pd_rest pd10 10k
rpd11 pd_rest pd11 10k
rpd12 pd_rest pd12 10k
rpd13 pd_rest pd13 10k
rpd14 pd_rest pd14 10k
rpd15 pd_rest pd15 10k

* col and tail set at dc only, open at the analysis frequencies
lcol col col_bias 1k
vcol col_bias 0 {vdd}
ltail tail tail_bias 1k
vtail tail_bias 0 {vdd}

.control
save all

* C_pd in precharge, with col and tail at vdda
ac lin 1 1meg 1meg
let cpd_ff = 1e15*abs(imag(i(vpd0)))/(2*pi*1e6)
print cpd_ff

* reset noise of pixel 1 over the whole band
alter vrst_source acmag = 1
noise v(pd1) vrst_source dec 20 1k 100g
let ktc_noise_uv = 1e6*noise2.onoise_total
print ktc_noise_uv

* M1 and M2 at the start of evaluation, col near vdda and tail at vss
alter vcol dc = $&col_level
alter vtail dc = 0
noise v(col) vpd0 lin 1 1g 1g
let latch_density_nv = 1e9*noise3.inoise_spectrum
print latch_density_nv
.endc
.end
