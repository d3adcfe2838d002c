reset: frame-end reset of a pixel held over several slots, against a long reset with the same release

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* slot k starts at 5 + 20k ns, every reset ends with the release in slot 13
.param slots = 4
.param release = 265n
.param reference = 12
.param start = {release - slots*20n}
.param start_short = {release - (slots - 1)*20n}
.param start_long = {release - reference*20n}
.csparam slots = {slots}
.csparam release = {release}

* clock, enables and the sequencer's rst levels through kit buffers
vclk clk_src 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0) r=5n
xbclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
ven en_src 0 pwl(0 0 0.1n {vdd})
xben en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_1
xblow 0 0 0 vddd vddd low sky130_fd_sc_hd__buf_1
vrst_n rst_n_src 0 pwl(0 0 {start+1.3n} 0 {start+1.4n} {vdd} {release+1.3n} {vdd} {release+1.4n} 0)
vrst_s rst_s_src 0 pwl(0 0 {start_short+1.3n} 0 {start_short+1.4n} {vdd} {release+1.3n} {vdd} {release+1.4n} 0)
vrst_l rst_l_src 0 pwl(0 0 {start_long+1.3n} 0 {start_long+1.4n} {vdd} {release+1.3n} {vdd} {release+1.4n} 0)
xbrst_n rst_n_src 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_1
xbrst_s rst_s_src 0 0 vddd vddd rst_s sky130_fd_sc_hd__buf_1
xbrst_l rst_l_src 0 0 vddd vddd rst_l sky130_fd_sc_hd__buf_1

* bias for the slew reference
xbias en ibias islew vdda 0 bias
rbias vdda ibias 10k
.nodeset v(xbias.vng)=0.5 v(xbias.vpg)=0.9

xclock clk en en low islew lclk p1 p2u p2v p2s p3 r3 r4u r4 r5 vslew vdda 0 clock_generator
clclk lclk 0 66f

* vm4, unused in a reset
vvm4 vm4_src 0 0.5
rvm4 vm4_src vm4 1k
cvm4 vm4 0 1p

* the row lines and sixteen drivers, eleven idle and the last five for the pixels below
.include benches/row_lines.spice
xcolumns p1 p2u p2v p2s p3 r3 r4u r4 r5 vslew vm4
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low rst_n rst_n rst_s rst_s rst_l
+ idle_sel0 idle_sel1 idle_sel2 idle_sel3 idle_sel4 idle_sel5 idle_sel6 idle_sel7 idle_sel8 idle_sel9 idle_sel10 sel_lo sel_hi sel_los sel_his sel_ref
+ idle_g3_0 idle_g3_1 idle_g3_2 idle_g3_3 idle_g3_4 idle_g3_5 idle_g3_6 idle_g3_7 idle_g3_8 idle_g3_9 idle_g3_10 g3_lo g3_hi g3_los g3_his g3_ref
+ idle_g4_0 idle_g4_1 idle_g4_2 idle_g4_3 idle_g4_4 idle_g4_5 idle_g4_6 idle_g4_7 idle_g4_8 idle_g4_9 idle_g4_10 g4_lo g4_hi g4_los g4_his g4_ref
+ idle_g5_0 idle_g5_1 idle_g5_2 idle_g5_3 idle_g5_4 idle_g5_5 idle_g5_6 idle_g5_7 idle_g5_8 idle_g5_9 idle_g5_10 g5_lo g5_hi g5_los g5_his g5_ref
+ vdda 0 column_drivers

* five pixels on the last five columns: from vthr - 200 mV and vthr + 30 mV for the chosen slots and one slot less,
* and the long reset from vthr - 200 mV that gives the settled level
vvrst vrst_src 0 1.3
.model hold sw vt={vdd/2} vh=0.1 ron=1k roff=1t
vlow low_level 0 1.13
vhigh high_level 0 1.36

rvrst_lo vrst_src vrst_lo 200
xp_lo pd_lo col tail sel_lo vrst_lo g3_lo g4_lo g5_lo vdda 0 pixel
xpd_lo 0 pd_lo sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
s_lo pd_lo low_level hold_lo 0 hold
vhold_lo hold_lo 0 pwl(0 {vdd} {start} {vdd} {start+0.1n} 0)
rvrst_hi vrst_src vrst_hi 200
xp_hi pd_hi col tail sel_hi vrst_hi g3_hi g4_hi g5_hi vdda 0 pixel
xpd_hi 0 pd_hi sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
s_hi pd_hi high_level hold_hi 0 hold
vhold_hi hold_hi 0 pwl(0 {vdd} {start} {vdd} {start+0.1n} 0)
rvrst_los vrst_src vrst_los 200
xp_los pd_los col tail sel_los vrst_los g3_los g4_los g5_los vdda 0 pixel
xpd_los 0 pd_los sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
s_los pd_los low_level hold_los 0 hold
vhold_los hold_los 0 pwl(0 {vdd} {start_short} {vdd} {start_short+0.1n} 0)
rvrst_his vrst_src vrst_his 200
xp_his pd_his col tail sel_his vrst_his g3_his g4_his g5_his vdda 0 pixel
xpd_his 0 pd_his sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
s_his pd_his high_level hold_his 0 hold
vhold_his hold_his 0 pwl(0 {vdd} {start_short} {vdd} {start_short+0.1n} 0)
rvrst_ref vrst_src vrst_ref 200
xp_ref pd_ref col tail sel_ref vrst_ref g3_ref g4_ref g5_ref vdda 0 pixel
xpd_ref 0 pd_ref sky130_fd_pr__diode_pw2nd_05v5 area=131.88 perim=0
s_ref pd_ref low_level hold_ref 0 hold
vhold_ref hold_ref 0 pwl(0 {vdd} {start_long} {vdd} {start_long+0.1n} 0)
rcol vdda col 5k
rtail tail 0 5k

.save v(pd_lo) v(pd_hi) v(pd_los) v(pd_his) v(pd_ref) v(g4_lo) v(g5_lo) v(xcolumns.r3_4) v(xcolumns.r4u_4) v(xcolumns.r5_4)

.control
tran 100p 290n

* pd one slot after the release, against the long reset's level
let tm = release + 18e-9
meas tran v_lo find v(pd_lo) at=tm
meas tran v_hi find v(pd_hi) at=tm
meas tran v_los find v(pd_los) at=tm
meas tran v_his find v(pd_his) at=tm
meas tran v_ref find v(pd_ref) at=tm
let residue_mv = 1000*abs(v_lo - v_ref)
if 1000*abs(v_hi - v_ref) > residue_mv
  let residue_mv = 1000*abs(v_hi - v_ref)
end
let short_residue_mv = 1000*abs(v_los - v_ref)
if 1000*abs(v_his - v_ref) > short_residue_mv
  let short_residue_mv = 1000*abs(v_his - v_ref)
end
let settled_above_vrst_mv = 1000*(v_ref - 1.3)
echo "slots = $&slots"
echo "residue_mv = $&residue_mv"
echo "short_residue_mv = $&short_residue_mv"
echo "settled_above_vrst_mv = $&settled_above_vrst_mv"
.endc
.end
