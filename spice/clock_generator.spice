.subckt clock_generator clk lclk_enable phase_enable lclk p1 p2 p3 vdda vss

* clock gate
xmg1 ckb clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l, off in power-down
xmg2 ckb phase_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l, off in power-down
xmg3 ckb phase_enable gate vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xmg4 gate clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xmg5 ck ckb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives first resistor
xmg6 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* delay line, one rc stage per phase edge
xr1 ck x1 vss sky130_fd_pr__res_high_po w=0.35 l=24 $ clk to p2 rise
xc1 x1 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ rc node, small to save power
xm1a m1 x1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow input, long l limits crowbar
xm1b m1 x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm1c n1 m1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores edge
xm1d n1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xr2 n1 x2 vss sky130_fd_pr__res_high_po w=0.35 l=30 $ p1 rise
xc2 x2 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ rc node, small to save power
xm2a m2 x2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow input, long l limits crowbar
xm2b m2 x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm2c n2 m2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores edge
xm2d n2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xr3 n2 x3 vss sky130_fd_pr__res_high_po w=0.35 l=228 $ p1 width
xc3 x3 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ rc node, small to save power
xm3a m3 x3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow input, long l limits crowbar
xm3b m3 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm3c n3 m3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores edge
xm3d n3 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xr4 n3 x4 vss sky130_fd_pr__res_high_po w=0.35 l=30 $ p3 rise
xc4 x4 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ rc node, small to save power
xm4a m4 x4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow input, long l limits crowbar
xm4b m4 x4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm4c n4 m4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores edge
xm4d n4 m4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xr5 n4 x5 vss sky130_fd_pr__res_high_po w=0.35 l=30 $ p2 fall
xc5 x5 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ rc node, small to save power
xm5a m5 x5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow input, long l limits crowbar
xm5b m5 x5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm5c n5 m5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores edge
xm5d n5 m5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xr6 n5 x6 vss sky130_fd_pr__res_high_po w=0.35 l=148 $ emptying
xc6 x6 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ rc node, small to save power
xm6a m6 x6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow input, long l limits crowbar
xm6b m6 x6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm6c n6 m6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores edge
xm6d n6 m6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xr7 n6 x7 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ lclk set pulse
xc7 x7 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ rc node, small to save power
xm7a m7 x7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow input, long l limits crowbar
xm7b m7 x7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm7c n7 m7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores edge
xm7d n7 m7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* p2 from taps n1 and m5
xmp2a p2b n1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xmp2b p2b m5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xmp2c p2b n1 p2s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xmp2d p2s m5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xmp2e p2 p2b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row line, about 80 ff
xmp2f p2 p2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row line, about 80 ff

* p1 from taps n2 and m3
xmp1a p1b n2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xmp1b p1b m3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xmp1c p1b n2 p1s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xmp1d p1s m3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xmp1e p1 p1b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row line, about 80 ff
xmp1f p1 p1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row line, about 80 ff

* p3 from taps n4 and m6
xmp3a p3b n4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xmp3b p3b m6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xmp3c p3b n4 p3s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xmp3d p3s m6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xmp3e p3 p3b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row line, about 80 ff
xmp3f p3 p3b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row line, about 80 ff

* lclk latch, set after p3 falls and cleared by the clock edge
xml1 enb lclk_enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xml2 enb lclk_enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xml3 q ck rs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear pulse
xml4 rs m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear pulse
xml5 q enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held clear when disabled
xml6 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch feedback
xml7 r1 ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xml8 r1 m1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xml9 r2 enb r1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xml10 q qb r2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xml11 qb n6 sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set pulse, fast lclk rise
xml12 sn m7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set pulse, fast lclk rise
xml13 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch feedback
xml14 s1 n6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xml15 s1 m7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xml16 qb q s1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xml17 lclk qb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail gate and row line
xml18 lclk qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail gate and row line
.ends
