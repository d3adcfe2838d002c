active: supply power scanning at 50 MHz, gain 1, all sixteen pixels lit
.include benches/row_bench.spice
vlight_scale light_scale 0 1

.param vddd = {vdd}
.param gain_code = 1 osr_code = 0 hold_code = 0
.param down_start = 0 down_end = 0 down_time = 1u up_time = 1 up_end = 0
.param clk_delay = 21n idark = 1p pd_start = 1.25
* half of the gain 1 full scale at tt (6 fC per 320 ns)
.param light = 9n
.param iph0 = {light}
.param iph1 = {light}
.param iph2 = {light}
.param iph3 = {light}
.param iph4 = {light}
.param iph5 = {light}
.param iph6 = {light}
.param iph7 = {light}
.param iph8 = {light}
.param iph9 = {light}
.param iph10 = {light}
.param iph11 = {light}
.param iph12 = {light}
.param iph13 = {light}
.param iph14 = {light}
.param iph15 = {light}

* the photodiodes float, so the whole row runs at the convergence record's reference (design notes)
.options klu bypass=0 reltol=1e-3

* frames run from about 1.45 us, two scan cycles are averaged
.control
save i(vdda) i(vddd) v(vdda) v(vddd)
tran 20n 2.15u
let supply_power = -v(vdda)*i(vdda)
let logic_power = -v(vddd)*i(vddd)
meas tran supply_average avg supply_power from=1.5u to=2.14u
meas tran logic_average avg logic_power from=1.5u to=2.14u
let power_mw = supply_average*1e3
let logic_mw = logic_average*1e3
print power_mw logic_mw
.endc
.end
