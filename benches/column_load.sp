* column load: charge that col takes over its swing, drawn row against its schematic

.include "$ROOT/spice/pixel.spice"

vdda vdda 0 {vdd}

* drawn row, pixel 0 selected and every dac off
xrow pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 col tail vrst
+ sel0 sel1 sel1 sel1 sel1 sel1 sel1 sel1 sel1 sel1 sel1 sel1 sel1 sel1 sel1 sel1
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda 0 pixel_row

* the same sixteen pixels without wiring
xs0 pd0 cols tails sel0 vrst vdda vdda vdda vdda 0 pixel
xs1 pd1 cols tails sel1 vrst vdda vdda vdda vdda 0 pixel
xs2 pd2 cols tails sel1 vrst vdda vdda vdda vdda 0 pixel
xs3 pd3 cols tails sel1 vrst vdda vdda vdda vdda 0 pixel
xs4 pd4 cols tails sel1 vrst vdda vdda vdda vdda 0 pixel
xs5 pd5 cols tails sel1 vrst vdda vdda vdda vdda 0 pixel
xs6 pd6 cols tails sel1 vrst vdda vdda vdda vdda 0 pixel
xs7 pd7 cols tails sel1 vrst vdda vdda vdda vdda 0 pixel
xs8 pd8 cols tails sel1 vrst vdda vdda vdda vdda 0 pixel
xs9 pd9 cols tails sel1 vrst vdda vdda vdda vdda 0 pixel
xs10 pd10 cols tails sel1 vrst vdda vdda vdda vdda 0 pixel
xs11 pd11 cols tails sel1 vrst vdda vdda vdda vdda 0 pixel
xs12 pd12 cols tails sel1 vrst vdda vdda vdda vdda 0 pixel
xs13 pd13 cols tails sel1 vrst vdda vdda vdda vdda 0 pixel
xs14 pd14 cols tails sel1 vrst vdda vdda vdda vdda 0 pixel
xs15 pd15 cols tails sel1 vrst vdda vdda vdda vdda 0 pixel

* selects, reset level and tails
rsel0 vdda sel0 1k
rsel1 sel1 0 1k
vrstsrc vrstin 0 1.30
rrst vrstin vrst 1k
rtail tail 0 100
rtails tails 0 100

* Pixel 0's input is held off, so that no channel current adds to the charge on col.
rpd0 pd0 0 10k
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

* both cols from vdd to 0 V in 200 ps, as in an evaluation, each through 1 kohm
vcol colin 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
rcol colin col 1k
vcols colins 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
rcols colins cols 1k

.control
save v(col) v(cols) v(vdda) i(vcol) i(vcols)
tran 5p 15n
meas tran drawn_start find v(col) at=4.9n
meas tran drawn_end find v(col) at=15n
meas tran plain_start find v(cols) at=4.9n
meas tran plain_end find v(cols) at=15n
meas tran drawn_leak find i(vcol) at=15n
meas tran plain_leak find i(vcols) at=15n
meas tran drawn_charge integ i(vcol) from=4.9n to=15n
meas tran plain_charge integ i(vcols) from=4.9n to=15n
let valid = 1
let supply = v(vdda)[0]
if ((drawn_start - drawn_end) < 0.9 * supply) or ((plain_start - plain_end) < 0.9 * supply)
  let valid = 0
  echo "error: col did not complete its swing"
end
if (abs(drawn_leak) > 1e-8) or (abs(plain_leak) > 1e-8)
  let valid = 0
  echo "error: col draws a steady current"
end
if valid > 0
  let drawn = 1e15 * abs(drawn_charge) / (drawn_start - drawn_end)
  let plain = 1e15 * abs(plain_charge) / (plain_start - plain_end)
  let wiring = drawn - plain
  echo "col_total_fF = $&drawn"
  echo "col_devices_fF = $&plain"
  echo "col_wiring_fF = $&wiring"
end
.endc
.end
