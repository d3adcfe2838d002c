powerdown: supply current after entry into power-down from scanning, clk running, no light and no dark current
.include benches/row_bench.spice
vlight_scale light_scale 0 1

.param vddd = {vdd}
.param gain_code = 3 osr_code = 4 hold_code = 0
.param down_start = 0 down_end = 1 down_time = 2.1u up_time = 1 up_end = 1
.param clk_delay = 21n idark = 0 pd_start = 1.3
.param iph0 = 0
.param iph1 = 0
.param iph2 = 0
.param iph3 = 0
.param iph4 = 0
.param iph5 = 0
.param iph6 = 0
.param iph7 = 0
.param iph8 = 0
.param iph9 = 0
.param iph10 = 0
.param iph11 = 0
.param iph12 = 0
.param iph13 = 0
.param iph14 = 0
.param iph15 = 0

* the photodiodes float, so the whole row runs at the convergence record's reference (design notes)
.options klu bypass=0 reltol=1e-3

* The row wakes up at the end of reset (45 ns) and scans from about 1.4 us. power_down rises
* after two scan cycles of scanning, and the average starts 500 ns after entry.
.control
save i(vdda) i(vddd)
tran 20n 3.6u
meas tran supply_current avg i(vdda) from=2.6u to=3.6u
meas tran logic_current avg i(vddd) from=2.6u to=3.6u
let supply_na = -supply_current*1e9
let vddd_na = -logic_current*1e9
print supply_na vddd_na
.endc
.end
