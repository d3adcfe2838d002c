* latch alone: threshold and clock to q through one pixel on a lumped column

.param pdfirst=1.33 pdtest=1.33
.include "$ROOT/spice/pixel.spice"
.include "$ROOT/spice/sr_latch.spice"

* supplies
vdda vdda 0 {vdd}
vlat vlatch 0 {vdd}

* pixel 0 selected and fifteen others off, all on one node of the column
xp0 pd0 colrow tailrow sel0 vrst vdda vdda vdda vdda 0 pixel
xp1 pd1 colrow tailrow sel1 vrst vdda vdda vdda vdda 0 pixel
xp2 pd2 colrow tailrow sel1 vrst vdda vdda vdda vdda 0 pixel
xp3 pd3 colrow tailrow sel1 vrst vdda vdda vdda vdda 0 pixel
xp4 pd4 colrow tailrow sel1 vrst vdda vdda vdda vdda 0 pixel
xp5 pd5 colrow tailrow sel1 vrst vdda vdda vdda vdda 0 pixel
xp6 pd6 colrow tailrow sel1 vrst vdda vdda vdda vdda 0 pixel
xp7 pd7 colrow tailrow sel1 vrst vdda vdda vdda vdda 0 pixel
xp8 pd8 colrow tailrow sel1 vrst vdda vdda vdda vdda 0 pixel
xp9 pd9 colrow tailrow sel1 vrst vdda vdda vdda vdda 0 pixel
xp10 pd10 colrow tailrow sel1 vrst vdda vdda vdda vdda 0 pixel
xp11 pd11 colrow tailrow sel1 vrst vdda vdda vdda vdda 0 pixel
xp12 pd12 colrow tailrow sel1 vrst vdda vdda vdda vdda 0 pixel
xp13 pd13 colrow tailrow sel1 vrst vdda vdda vdda vdda 0 pixel
xp14 pd14 colrow tailrow sel1 vrst vdda vdda vdda vdda 0 pixel
xp15 pd15 colrow tailrow sel1 vrst vdda vdda vdda vdda 0 pixel
rsel0 vdda sel0 1k
rsel1 sel1 0 1k

* The column and tail wires of the drawn row, 37.4 fF and 59.6 fF as extracted, are lumped
* at the selected pixel, which is taken as the nearest one.
rcol colrow col 1.9
ccol colrow 0 37.4f
rtail tailrow tail 0.6
ctail tailrow 0 59.6f

* reset level
vrstsrc vrstin 0 1.30
rrst vrstin vrst 1k

* photodiodes
vpd0 pdin0 0 pwl(0 {pdfirst} 11n {pdfirst} 11.5n {pdtest} 30n {pdtest})
rpd0 pdin0 pd0 10k
xdpd0 0 pd0 sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
vpdrest pdrest 0 1.30
rpd1 pdrest pd1 10k
rpd2 pdrest pd2 10k
rpd3 pdrest pd3 10k
rpd4 pdrest pd4 10k
rpd5 pdrest pd5 10k
rpd6 pdrest pd6 10k
rpd7 pdrest pd7 10k
rpd8 pdrest pd8 10k
rpd9 pdrest pd9 10k
rpd10 pdrest pd10 10k
rpd11 pdrest pd11 10k
rpd12 pdrest pd12 10k
rpd13 pdrest pd13 10k
rpd14 pdrest pd14 10k
rpd15 pdrest pd15 10k

* threshold
vthrsrc vthrin 0 1.33
rthr vthrin vthr 10k
xcthr vthr 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* latch clock, 20 ns period, high 2 to 10 ns and 22 to 30 ns
vclk clkin 0 pwl(0 0 1.9n 0 2.1n {vdd} 9.9n {vdd} 10.1n 0 21.9n 0 22.1n {vdd} 29.9n {vdd} 30.1n 0)
xclk clkin 0 0 vdda vdda lclk sky130_fd_sc_hd__buf_4

* blocks under test
xlat col tail vthr lclk outp outn vlatch 0 latch
xsr outp outn q qb vlatch 0 sr_latch
xqload q 0 0 vdda vdda qbuf sky130_fd_sc_hd__buf_1

.control
save v(lclk) v(q) v(outp) v(outn) v(vthr) v(vdda) i(vlat)

* Every vector that outlives a run is made here, in the constant plot, because a
* vector made after a tran stays in that run's plot and is lost with it.
let low = 1.12
let high = 1.52
let resolved = 1
let level = low
let test = low
let decisions = vector(2)
let index = 0
let last = 0
let split = 0
let threshold = 0
let vref = 0
let half = 0
let qlevel = 0
let current = 0
let power_sum = 0
let runs = 0
let delay_up = -1
let delay_down = -1

* search range check
while index < 2
  alterparam pdfirst = $&level
  alterparam pdtest = $&level
  reset
  tran 10p 29.5n
  let last = length(v(outp)) - 1
  let decisions[index] = v(outp)[last] - v(outn)[last]
  let level = high
  let index = index + 1
end
if (decisions[0] > -0.9) or (decisions[1] < 0.9)
  let resolved = 0
  echo "error: the search range does not bracket the threshold"
end

* Threshold by bisection. Near the threshold the extracted latch can take more than 3 ns
* to resolve at ss, so each decision is read at 29.5 ns, just before lclk falls.
while (high - low > 1e-4) and (resolved > 0)
  let level = 0.5 * (low + high)
  alterparam pdfirst = $&level
  alterparam pdtest = $&level
  reset
  tran 10p 29.5n
  let last = length(v(outp)) - 1
  let split = v(outp)[last] - v(outn)[last]
  if abs(split) < 0.9
    let resolved = 0
    echo "error: the latch did not resolve at pd = $&level"
  end
  if split < 0
    let low = level
  else
    let high = level
  end
end
let threshold = 0.5 * (low + high)
let vref = v(vthr)[0]
let half = 0.5 * v(vdda)[0]
if resolved > 0
  let threshold_mv = 1000 * (threshold - vref)
  print threshold_mv
end

* rising q after a high pd
let level = threshold + 0.1
let test = threshold - 0.005
alterparam pdfirst = $&level
alterparam pdtest = $&test
reset
tran 10p 30n
meas tran q_before find v(q) at=21.5n
meas tran clock_to_q trig v(lclk) val=$&half td=17n rise=1 targ v(q) val=$&half td=17n rise=1
meas tran supply_current avg i(vlat) from=10n to=30n
let qlevel = q_before
let delay_up = clock_to_q
let current = supply_current
if qlevel > half
  let delay_up = -1
  echo "error: q was high before the rising test"
end
let power_sum = power_sum - current * 2 * half
let runs = runs + 1

* falling q after a low pd
let level = threshold - 0.1
let test = threshold + 0.005
alterparam pdfirst = $&level
alterparam pdtest = $&test
reset
tran 10p 30n
meas tran q_before find v(q) at=21.5n
meas tran clock_to_q trig v(lclk) val=$&half td=17n rise=1 targ v(q) val=$&half td=17n fall=1
meas tran supply_current avg i(vlat) from=10n to=30n
let qlevel = q_before
let delay_down = clock_to_q
let current = supply_current
if qlevel < half
  let delay_down = -1
  echo "error: q was low before the falling test"
end
let power_sum = power_sum - current * 2 * half
let runs = runs + 1

* figures
if (delay_up > 0) and (resolved > 0)
  let delay_up_ns = 1e9 * delay_up
  print delay_up_ns
end
if (delay_down > 0) and (resolved > 0)
  let delay_down_ns = 1e9 * delay_down
  print delay_down_ns
end
if (delay_up > 0) and (delay_down > 0) and (resolved > 0)
  let delay_ns = 1e9 * max(delay_up, delay_down)
  print delay_ns
end
if power_sum > 0
  let power_uw = 1e6 * power_sum / runs
  print power_uw
end
.endc
.end
