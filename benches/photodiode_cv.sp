photodiode_cv: bench photodiode with its sidewall folded into the area, against 130 um2 with 46 um of sidewall
vsidewall sidewall 0 dc 0 ac 1
vfolded folded 0 dc 0 ac 1
xsidewall 0 sidewall sky130_fd_pr__diode_pw2nd_05v5 area=130 perim=46
xfolded 0 folded sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0

* the same pair on a ramp of 1 V/us from -0.4 V, for their charge near 0.1 V forward
vramp_sidewall ramp_sidewall 0 pwl(0 -0.4 2u 1.6)
vramp_folded ramp_folded 0 pwl(0 -0.4 2u 1.6)
xramp_sidewall 0 ramp_sidewall sky130_fd_pr__diode_pw2nd_05v5 area=130 perim=46
xramp_folded 0 ramp_folded sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0

.options method=gear

.control
* loop vectors live in the constant plot, so they must exist before the first analysis
let step = 0
let worst = 0

* c-v every 0.2 V
while step <= 10
  let bias = 0.2*step - 0.4
  alter vsidewall dc = $&bias
  alter vfolded dc = $&bias
  ac lin 1 1meg 1meg
  let c_sidewall = 1e15*abs(imag(i(vsidewall)))/(2*pi*1e6)
  let c_folded = 1e15*abs(imag(i(vfolded)))/(2*pi*1e6)
  let millivolts = abs(200*step - 400)
  if bias < 0
    set sign = m
  else
    set sign = ""
  end
  echo sidewall_{$sign}{$&millivolts}mv_ff = $&c_sidewall
  echo folded_{$sign}{$&millivolts}mv_ff = $&c_folded
  let step = step + 1
end

* worst difference from 1.0 to 1.4 V, every 20 mV
let step = 0
while step <= 20
  let bias = 1.0 + 0.02*step
  alter vsidewall dc = $&bias
  alter vfolded dc = $&bias
  ac lin 1 1meg 1meg
  let difference = 100*abs(abs(imag(i(vfolded)))/abs(imag(i(vsidewall))) - 1)
  if difference > worst
    let worst = difference
  end
  let step = step + 1
end
let fit_error_pct = worst
print fit_error_pct

* charge step at 0.1 V forward (pd at -0.1 V, 300 ns into the ramp), as the charge taken
* from -0.11 to -0.09 V less the mean of the charges taken in the 20 mV on either side
tran 0.2n 400n 0 0.5n
let q_sidewall = -1e15*integ(i(vramp_sidewall))
let q_folded = -1e15*integ(i(vramp_folded))
meas tran sidewall_m130mv_fc find q_sidewall at=270n
meas tran sidewall_m110mv_fc find q_sidewall at=290n
meas tran sidewall_m090mv_fc find q_sidewall at=310n
meas tran sidewall_m070mv_fc find q_sidewall at=330n
meas tran folded_m130mv_fc find q_folded at=270n
meas tran folded_m110mv_fc find q_folded at=290n
meas tran folded_m090mv_fc find q_folded at=310n
meas tran folded_m070mv_fc find q_folded at=330n
let sidewall_step_fc = sidewall_m090mv_fc - sidewall_m110mv_fc - (sidewall_m110mv_fc - sidewall_m130mv_fc + sidewall_m070mv_fc - sidewall_m090mv_fc)/2
let folded_step_fc = folded_m090mv_fc - folded_m110mv_fc - (folded_m110mv_fc - folded_m130mv_fc + folded_m070mv_fc - folded_m090mv_fc)/2
print sidewall_step_fc folded_step_fc
.endc
.end
