.subckt clock_generator clk lclk_enable phase_enable gain0 islew lclk p1 p2u p2v p2s p3 r3 r4u r4 r5 vslew vdda vss

* clock gate
xmg1 ckb clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l, off in power-down
xmg2 ckb phase_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l, off in power-down
xmg3 ckb phase_enable gate vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xmg4 gate clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xmg5 ck ckb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives first resistor
xmg6 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmg7 enb phase_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xmg8 enb phase_enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, long l for leakage

* delay taps, one rc stage an edge
xra ck xa vss sky130_fd_pr__res_high_po w=0.35 l=7 $ clk to p1 rise, after fb and rst settle
xca xa vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ rc node, small to save power
xmaa ma xa vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow input, long l limits crowbar
xmab ma xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for leakage
xmac na ma vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores edge
xmad na ma vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for leakage
xrb na xb vss sky130_fd_pr__res_high_po w=0.35 l=13 $ gap
xcb xb vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ rc node, small to save power
xmba mb xb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow input, long l limits crowbar
xmbb mb xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for leakage
xmbc nb mb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores edge
xmbd nb mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for leakage
xrc nb xc vss sky130_fd_pr__res_high_po w=0.35 l=12 $ gap
xcc xc vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ rc node, small to save power
xmca mc xc vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow input, long l limits crowbar
xmcb mc xc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for leakage
xmcc nc mc vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores edge
xmcd nc mc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for leakage
xrd na xd vss sky130_fd_pr__res_high_po w=0.35 l=150 $ p1 width, fill settles at ss
xcd xd vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ rc node, small to save power
xmda md xd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow input, long l limits crowbar
xmdb md xd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for leakage
xmdc nd md vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores edge
xmdd nd md vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for leakage
xre nd xe vss sky130_fd_pr__res_high_po w=0.35 l=5 $ gap
xce xe vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ rc node, small to save power
xmea me xe vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow input, long l limits crowbar
xmeb me xe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short for the lclk budget
xmec ne me vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores edge
xmed ne me vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for leakage
xrf ne xf vss sky130_fd_pr__res_high_po w=0.35 l=15 $ gap, one gate shorter than p3's path
xcf xf vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ rc node, small to save power
xmfa mf xf vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow input, long l limits crowbar
xmfb mf xf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for leakage
xmfc nf mf vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores edge
xmfd nf mf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for leakage

* fill window
xmp1a p1b na vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xmp1b p1b md vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xmp1c p1b na mp1s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xmp1d mp1s md vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xmp1p p1 p1b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row line, about 70 ff
xmp1n p1 p1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row line, about 70 ff

* g4 pull-up off around the low level
xmpua p2ub na vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xmpub p2ub mf vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xmpuc p2ub na mpus vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xmpud mpus mf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xmpup p2u p2ub vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row line, about 70 ff
xmpun p2u p2ub vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row line, about 70 ff

* g4 low level, vm4 or vss by gain0
xmgn1 gain0b gain0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xmgn2 gain0b gain0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, long l for leakage
xmpva p2vb nb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ predriver
xmpvb p2vb me vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ predriver
xmpvc p2vb gain0b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ predriver
xmpvd p2vb nb mpvs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series
xmpve mpvs me mpvt vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series
xmpvf mpvt gain0b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series
xmpvp p2v p2vb vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ row line, sixteen 6 um gates, up in about 0.3 ns so that the fill holds g4's settling onto vm4
xmpvn p2v p2vb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ row line, sixteen 6 um gates, falls well ahead of p2u
xmpsa p2sb nb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ predriver
xmpsb p2sb me vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ predriver
xmpsc p2sb gain0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ predriver
xmpsd p2sb nb mpss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series
xmpse mpss me mpst vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series
xmpsf mpst gain0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series
xmpsp p2s p2sb vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ row line, as p2v, so g4 reaches vss early in the fill and node b refills
xmpsn p2s p2sb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ row line, as p2v

* reset windows nested by the gaps of taps a, b and c, each closing on a tap's falling edge
xmr5a r5b na vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xmr5b r5b nc vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xmr5c r5b na mr5s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xmr5d mr5s nc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xmr5p r5 r5b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row line, about 70 ff
xmr5n r5 r5b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row line, about 70 ff
xmr4a r4b nb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver, matches the gate count of r4u
xmr4b r4b nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ predriver
xmr4p r4 r4b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row line, about 70 ff
xmr4n r4 r4b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row line, about 70 ff
xmr4ua r4ub na u1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
xmr4ub u1 nc vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
xmr4uc r4ub na vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast r4u rise, ahead of r4
xmr4ud r4ub nc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for leakage
xmr4up r4u r4ub vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row line, about 70 ff
xmr4un r4u r4ub vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row line, about 70 ff

* slew reference, held at vss in power-down so that every g4 pull-up is fully on
xms1 sv enb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch, hvt because its leakage in power-down runs through the diode into the clamp, wide for a small drop at 6 ua
xms2 islew vslew sv vdda sky130_fd_pr__pfet_01v8 w=6.5 l=0.25 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ reference diode, the column's slew device at 1:1 so that both sit in one width bin
xrs islew vslew vss sky130_fd_pr__res_high_po w=0.35 l=2.2 $ closes the diode, about 2 kohm
xms3 vslew enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp in power-down
xcs vslew vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ holds vslew against the coupling of every g4 ramp, to vss so that a supply ramp leaves it low and the slew fast

* g4 replica of a packet, ends p3
* The replica is a column's g4 with extra load, so it trips a margin after the slowest column
* that scales with the ramp. p3 ends one short tap after the trip. The hard pull and the hold at
* VDDA that this tap covers are switch delays, which track the delay stages.
xmq1 sq p2u vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the column's switches
xmq2 repq vslew sq vdda sky130_fd_pr__pfet_01v8 w=6.5 l=0.25 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ a column's slew device
xmq3 repq p2u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ discharges the replica
xmq6 vdda repq vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, m4's size and flavour
xcq repq vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ the column's junctions, overlaps and wire, with margin for the slowest column
xmq4 detq repq vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the column's hard-pull trip
xmq5 detq repq fq vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the column's hard-pull trip
xmq9 fq ne vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the column's footer, on from tap e as p3 is
xmq10 detq phase_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper: holds detq high in power-down, where the footer leaves it floating (at mid-rail it drew 135 na through the detqb inverter at ss and -20 c), and loses to the trip in the slot where phase_enable falls
xmq8 repq vdda qi qi sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the column's fb device, on in a packet, so the ramp also charges its well
xmqa qi vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the column's p2v device, off in the ramp
cqi qi vdda 10f $ the column's p-well to deep n-well, as in the driver
xmqp repq vdda vss vdda sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the column's pass pmos to vm4, off in the ramp
xmq7 repq detq sq vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the column's hard pull
xmp3a p3e mh vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
xmp3e p3b detq p3e vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
xmp3b p3b ne vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
* tap h is stale for a few ns after the replica discharges, so p3 ends only once the replica has
* tripped in this slot
xmp3c p3b mh mp3s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pair, fast p3 rise
xmp3f p3b detq mp3s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pair, fast p3 rise
xmp3d mp3s ne vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pair, fast p3 rise
xmp3p p3 p3b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row line, about 70 ff
xmp3n p3 p3b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ row line, about 70 ff, fast fall ahead of lclk

* g4 replica of a reset, ends r3
xmk1 sk r4u vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the column's switches
xmk2 repk vslew sk vdda sky130_fd_pr__pfet_01v8 w=6.5 l=0.25 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ a column's slew device
xmk3 repk r4u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ discharges the replica
xmk6 vdda repk vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, a gate of m4's flavour whose channel vanishes near the detector's trip
xmk7 dk enb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ detector supply, hvt and off in power-down
xmk4 detk repk dk vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ detector, skewed high
xmk5 detk repk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ detector, weak
* tap a opens r3 before r4 falls, the replica closes it
xmr3a r3c detk vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
xmr3b r3b na r3c vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
xmr3c r3b detk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for leakage
xmr3d r3b na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for leakage
xmr3p r3 r3b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row line, about 70 ff
xmr3n r3 r3b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row line, about 70 ff

* lclk latch, set a gap after p3 falls and cleared by the clock edge
xmqb1 detqb detq vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the detector's load small
xmqb2 detqb detq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the detector's load small
xrh detqb xh vss sky130_fd_pr__res_high_po w=0.35 l=5 $ the replica's lag sets the margin, so this stage is short
xch xh vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ rc node, small to save power
xmha mh xh vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow input, long l limits crowbar
xmhb mh xh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on in power-down, short for the lclk budget
xmhc nh mh vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores edge
xmhd nh mh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for leakage
xri nh xi vss sky130_fd_pr__res_high_po w=0.35 l=84 $ m5 closed to lclk, at least 1 ns at ff
xci xi vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ rc node, small to save power
xmia mi xi vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow input, long l limits crowbar
xmib mi xi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for leakage
xmic ni mi vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores edge
xmid ni mi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l for leakage
xml1 lenb lclk_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xml2 lenb lclk_enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, long l for leakage
xml3 q ck rs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear pulse, short at ss
xml4 rs ma vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear pulse, short at ss
xml5 q lenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held clear when disabled
xml6 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch feedback
xml7 r1 ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xml8 r1 ma vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xml9 r2 lenb r1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xml10 q qb r2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xml11 qb ne sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set, fast lclk rise
xml23 qb ckb sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeps the set window open from clk's fall to the next slot, so a late trip at ss still sets
xml12 sn ni st vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set, fast lclk rise
xml19 st detqb se vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set only once the replica has tripped in this slot
xml21 se lclk_enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ no set while disabled, so lclk stays low through the wake-up wait
xml22 qb lclk_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds qb high while disabled
xml20 s1 detqb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in parallel
xml13 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch feedback
xml14 s1x ne vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dual of xml11 and xml23
xml24 s1 ckb s1x vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dual of xml11 and xml23
xml15 s1 ni vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xml16 qb q s1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xml17 lclk qb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail gate and row line
xml18 lclk qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail gate and row line
.ends
