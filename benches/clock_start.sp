clock generator start-up, power-down entry and release with sixteen drivers

vddd vddd 0 {vdd}
vddcg vdda 0 pwl(0 0 1000n {vdd})
vddcol vdda_col 0 pwl(0 0 1000n {vdd})
vddbias vdda_bias 0 pwl(0 0 1000n {vdd})

* clock and enables through kit buffers
vclk clk_src 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0) r=5n
xbclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
vpe pe_src 0 pwl(0 {vdd} 1315.5n {vdd} 1315.6n 0 1395.5n 0 1395.6n {vdd})
vle le_src 0 pwl(0 {vdd} 1325.5n {vdd} 1325.6n 0 1405.5n 0 1405.6n {vdd})
xbpe pe_src 0 0 vddd vddd phase_enable sky130_fd_sc_hd__buf_1
xble le_src 0 0 vddd vddd lclk_enable sky130_fd_sc_hd__buf_1
vae ae_src 0 {vdd}
xbae ae_src 0 0 vddd vddd analog_enable sky130_fd_sc_hd__buf_1

* sequencer outputs, two active columns and fourteen quiet ones
vfb0 fb0_src 0 pulse(0 {vdd} 26.3n 0.1n 0.1n 19.9n 40n)
vsel0 sel0_src 0 pulse({vdd} 0 26.3n 0.1n 0.1n 19.9n 40n)
vrst1 rst1_src 0 pulse(0 {vdd} 46.3n 0.1n 0.1n 19.9n 80n)
xbfb0 fb0_src 0 0 vddd vddd fb0 sky130_fd_sc_hd__buf_1
xbsel0 sel0_src 0 0 vddd vddd sel0 sky130_fd_sc_hd__buf_1
xbrst1 rst1_src 0 0 vddd vddd rst1 sky130_fd_sc_hd__buf_1
xblow 0 0 0 vddd vddd low sky130_fd_sc_hd__buf_1

* slew reference on its own supply, so that the clock generator's figure holds its own current only
xbias analog_enable ibias islew vdda_bias 0 bias
rbias vdda_bias ibias 10k

xdut clk lclk_enable phase_enable low islew lclk p1 p2u p2v p2s p3 r3 r4u r4 r5 vslew vdda 0 clock_generator

* lclk to the latch's tail at the far end, as long as a row line
xlclk lclk lclk_1 lclk_2 lclk_3 lclk_4 0 row_line
xtail tailn lclk_4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rtailn tailn 0 1k
clatch lclk_4 0 20f

* vm4 line
vvm4 vm4_src 0 0.5
rvm4 vm4_src vm4 1k
xcvm4 vm4 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* pixel side
vvrst vrst_src 0 pwl(0 0 1000n 1.3)
rvrst vrst_src vrst 200
vprech prech 0 {vdd}
rcol prech col 5k
rtail tail 0 5k

* sixteen columns, the row lines and their drivers
.include benches/row_lines.spice
xcolumns p1 p2u p2v p2s p3 r3 r4u r4 r5 vslew vm4
+ sel0 low low low low low low low low low low low low low low low
+ fb0 low low low low low low low low low low low low low low low
+ low rst1 low low low low low low low low low low low low low low
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ g3_0 g3_1 g3_2 g3_3 g3_4 g3_5 g3_6 g3_7 g3_8 g3_9 g3_10 g3_11 g3_12 g3_13 g3_14 g3_15
+ g4_0 g4_1 g4_2 g4_3 g4_4 g4_5 g4_6 g4_7 g4_8 g4_9 g4_10 g4_11 g4_12 g4_13 g4_14 g4_15
+ g5_0 g5_1 g5_2 g5_3 g5_4 g5_5 g5_6 g5_7 g5_8 g5_9 g5_10 g5_11 g5_12 g5_13 g5_14 g5_15
+ vdda_col 0 column_drivers
rsel0 sel0 sel0l 20
csel0 sel0l 0 2f
rg3_0 g3_0 g3_0l 20
cg3_0 g3_0l 0 2f
rg4_0 g4_0 g4_0l 20
cg4_0 g4_0l 0 2f
rg5_0 g5_0 g5_0l 20
cg5_0 g5_0l 0 2f
xpd0 0 pd0 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
xpix0 pd0 col tail sel0l vrst g3_0l g4_0l g5_0l vdda_col 0 pixel
rsel1 sel1 sel1l 20
csel1 sel1l 0 2f
rg3_1 g3_1 g3_1l 20
cg3_1 g3_1l 0 2f
rg4_1 g4_1 g4_1l 20
cg4_1 g4_1l 0 2f
rg5_1 g5_1 g5_1l 20
cg5_1 g5_1l 0 2f
xpd1 0 pd1 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
xpix1 pd1 col tail sel1l vrst g3_1l g4_1l g5_1l vdda_col 0 pixel
rsel2 sel2 sel2l 20
csel2 sel2l 0 2f
rg3_2 g3_2 g3_2l 20
cg3_2 g3_2l 0 2f
rg4_2 g4_2 g4_2l 20
cg4_2 g4_2l 0 2f
rg5_2 g5_2 g5_2l 20
cg5_2 g5_2l 0 2f
xpd2 0 pd2 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
xpix2 pd2 col tail sel2l vrst g3_2l g4_2l g5_2l vdda_col 0 pixel
rsel3 sel3 sel3l 20
csel3 sel3l 0 2f
rg3_3 g3_3 g3_3l 20
cg3_3 g3_3l 0 2f
rg4_3 g4_3 g4_3l 20
cg4_3 g4_3l 0 2f
rg5_3 g5_3 g5_3l 20
cg5_3 g5_3l 0 2f
xpd3 0 pd3 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
xpix3 pd3 col tail sel3l vrst g3_3l g4_3l g5_3l vdda_col 0 pixel
rsel4 sel4 sel4l 20
csel4 sel4l 0 2f
rg3_4 g3_4 g3_4l 20
cg3_4 g3_4l 0 2f
rg4_4 g4_4 g4_4l 20
cg4_4 g4_4l 0 2f
rg5_4 g5_4 g5_4l 20
cg5_4 g5_4l 0 2f
xpd4 0 pd4 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
xpix4 pd4 col tail sel4l vrst g3_4l g4_4l g5_4l vdda_col 0 pixel
rsel5 sel5 sel5l 20
csel5 sel5l 0 2f
rg3_5 g3_5 g3_5l 20
cg3_5 g3_5l 0 2f
rg4_5 g4_5 g4_5l 20
cg4_5 g4_5l 0 2f
rg5_5 g5_5 g5_5l 20
cg5_5 g5_5l 0 2f
xpd5 0 pd5 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
xpix5 pd5 col tail sel5l vrst g3_5l g4_5l g5_5l vdda_col 0 pixel
rsel6 sel6 sel6l 20
csel6 sel6l 0 2f
rg3_6 g3_6 g3_6l 20
cg3_6 g3_6l 0 2f
rg4_6 g4_6 g4_6l 20
cg4_6 g4_6l 0 2f
rg5_6 g5_6 g5_6l 20
cg5_6 g5_6l 0 2f
xpd6 0 pd6 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
xpix6 pd6 col tail sel6l vrst g3_6l g4_6l g5_6l vdda_col 0 pixel
rsel7 sel7 sel7l 20
csel7 sel7l 0 2f
rg3_7 g3_7 g3_7l 20
cg3_7 g3_7l 0 2f
rg4_7 g4_7 g4_7l 20
cg4_7 g4_7l 0 2f
rg5_7 g5_7 g5_7l 20
cg5_7 g5_7l 0 2f
xpd7 0 pd7 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
xpix7 pd7 col tail sel7l vrst g3_7l g4_7l g5_7l vdda_col 0 pixel
rsel8 sel8 sel8l 20
csel8 sel8l 0 2f
rg3_8 g3_8 g3_8l 20
cg3_8 g3_8l 0 2f
rg4_8 g4_8 g4_8l 20
cg4_8 g4_8l 0 2f
rg5_8 g5_8 g5_8l 20
cg5_8 g5_8l 0 2f
xpd8 0 pd8 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
xpix8 pd8 col tail sel8l vrst g3_8l g4_8l g5_8l vdda_col 0 pixel
rsel9 sel9 sel9l 20
csel9 sel9l 0 2f
rg3_9 g3_9 g3_9l 20
cg3_9 g3_9l 0 2f
rg4_9 g4_9 g4_9l 20
cg4_9 g4_9l 0 2f
rg5_9 g5_9 g5_9l 20
cg5_9 g5_9l 0 2f
xpd9 0 pd9 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
xpix9 pd9 col tail sel9l vrst g3_9l g4_9l g5_9l vdda_col 0 pixel
rsel10 sel10 sel10l 20
csel10 sel10l 0 2f
rg3_10 g3_10 g3_10l 20
cg3_10 g3_10l 0 2f
rg4_10 g4_10 g4_10l 20
cg4_10 g4_10l 0 2f
rg5_10 g5_10 g5_10l 20
cg5_10 g5_10l 0 2f
xpd10 0 pd10 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
xpix10 pd10 col tail sel10l vrst g3_10l g4_10l g5_10l vdda_col 0 pixel
rsel11 sel11 sel11l 20
csel11 sel11l 0 2f
rg3_11 g3_11 g3_11l 20
cg3_11 g3_11l 0 2f
rg4_11 g4_11 g4_11l 20
cg4_11 g4_11l 0 2f
rg5_11 g5_11 g5_11l 20
cg5_11 g5_11l 0 2f
xpd11 0 pd11 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
xpix11 pd11 col tail sel11l vrst g3_11l g4_11l g5_11l vdda_col 0 pixel
rsel12 sel12 sel12l 20
csel12 sel12l 0 2f
rg3_12 g3_12 g3_12l 20
cg3_12 g3_12l 0 2f
rg4_12 g4_12 g4_12l 20
cg4_12 g4_12l 0 2f
rg5_12 g5_12 g5_12l 20
cg5_12 g5_12l 0 2f
xpd12 0 pd12 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
xpix12 pd12 col tail sel12l vrst g3_12l g4_12l g5_12l vdda_col 0 pixel
rsel13 sel13 sel13l 20
csel13 sel13l 0 2f
rg3_13 g3_13 g3_13l 20
cg3_13 g3_13l 0 2f
rg4_13 g4_13 g4_13l 20
cg4_13 g4_13l 0 2f
rg5_13 g5_13 g5_13l 20
cg5_13 g5_13l 0 2f
xpd13 0 pd13 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
xpix13 pd13 col tail sel13l vrst g3_13l g4_13l g5_13l vdda_col 0 pixel
rsel14 sel14 sel14l 20
csel14 sel14l 0 2f
rg3_14 g3_14 g3_14l 20
cg3_14 g3_14l 0 2f
rg4_14 g4_14 g4_14l 20
cg4_14 g4_14l 0 2f
rg5_14 g5_14 g5_14l 20
cg5_14 g5_14l 0 2f
xpd14 0 pd14 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
xpix14 pd14 col tail sel14l vrst g3_14l g4_14l g5_14l vdda_col 0 pixel
rsel15 sel15 sel15l 20
csel15 sel15l 0 2f
rg3_15 g3_15 g3_15l 20
cg3_15 g3_15l 0 2f
rg4_15 g4_15 g4_15l 20
cg4_15 g4_15l 0 2f
rg5_15 g5_15 g5_15l 20
cg5_15 g5_15l 0 2f
xpd15 0 pd15 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
xpix15 pd15 col tail sel15l vrst g3_15l g4_15l g5_15l vdda_col 0 pixel

.save v(vdda) v(clk) v(phase_enable) v(vslew) v(p1) v(p2u) v(p2v) v(p2s) v(p3) v(r3) v(r4u) v(r4) v(r5) v(lclk) i(vddcg) i(vddcol)
* klu and device bypass cut the run time by about a third; a 0.1 ns step keeps the edge checks
* exact, because at 0.5 ns a window at ff read as open across a clock edge
.options klu bypass=1

.control
tran 0.5n 1728n 0 0.1n

let vsup = vecmax(v(vdda))
let vh = 0.5*vsup
let v9 = 0.9*vsup
set vhs = "$&vh"
let n = length(time)
let n1 = n - 1
let n2 = n - 2
let tt = time[1,$&n1]
let dt = tt - time[0,$&n2]

* clock edge at the clock generator in the settled slot, against the source edge at 1685 ns
meas tran tclk when v(clk)=$vhs rise=1 from=1684n to=1690n
let skew = tclk - 1685e-9

* high flags and rising crossings on the step grid, and the settled widths
let ta = 1685e-9
let w = (tt ge ta)*(tt lt ta + 20e-9)
let wl = (tt ge ta + 1e-9)*(tt lt ta + 21e-9)
let s_p1 = v(p1)
let x_p1 = s_p1[1,$&n1]
let h_p1 = x_p1 gt vh
let r_p1 = (h_p1 - (s_p1[0,$&n2] gt vh)) gt 0.5
let nom_p1 = mean(h_p1*dt*w)*length(dt)
let s_p2u = v(p2u)
let x_p2u = s_p2u[1,$&n1]
let h_p2u = x_p2u gt vh
let r_p2u = (h_p2u - (s_p2u[0,$&n2] gt vh)) gt 0.5
let nom_p2u = mean(h_p2u*dt*w)*length(dt)
let s_p2v = v(p2v)
let x_p2v = s_p2v[1,$&n1]
let h_p2v = x_p2v gt vh
let r_p2v = (h_p2v - (s_p2v[0,$&n2] gt vh)) gt 0.5
let nom_p2v = mean(h_p2v*dt*w)*length(dt)
let s_p3 = v(p3)
let x_p3 = s_p3[1,$&n1]
let h_p3 = x_p3 gt vh
let r_p3 = (h_p3 - (s_p3[0,$&n2] gt vh)) gt 0.5
let nom_p3 = mean(h_p3*dt*w)*length(dt)
let s_r3 = v(r3)
let x_r3 = s_r3[1,$&n1]
let h_r3 = x_r3 gt vh
let r_r3 = (h_r3 - (s_r3[0,$&n2] gt vh)) gt 0.5
let nom_r3 = mean(h_r3*dt*w)*length(dt)
let s_r4u = v(r4u)
let x_r4u = s_r4u[1,$&n1]
let h_r4u = x_r4u gt vh
let r_r4u = (h_r4u - (s_r4u[0,$&n2] gt vh)) gt 0.5
let nom_r4u = mean(h_r4u*dt*w)*length(dt)
let s_r4 = v(r4)
let x_r4 = s_r4[1,$&n1]
let h_r4 = x_r4 gt vh
let r_r4 = (h_r4 - (s_r4[0,$&n2] gt vh)) gt 0.5
let nom_r4 = mean(h_r4*dt*w)*length(dt)
let s_r5 = v(r5)
let x_r5 = s_r5[1,$&n1]
let h_r5 = x_r5 gt vh
let r_r5 = (h_r5 - (s_r5[0,$&n2] gt vh)) gt 0.5
let nom_r5 = mean(h_r5*dt*w)*length(dt)
let s_lclk = v(lclk)
let x_lclk = s_lclk[1,$&n1]
let h_lclk = x_lclk gt vh
let r_lclk = (h_lclk - (s_lclk[0,$&n2] gt vh)) gt 0.5
let nom_lclk = mean(h_lclk*dt*w)*length(dt)
let s_p2s = v(p2s)
let x_p2s = s_p2s[1,$&n1]
let h_p2s = x_p2s gt vh
let r_p2s = (h_p2s - (s_p2s[0,$&n2] gt vh)) gt 0.5
let nom_p2s = mean(h_p2s*dt*w)*length(dt)
let nom_lclk = mean(h_lclk*dt*wl)*length(dt)
let h_packet = (h_p1 + h_p2u + h_p2v + h_p2s + h_p3) gt 0.5
let h_any = (h_packet + h_r3 + h_r4u + h_r4 + h_r5) gt 0.5

* runt, missing, extra and overlapping pulses in each slot, and any window open around a clock edge
* fb, rst and sel settle at the columns 1.5 ns after clk at 1.71 V and 0.7 ns at 1.89 V
let settle = 0.7e-9 + 0.8e-9*(1.89 - vsup)/0.18
let faults = 0
let pulse_faults = 0
let overlap_faults = 0
let edge_faults = 0
foreach k 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85
  let ta = (5 + 20*$k)*1e-9 + skew
  let w = (tt ge ta)*(tt lt ta + 20e-9)
  let wl = (tt ge ta + 1e-9)*(tt lt ta + 21e-9)
  let wq = (tt ge ta - 0.5e-9)*(tt lt ta + settle)
  let edges = mean(r_p1*w)*length(dt)
  let width = mean(h_p1*dt*w)*length(dt)
  let peak = vecmax(x_p1*w)
  if abs(edges - 1) > 0.5
    let faults = faults + 1
    let pulse_faults = pulse_faults + 1
  else
    if width < 0.5*nom_p1
      let faults = faults + 1
      let pulse_faults = pulse_faults + 1
    else
      if peak < v9
        let faults = faults + 1
        let pulse_faults = pulse_faults + 1
      end
    end
  end
  let edges = mean(r_p2u*w)*length(dt)
  let width = mean(h_p2u*dt*w)*length(dt)
  let peak = vecmax(x_p2u*w)
  if abs(edges - 1) > 0.5
    let faults = faults + 1
    let pulse_faults = pulse_faults + 1
  else
    if width < 0.5*nom_p2u
      let faults = faults + 1
      let pulse_faults = pulse_faults + 1
    else
      if peak < v9
        let faults = faults + 1
        let pulse_faults = pulse_faults + 1
      end
    end
  end
  let edges = mean(r_p2v*w)*length(dt)
  let width = mean(h_p2v*dt*w)*length(dt)
  let peak = vecmax(x_p2v*w)
  if abs(edges - 1) > 0.5
    let faults = faults + 1
    let pulse_faults = pulse_faults + 1
  else
    if width < 0.5*nom_p2v
      let faults = faults + 1
      let pulse_faults = pulse_faults + 1
    else
      if peak < v9
        let faults = faults + 1
        let pulse_faults = pulse_faults + 1
      end
    end
  end
  let edges = mean(r_p3*w)*length(dt)
  let width = mean(h_p3*dt*w)*length(dt)
  let peak = vecmax(x_p3*w)
  if abs(edges - 1) > 0.5
    let faults = faults + 1
    let pulse_faults = pulse_faults + 1
  else
    if width < 0.5*nom_p3
      let faults = faults + 1
      let pulse_faults = pulse_faults + 1
    else
      if peak < v9
        let faults = faults + 1
        let pulse_faults = pulse_faults + 1
      end
    end
  end
  let edges = mean(r_r3*w)*length(dt)
  let width = mean(h_r3*dt*w)*length(dt)
  let peak = vecmax(x_r3*w)
  if abs(edges - 1) > 0.5
    let faults = faults + 1
    let pulse_faults = pulse_faults + 1
  else
    if width < 0.5*nom_r3
      let faults = faults + 1
      let pulse_faults = pulse_faults + 1
    else
      if peak < v9
        let faults = faults + 1
        let pulse_faults = pulse_faults + 1
      end
    end
  end
  let edges = mean(r_r4u*w)*length(dt)
  let width = mean(h_r4u*dt*w)*length(dt)
  let peak = vecmax(x_r4u*w)
  if abs(edges - 1) > 0.5
    let faults = faults + 1
    let pulse_faults = pulse_faults + 1
  else
    if width < 0.5*nom_r4u
      let faults = faults + 1
      let pulse_faults = pulse_faults + 1
    else
      if peak < v9
        let faults = faults + 1
        let pulse_faults = pulse_faults + 1
      end
    end
  end
  let edges = mean(r_r4*w)*length(dt)
  let width = mean(h_r4*dt*w)*length(dt)
  let peak = vecmax(x_r4*w)
  if abs(edges - 1) > 0.5
    let faults = faults + 1
    let pulse_faults = pulse_faults + 1
  else
    if width < 0.5*nom_r4
      let faults = faults + 1
      let pulse_faults = pulse_faults + 1
    else
      if peak < v9
        let faults = faults + 1
        let pulse_faults = pulse_faults + 1
      end
    end
  end
  let edges = mean(r_r5*w)*length(dt)
  let width = mean(h_r5*dt*w)*length(dt)
  let peak = vecmax(x_r5*w)
  if abs(edges - 1) > 0.5
    let faults = faults + 1
    let pulse_faults = pulse_faults + 1
  else
    if width < 0.5*nom_r5
      let faults = faults + 1
      let pulse_faults = pulse_faults + 1
    else
      if peak < v9
        let faults = faults + 1
        let pulse_faults = pulse_faults + 1
      end
    end
  end
  let edges = mean(r_lclk*wl)*length(dt)
  let width = mean(h_lclk*dt*wl)*length(dt)
  let peak = vecmax(x_lclk*wl)
  if abs(edges - 1) > 0.5
    let faults = faults + 1
    let pulse_faults = pulse_faults + 1
  else
    if width < 0.5*nom_lclk
      let faults = faults + 1
      let pulse_faults = pulse_faults + 1
    else
      if peak < v9
        let faults = faults + 1
        let pulse_faults = pulse_faults + 1
      end
    end
  end
  if mean(h_p2s*w) > 0
    let faults = faults + 1
  end
  if mean(h_p1*h_p3*w) > 0
    let faults = faults + 1
    let overlap_faults = overlap_faults + 1
  end
  if mean(h_lclk*h_packet*w) > 0
    let faults = faults + 1
    let overlap_faults = overlap_faults + 1
  end
  if mean(h_any*wq) > 0
    let faults = faults + 1
    let edge_faults = edge_faults + 1
  end
end

* nothing may pulse while disabled
let wq = (tt ge 1328e-9)*(tt lt 1400e-9)
if mean(h_p1*wq) > 0
  let faults = faults + 1
end
if mean(h_p2u*wq) > 0
  let faults = faults + 1
end
if mean(h_p2v*wq) > 0
  let faults = faults + 1
end
if mean(h_p2s*wq) > 0
  let faults = faults + 1
end
if mean(h_p3*wq) > 0
  let faults = faults + 1
end
if mean(h_r3*wq) > 0
  let faults = faults + 1
end
if mean(h_r4u*wq) > 0
  let faults = faults + 1
end
if mean(h_r4*wq) > 0
  let faults = faults + 1
end
if mean(h_r5*wq) > 0
  let faults = faults + 1
end
if mean(h_lclk*wq) > 0
  let faults = faults + 1
end

* intervals in the settled slot
meas tran p1r when v(p1)=$vhs rise=1 from=1685n to=1705n
meas tran p1f when v(p1)=$vhs fall=1 from=1685n to=1705n
meas tran pur when v(p2u)=$vhs rise=1 from=1685n to=1705n
meas tran puf when v(p2u)=$vhs fall=1 from=1685n to=1705n
meas tran pvr when v(p2v)=$vhs rise=1 from=1685n to=1705n
meas tran pvf when v(p2v)=$vhs fall=1 from=1685n to=1705n
meas tran p3r when v(p3)=$vhs rise=1 from=1685n to=1705n
meas tran p3f when v(p3)=$vhs fall=1 from=1685n to=1705n
meas tran r3r when v(r3)=$vhs rise=1 from=1685n to=1705n
meas tran r3f when v(r3)=$vhs fall=1 from=1685n to=1705n
meas tran rur when v(r4u)=$vhs rise=1 from=1685n to=1705n
meas tran ruf when v(r4u)=$vhs fall=1 from=1685n to=1705n
meas tran r4r when v(r4)=$vhs rise=1 from=1685n to=1705n
meas tran r4f when v(r4)=$vhs fall=1 from=1685n to=1705n
meas tran r5r when v(r5)=$vhs rise=1 from=1685n to=1705n
meas tran r5f when v(r5)=$vhs fall=1 from=1685n to=1705n
meas tran lr when v(lclk)=$vhs rise=1 from=1686n to=1706n
meas tran lf when v(lclk)=$vhs fall=1 from=1700n to=1710n

let clk_to_p1_ns = 1e9*(p1r - tclk)
let p1_ns = 1e9*(p1f - p1r)
let gap_p2u_p2v_ns = 1e9*(pvr - pur)
let gap_p1_p2v_ns = 1e9*(pvr - p1r)
let gap_p1_p3_ns = 1e9*(p3r - p1f)
* p2v and p3 share tap e, because g4 may float at its low level while M5 opens
let gap_p3_p2v_ns = 1e9*(pvf - p3r)
let gap_p2v_p2u_ns = 1e9*(puf - pvf)
let gap_r4u_r4_ns = 1e9*(r4r - rur)
let gap_r4_r5_ns = 1e9*(r5r - r4r)
let gap_r5_r4_ns = 1e9*(r4f - r5f)
let gap_r4_r4u_ns = 1e9*(ruf - r4f)
let gap_r3_r4_ns = 1e9*(r4r - r3r)
let min_gap_ns = gap_p2u_p2v_ns
if gap_p1_p2v_ns < min_gap_ns
  let min_gap_ns = gap_p1_p2v_ns
end
if gap_p1_p3_ns < min_gap_ns
  let min_gap_ns = gap_p1_p3_ns
end
if gap_p2v_p2u_ns < min_gap_ns
  let min_gap_ns = gap_p2v_p2u_ns
end
if gap_r4u_r4_ns < min_gap_ns
  let min_gap_ns = gap_r4u_r4_ns
end
if gap_r4_r5_ns < min_gap_ns
  let min_gap_ns = gap_r4_r5_ns
end
if gap_r5_r4_ns < min_gap_ns
  let min_gap_ns = gap_r5_r4_ns
end
if gap_r4_r4u_ns < min_gap_ns
  let min_gap_ns = gap_r4_r4u_ns
end
if gap_r3_r4_ns < min_gap_ns
  let min_gap_ns = gap_r3_r4_ns
end
let p2u_to_p3_ns = 1e9*(p3f - puf)
let r4u_to_r3_ns = 1e9*(r3f - ruf)
let r5_ns = 1e9*(r5f - r5r)
let r3_clear_ns = 20 - 1e9*(r3f - tclk)
let lclk_gap_ns = 1e9*(lr - p3f)
let lclk_rise_ns = 1e9*(lr - tclk)
let lclk_margin_ns = 20 - lclk_rise_ns - 2.5
let lclk_fall_ns = 1e9*(lf - tclk) - 20

* vslew after release, last time outside 1% of its level at the end of the run
meas tran trel when v(phase_enable)=$vhs rise=1 from=1390n to=1400n
meas tran vslew_end avg v(vslew) from=1665n to=1685n
let vslew_off = (abs(v(vslew) - vslew_end) gt 0.01*vslew_end)*(time ge trel)*(time lt 1685e-9)
let vslew_settle_ns = 1e9*(vecmax(vslew_off*time) - trel)
if vslew_settle_ns < 0
  let vslew_settle_ns = 0
end

* supply power while scanning
meas tran icg avg i(vddcg) from=1445n to=1685n
meas tran icol avg i(vddcol) from=1445n to=1685n
let clock_power_uw = -1e6*icg*vsup
let driver_power_uw = -1e6*icol*vsup

echo "faults = $&faults"
echo "pulse_faults = $&pulse_faults"
echo "overlap_faults = $&overlap_faults"
echo "edge_faults = $&edge_faults"
let disabled_faults = faults - pulse_faults - overlap_faults - edge_faults
echo "disabled_faults = $&disabled_faults"
echo "clk_to_p1_ns = $&clk_to_p1_ns"
echo "p1_ns = $&p1_ns"
echo "gap_p2u_p2v_ns = $&gap_p2u_p2v_ns"
echo "gap_p1_p2v_ns = $&gap_p1_p2v_ns"
echo "gap_p1_p3_ns = $&gap_p1_p3_ns"
echo "gap_p3_p2v_ns = $&gap_p3_p2v_ns"
echo "gap_p2v_p2u_ns = $&gap_p2v_p2u_ns"
echo "gap_r3_r4_ns = $&gap_r3_r4_ns"
echo "gap_r4u_r4_ns = $&gap_r4u_r4_ns"
echo "gap_r4_r5_ns = $&gap_r4_r5_ns"
echo "gap_r5_r4_ns = $&gap_r5_r4_ns"
echo "gap_r4_r4u_ns = $&gap_r4_r4u_ns"
echo "min_gap_ns = $&min_gap_ns"
echo "p2u_to_p3_ns = $&p2u_to_p3_ns"
echo "r4u_to_r3_ns = $&r4u_to_r3_ns"
echo "r5_ns = $&r5_ns"
echo "r3_clear_ns = $&r3_clear_ns"
echo "lclk_gap_ns = $&lclk_gap_ns"
echo "lclk_rise_ns = $&lclk_rise_ns"
echo "lclk_margin_ns = $&lclk_margin_ns"
echo "lclk_fall_ns = $&lclk_fall_ns"
echo "clock_power_uw = $&clock_power_uw"
echo "driver_power_uw = $&driver_power_uw"
echo "vslew_end_v = $&vslew_end"
echo "vslew_settle_ns = $&vslew_settle_ns"
.endc
.end
