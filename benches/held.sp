held: pixel 0 held selected at gain 0 and osr 128, mid-scale light, its first frame after wake-up
.include benches/row_bench.spice

.param vddd = {vdd}
.param gain_code = 0 osr_code = 3 hold_code = 16
.param down_start = 0 down_end = 0 down_time = 1u up_time = 1 up_end = 0
.param clk_delay = 21n idark = 1p pd_start = 1.25

* Mid-scale is half of one gain 0 packet per 20 ns. The characterisation writes held_amps
* from the packet that it measured at the same corner.
.param held_amps = 372n
.param iph0 = {held_amps}
.param iph1 = 0 iph2 = 0 iph3 = 0 iph4 = 0 iph5 = 0 iph6 = 0 iph7 = 0 iph8 = 0
.param iph9 = 0 iph10 = 0 iph11 = 0 iph12 = 0 iph13 = 0 iph14 = 0 iph15 = 0
vlight light_scale 0 1
.csparam held_amps = {held_amps}
.csparam idark = {idark}

* the frame's last decision is logged at 3.651 us
.param tstop = 3.7u
.csparam tstop = {tstop}

* the convergence record's reference, as in the other whole-row benches
.options klu bypass=0 reltol=1e-3

.control
save v(q) i(vcharge0)
tran 20n $&tstop
let charge = integ(i(vcharge0))
linearize charge
wrdata held_charge.txt charge
print held_amps idark
.endc
.end
