spindle-tx driver behind its multiplexers: near-end swing, tap de-emphasis, return loss, off-side currents

.param ui=250p
* 40 ps from 20 to 80 % on the data lanes, 50 ps on the clocks, as 0 to 100 % ramps
.param ramp={40p/0.6}
.param clock_ramp=83.3p
.csparam ui={ui}
.csparam supply={vdd}

* nominal tails at full codes and at mid-scale codes (post 16, pre 8)
.param main_nominal=12m
.param post_nominal=9.3m
.param pre_nominal=3m
.param post_mid_nominal=4.8m
.param pre_mid_nominal=1.6m
.csparam main_nominal={main_nominal}
.csparam post_nominal={post_nominal}
.csparam pre_nominal={pre_nominal}
.csparam post_mid_nominal={post_mid_nominal}
.csparam pre_mid_nominal={pre_mid_nominal}

Vsupply vdd 0 {vdd}

* retimer output stage with its cross pair
.subckt data_out in_p in_n out_p out_n vdd vss
xnp out_p in_p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xpp out_p in_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xnn out_n in_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xpn out_n in_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcn1 out_n out_p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.9 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcp1 out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcn2 out_p out_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.9 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcp2 out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* clkbuf's multiplexer-side path, trimmed to mid code as on CK0 and CK180
.subckt clock_out in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xn1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=14 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* outc inverter, whose own load is the lane's CMOS side
xp3 outc mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xn3 outc mid vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* trim capacitance at code 32
xs5 mid vdd cap5 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=32 m=32
xc5 vss cap5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=32 m=32
cw mid vss 2f
.ends

* phases through 50 ohm, started inside the B3 window like the mux4 bench
* The multiplexer-side phase of clkquad drives the three multiplexers and its 30 fF of wire.
Vck0 ck0_src 0 pulse(0 {vdd} {0.25n-clock_ramp/2} {clock_ramp} {clock_ramp} {0.5n-clock_ramp} 1n)
Vck90 ck90_src 0 pulse(0 {vdd} {0.5n-clock_ramp/2} {clock_ramp} {clock_ramp} {0.5n-clock_ramp} 1n)
Vck180 ck180_src 0 pulse({vdd} 0 {0.25n-clock_ramp/2} {clock_ramp} {clock_ramp} {0.5n-clock_ramp} 1n)
Vck270 ck270_src 0 pulse({vdd} 0 {0.5n-clock_ramp/2} {clock_ramp} {clock_ramp} {0.5n-clock_ramp} 1n)
Rck0 ck0_src ck0 50
Rck90 ck90_src ck90 50
Rck180 ck180_src ck180 50
Rck270 ck270_src ck270 50
Xck0 ck0 ckm0 vdd 0 clock_out
Xck90 ck90 ckm90 vdd 0 clock_out
Xck180 ck180 ckm180 vdd 0 clock_out
Xck270 ck270 ckm270 vdd 0 clock_out
Cw_ck0 ckm0 0 30f
Cw_ck90 ckm90 0 30f
Cw_ck180 ckm180 0 30f
Cw_ck270 ckm270 0 30f

* data lanes
* Bits leave at 0.25 ns + n x 250 ps: zeros, eight ones (bits 4 to 11), eight zeros, then 1010 from
* bit 20. Lane k of a multiplexer carries the bits of branch Bk, one nibble a clock cycle, and changes
* half a cycle away from its window. Pre lanes carry bit n+1, so the pre B3 lane runs one nibble ahead,
* and post lanes bit n-1, so the post B0 lane runs one nibble behind. The operating points take the DC
* values, an isolated one: ones on the main lanes and zeros on the tap lanes.
* Wires carry tx_lane's estimates, 8 fF on each lane and 15 fF on each multiplexer output. A zero-volt
* source sits between each multiplexer output and its driver gate for the off-side runs.

* main lanes
vmain0_p main0_src_p 0 dc {0} pwl(0 {vdd} {0.875n-ramp/2} {vdd} {0.875n+ramp/2} {0} {2.875n-ramp/2} {0} {2.875n+ramp/2} {vdd} {4.875n-ramp/2} {vdd} {4.875n+ramp/2} {0})
vmain0_n main0_src_n 0 dc {vdd} pwl(0 {0} {0.875n-ramp/2} {0} {0.875n+ramp/2} {vdd} {2.875n-ramp/2} {vdd} {2.875n+ramp/2} {0} {4.875n-ramp/2} {0} {4.875n+ramp/2} {vdd})
vmain1_p main1_src_p 0 dc {0} pwl(0 {vdd} {1.125n-ramp/2} {vdd} {1.125n+ramp/2} {0} {3.125n-ramp/2} {0} {3.125n+ramp/2} {vdd})
vmain1_n main1_src_n 0 dc {vdd} pwl(0 {0} {1.125n-ramp/2} {0} {1.125n+ramp/2} {vdd} {3.125n-ramp/2} {vdd} {3.125n+ramp/2} {0})
vmain2_p main2_src_p 0 dc {0} pwl(0 {vdd} {1.375n-ramp/2} {vdd} {1.375n+ramp/2} {0} {3.375n-ramp/2} {0} {3.375n+ramp/2} {vdd} {5.375n-ramp/2} {vdd} {5.375n+ramp/2} {0})
vmain2_n main2_src_n 0 dc {vdd} pwl(0 {0} {1.375n-ramp/2} {0} {1.375n+ramp/2} {vdd} {3.375n-ramp/2} {vdd} {3.375n+ramp/2} {0} {5.375n-ramp/2} {0} {5.375n+ramp/2} {vdd})
vmain3_p main3_src_p 0 dc {0} pwl(0 {vdd} {1.625n-ramp/2} {vdd} {1.625n+ramp/2} {0} {3.625n-ramp/2} {0} {3.625n+ramp/2} {vdd})
vmain3_n main3_src_n 0 dc {vdd} pwl(0 {0} {1.625n-ramp/2} {0} {1.625n+ramp/2} {vdd} {3.625n-ramp/2} {vdd} {3.625n+ramp/2} {0})
rmain0_p main0_src_p main0_in_p 50
rmain0_n main0_src_n main0_in_n 50
rmain1_p main1_src_p main1_in_p 50
rmain1_n main1_src_n main1_in_n 50
rmain2_p main2_src_p main2_in_p 50
rmain2_n main2_src_n main2_in_n 50
rmain3_p main3_src_p main3_in_p 50
rmain3_n main3_src_n main3_in_n 50
xdata_main0 main0_in_p main0_in_n main_p0 main_n0 vdd 0 data_out
xdata_main1 main1_in_p main1_in_n main_p1 main_n1 vdd 0 data_out
xdata_main2 main2_in_p main2_in_n main_p2 main_n2 vdd 0 data_out
xdata_main3 main3_in_p main3_in_n main_p3 main_n3 vdd 0 data_out
cw_main_p0 main_p0 0 8f
cw_main_n0 main_n0 0 8f
cw_main_p1 main_p1 0 8f
cw_main_n1 main_n1 0 8f
cw_main_p2 main_p2 0 8f
cw_main_n2 main_n2 0 8f
cw_main_p3 main_p3 0 8f
cw_main_n3 main_n3 0 8f
xmux_main main_p3 main_p2 main_p1 main_p0 main_n3 main_n2 main_n1 main_n0 ckm0 ckm90 ckm180 ckm270
+ mux_main_p mux_main_n tail_main vdd 0 mux4
cw_mux_main_p mux_main_p 0 15f
cw_mux_main_n mux_main_n 0 15f
vgate_main_p mux_main_p gate_main_p 0
vgate_main_n mux_main_n gate_main_n 0

* pre lanes
vpre0_p pre0_src_p 0 dc {vdd} pwl(0 {vdd} {0.875n-ramp/2} {vdd} {0.875n+ramp/2} {0} {2.875n-ramp/2} {0} {2.875n+ramp/2} {vdd})
vpre0_n pre0_src_n 0 dc {0} pwl(0 {0} {0.875n-ramp/2} {0} {0.875n+ramp/2} {vdd} {2.875n-ramp/2} {vdd} {2.875n+ramp/2} {0})
vpre1_p pre1_src_p 0 dc {vdd} pwl(0 {vdd} {1.125n-ramp/2} {vdd} {1.125n+ramp/2} {0} {3.125n-ramp/2} {0} {3.125n+ramp/2} {vdd} {5.125n-ramp/2} {vdd} {5.125n+ramp/2} {0})
vpre1_n pre1_src_n 0 dc {0} pwl(0 {0} {1.125n-ramp/2} {0} {1.125n+ramp/2} {vdd} {3.125n-ramp/2} {vdd} {3.125n+ramp/2} {0} {5.125n-ramp/2} {0} {5.125n+ramp/2} {vdd})
vpre2_p pre2_src_p 0 dc {vdd} pwl(0 {vdd} {1.375n-ramp/2} {vdd} {1.375n+ramp/2} {0} {3.375n-ramp/2} {0} {3.375n+ramp/2} {vdd})
vpre2_n pre2_src_n 0 dc {0} pwl(0 {0} {1.375n-ramp/2} {0} {1.375n+ramp/2} {vdd} {3.375n-ramp/2} {vdd} {3.375n+ramp/2} {0})
vpre3_p pre3_src_p 0 dc {vdd} pwl(0 {0} {2.625n-ramp/2} {0} {2.625n+ramp/2} {vdd} {4.625n-ramp/2} {vdd} {4.625n+ramp/2} {0})
vpre3_n pre3_src_n 0 dc {0} pwl(0 {vdd} {2.625n-ramp/2} {vdd} {2.625n+ramp/2} {0} {4.625n-ramp/2} {0} {4.625n+ramp/2} {vdd})
rpre0_p pre0_src_p pre0_in_p 50
rpre0_n pre0_src_n pre0_in_n 50
rpre1_p pre1_src_p pre1_in_p 50
rpre1_n pre1_src_n pre1_in_n 50
rpre2_p pre2_src_p pre2_in_p 50
rpre2_n pre2_src_n pre2_in_n 50
rpre3_p pre3_src_p pre3_in_p 50
rpre3_n pre3_src_n pre3_in_n 50
xdata_pre0 pre0_in_p pre0_in_n pre_p0 pre_n0 vdd 0 data_out
xdata_pre1 pre1_in_p pre1_in_n pre_p1 pre_n1 vdd 0 data_out
xdata_pre2 pre2_in_p pre2_in_n pre_p2 pre_n2 vdd 0 data_out
xdata_pre3 pre3_in_p pre3_in_n pre_p3 pre_n3 vdd 0 data_out
cw_pre_p0 pre_p0 0 8f
cw_pre_n0 pre_n0 0 8f
cw_pre_p1 pre_p1 0 8f
cw_pre_n1 pre_n1 0 8f
cw_pre_p2 pre_p2 0 8f
cw_pre_n2 pre_n2 0 8f
cw_pre_p3 pre_p3 0 8f
cw_pre_n3 pre_n3 0 8f
xmux_pre pre_p3 pre_p2 pre_p1 pre_p0 pre_n3 pre_n2 pre_n1 pre_n0 ckm0 ckm90 ckm180 ckm270
+ mux_pre_p mux_pre_n tail_pre vdd 0 mux4_pre
cw_mux_pre_p mux_pre_p 0 15f
cw_mux_pre_n mux_pre_n 0 15f
vgate_pre_p mux_pre_p gate_pre_p 0
vgate_pre_n mux_pre_n gate_pre_n 0

* post lanes
vpost0_p post0_src_p 0 dc {vdd} pwl(0 {vdd} {1.875n-ramp/2} {vdd} {1.875n+ramp/2} {0} {3.875n-ramp/2} {0} {3.875n+ramp/2} {vdd})
vpost0_n post0_src_n 0 dc {0} pwl(0 {0} {1.875n-ramp/2} {0} {1.875n+ramp/2} {vdd} {3.875n-ramp/2} {vdd} {3.875n+ramp/2} {0})
vpost1_p post1_src_p 0 dc {vdd} pwl(0 {vdd} {1.125n-ramp/2} {vdd} {1.125n+ramp/2} {0} {3.125n-ramp/2} {0} {3.125n+ramp/2} {vdd} {5.125n-ramp/2} {vdd} {5.125n+ramp/2} {0})
vpost1_n post1_src_n 0 dc {0} pwl(0 {0} {1.125n-ramp/2} {0} {1.125n+ramp/2} {vdd} {3.125n-ramp/2} {vdd} {3.125n+ramp/2} {0} {5.125n-ramp/2} {0} {5.125n+ramp/2} {vdd})
vpost2_p post2_src_p 0 dc {vdd} pwl(0 {vdd} {1.375n-ramp/2} {vdd} {1.375n+ramp/2} {0} {3.375n-ramp/2} {0} {3.375n+ramp/2} {vdd})
vpost2_n post2_src_n 0 dc {0} pwl(0 {0} {1.375n-ramp/2} {0} {1.375n+ramp/2} {vdd} {3.375n-ramp/2} {vdd} {3.375n+ramp/2} {0})
vpost3_p post3_src_p 0 dc {vdd} pwl(0 {vdd} {1.625n-ramp/2} {vdd} {1.625n+ramp/2} {0} {3.625n-ramp/2} {0} {3.625n+ramp/2} {vdd} {5.625n-ramp/2} {vdd} {5.625n+ramp/2} {0})
vpost3_n post3_src_n 0 dc {0} pwl(0 {0} {1.625n-ramp/2} {0} {1.625n+ramp/2} {vdd} {3.625n-ramp/2} {vdd} {3.625n+ramp/2} {0} {5.625n-ramp/2} {0} {5.625n+ramp/2} {vdd})
rpost0_p post0_src_p post0_in_p 50
rpost0_n post0_src_n post0_in_n 50
rpost1_p post1_src_p post1_in_p 50
rpost1_n post1_src_n post1_in_n 50
rpost2_p post2_src_p post2_in_p 50
rpost2_n post2_src_n post2_in_n 50
rpost3_p post3_src_p post3_in_p 50
rpost3_n post3_src_n post3_in_n 50
xdata_post0 post0_in_p post0_in_n post_p0 post_n0 vdd 0 data_out
xdata_post1 post1_in_p post1_in_n post_p1 post_n1 vdd 0 data_out
xdata_post2 post2_in_p post2_in_n post_p2 post_n2 vdd 0 data_out
xdata_post3 post3_in_p post3_in_n post_p3 post_n3 vdd 0 data_out
cw_post_p0 post_p0 0 8f
cw_post_n0 post_n0 0 8f
cw_post_p1 post_p1 0 8f
cw_post_n1 post_n1 0 8f
cw_post_p2 post_p2 0 8f
cw_post_n2 post_n2 0 8f
cw_post_p3 post_p3 0 8f
cw_post_n3 post_n3 0 8f
xmux_post post_p3 post_p2 post_p1 post_p0 post_n3 post_n2 post_n1 post_n0 ckm0 ckm90 ckm180 ckm270
+ mux_post_p mux_post_n tail_post vdd 0 mux4_post
cw_mux_post_p mux_post_p 0 15f
cw_mux_post_n mux_post_n 0 15f
vgate_post_p mux_post_p gate_post_p 0
vgate_post_n mux_post_n gate_post_n 0

* bias with the multiplexer tails
Vbias_en en 0 {vdd}
Iref vdd iref_source 100u
Riref iref_source iref 50
Xbias iref en bias_main bias_pre bias_post ibias vdd 0 bias

* tail ammeters, between each bias tail and its multiplexer, so that the tail device's own drain
* capacitance is on the far side and each reads what the multiplexer's switches carry
Vtail_main tail_main bias_main 0
Vtail_pre tail_pre bias_pre 0
Vtail_post tail_post bias_post 0
.save all @m.xbias.xmn9.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmn10.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xbias.xmn11.msky130_fd_pr__nfet_01v8[vdsat]

* driver with its codes, pads and load
* The driver's supply comes through a source of its own, for the tap tails below.
* The bits below each MSB have a source of their own, which takes them off for the mid-scale codes.
* A zero-volt source in series with the MSB's, as first drawn, stopped the transient at its first
* step under ngspice's HSPICE-compatible mode, which signoff sets.
Vpre_code pre_code 0 0
Vpost_code post_code 0 0
Vpre_low pre_low 0 0
Vpost_low post_low 0 0
Vsupply_driver vdd vdd_driver 0
Xdriver gate_main_p gate_main_n gate_pre_p gate_pre_n gate_post_p gate_post_n pre_code pre_low pre_low pre_low
+ post_code post_low post_low post_low post_low ibias padp padn vdd_driver 0 driver
Xesd_p padp vdd 0 pad_esd
Xesd_n padn vdd 0 pad_esd
Rterm padp padn 100

* return loss and off-side fixture, idle in the transient runs
Itest padn padp dc 0 ac 1
Idraw_p padp 0 dc 0
Idraw_n padn 0 dc 0

* KLU takes a sixth off the run, and every figure agrees with Sparse's to five digits.
.option klu

.control
set num_threads=1

* FFE off
* An 8 ps step limit moves every figure by under 0.5 mV or 0.003 dB against 0.5 ps, in a seventh of the time.
tran 0.5p 7.9n 0 8p
let ffe_off = v(padp) - v(padn)
meas tran zero_run find ffe_off at=1n
if zero_run > -20m
  echo error: the pad holds no zero before the run of ones, so no bit can be placed
  quit 1
end
meas tran edge when ffe_off=0 rise=1 from=1n to=2.25n

* bit n sampled at its middle, counted from the crossing that starts bit 4
let time_04 = edge + 0.5*ui
let time_08 = edge + 4.5*ui
let time_11 = edge + 7.5*ui
let time_12 = edge + 8.5*ui
let time_16 = edge + 12.5*ui
let time_19 = edge + 15.5*ui
set time_04 = $&time_04
set time_08 = $&time_08
set time_11 = $&time_11
set time_12 = $&time_12
set time_16 = $&time_16
set time_19 = $&time_19
meas tran ffe_off_04 find ffe_off at=$time_04
meas tran ffe_off_08 find ffe_off at=$time_08
meas tran ffe_off_11 find ffe_off at=$time_11
meas tran ffe_off_12 find ffe_off at=$time_12
meas tran ffe_off_16 find ffe_off at=$time_16
meas tran ffe_off_19 find ffe_off at=$time_19
let swing_vppd = ffe_off_08 - ffe_off_16
let post_zero_db = 20*log10((ffe_off_04 - ffe_off_12)/swing_vppd)
let pre_zero_db = 20*log10((ffe_off_11 - ffe_off_19)/swing_vppd)
print swing_vppd post_zero_db pre_zero_db

* static swing of each multiplexer, at the fifth bit of its own runs
* The lane that carries a run's next value changes one to three bits before that value leaves and kicks
* the output, so the levels are taken before any such change. Pre runs start one bit early and post runs
* one bit late.
let time_07 = edge + 3.5*ui
let time_09 = edge + 5.5*ui
let time_15 = edge + 11.5*ui
let time_17 = edge + 13.5*ui
set time_07 = $&time_07
set time_09 = $&time_09
set time_15 = $&time_15
set time_17 = $&time_17
meas tran main_p_high find v(mux_main_p) at=$time_08
meas tran main_p_low find v(mux_main_p) at=$time_16
meas tran main_n_high find v(mux_main_n) at=$time_16
meas tran main_n_low find v(mux_main_n) at=$time_08
meas tran pre_p_high find v(mux_pre_p) at=$time_07
meas tran pre_p_low find v(mux_pre_p) at=$time_15
meas tran pre_n_high find v(mux_pre_n) at=$time_15
meas tran pre_n_low find v(mux_pre_n) at=$time_07
meas tran post_p_high find v(mux_post_p) at=$time_09
meas tran post_p_low find v(mux_post_p) at=$time_17
meas tran post_n_high find v(mux_post_n) at=$time_17
meas tran post_n_low find v(mux_post_n) at=$time_09
let main_static_se_v = main_p_high - main_p_low
if main_n_high - main_n_low < main_static_se_v
  let main_static_se_v = main_n_high - main_n_low
end
let pre_static_se_v = pre_p_high - pre_p_low
if pre_n_high - pre_n_low < pre_static_se_v
  let pre_static_se_v = pre_n_high - pre_n_low
end
let post_static_se_v = post_p_high - post_p_low
if post_n_high - post_n_low < post_static_se_v
  let post_static_se_v = post_n_high - post_n_low
end
print main_static_se_v pre_static_se_v post_static_se_v

* 1010 on the main multiplexer over bits 24 to 27, a clock cycle after it starts
let from_1010 = edge + 20*ui
let to_1010 = edge + 24*ui
set from_1010 = $&from_1010
set to_1010 = $&to_1010
meas tran main_1010_p pp v(mux_main_p) from=$from_1010 to=$to_1010
meas tran main_1010_n pp v(mux_main_n) from=$from_1010 to=$to_1010
let main_1010_se_v = main_1010_p
if main_1010_n < main_1010_se_v
  let main_1010_se_v = main_1010_n
end
print main_1010_se_v

* post code 31
* The post tap lifts the first bit of a run and the pre tap the last one, so bits 4 and 12 or 11 and 19
* are set against the middle of the runs (bits 8 and 16).
alter vpost_code = supply
alter vpost_low = supply
tran 0.5p 5.8n 0 8p
let post = v(padp) - v(padn)
meas tran post_04 find post at=$time_04
meas tran post_08 find post at=$time_08
meas tran post_12 find post at=$time_12
meas tran post_16 find post at=$time_16
let post_max_db = 20*log10((post_04 - post_12)/(post_08 - post_16))
print post_max_db

* pre code 15
alter vpost_code = 0
alter vpost_low = 0
alter vpre_code = supply
alter vpre_low = supply
tran 0.5p 5.8n 0 8p
let pre = v(padp) - v(padn)
meas tran pre_08 find pre at=$time_08
meas tran pre_11 find pre at=$time_11
meas tran pre_16 find pre at=$time_16
meas tran pre_19 find pre at=$time_19
let pre_max_db = 20*log10((pre_11 - pre_19)/(pre_08 - pre_16))
print pre_max_db

* return loss at full codes, multiplexers static, no termination
* The test source is a differential current, so the measured impedance is the driver's own.
alter vpost_code = supply
alter vpost_low = supply
alter rterm = 1e12
ac dec 50 10meg 2g
let zdiff = v(padp) - v(padn)
let gamma = (zdiff - 100)/(zdiff + 100)
let loss = -db(gamma)
let rl_db = vecmin(loss)
print rl_db
let cpad = 2*imag(1/zdiff[length(zdiff)-1])/(2*pi*frequency[length(frequency)-1])*1e15
echo pad node capacitance at 2 GHz, fF: $&cpad

* off-side currents at full codes
* The operating point holds an isolated one, so all three pairs are steered to padn and only the off
* devices draw current from padp. Grounding one off gate, behind its multiplexer's output, removes that
* pair's off current, which we solve from the shift of both pads and their response to 100 uA drawn from
* each. Each tap's tail is the drop in supply current with its code off, while its nominal tail is drawn
* from padn so that the pads hold still.
* The pads move by a fraction of a microvolt at -40 C, so the operating points get a tight tolerance.
option reltol=1e-6
alter rterm = 100
op
set steered = $curplot
let main_off_gate = v(gate_main_n)
let post_off_gate = v(gate_post_p)
let pre_off_gate = v(gate_pre_p)
let main_on_gate = v(gate_main_p)
let post_on_gate = v(gate_post_n)
let pre_on_gate = v(gate_pre_n)
echo gate levels in V, on then off, of the main, post and pre pairs: $&main_on_gate $&main_off_gate $&post_on_gate $&post_off_gate $&pre_on_gate $&pre_off_gate
set main_off_gate = $&main_off_gate
set post_off_gate = $&post_off_gate
set pre_off_gate = $&pre_off_gate

* pad response
alter idraw_p dc = 100u
op
set drawn_p = $curplot
alter idraw_p dc = 0
alter idraw_n dc = 100u
op
set drawn_n = $curplot
alter idraw_n dc = 0

* one off gate grounded at a time
alter vgate_main_n = $main_off_gate
op
set main_clean = $curplot
alter vgate_main_n = 0
alter vgate_post_p = $post_off_gate
op
set post_clean = $curplot
alter vgate_post_p = 0
alter vgate_pre_p = $pre_off_gate
op
set pre_clean = $curplot
alter vgate_pre_p = 0

* tap tails
alter vpost_code = 0
alter vpost_low = 0
alter idraw_n dc = post_nominal
op
set post_idle = $curplot
alter vpost_code = supply
alter vpost_low = supply
alter idraw_n dc = pre_nominal
alter vpre_code = 0
alter vpre_low = 0
op
set pre_idle = $curplot

* tails at mid-scale codes
* The unit drains sit higher here than at full codes, so the tails run at a different point of
* their output curve.
alter vpre_code = supply
alter vpost_low = 0
alter vpre_low = 0
alter idraw_n dc = 0
op
set mid = $curplot
alter vpost_code = 0
alter idraw_n dc = post_mid_nominal
op
set post_mid_idle = $curplot
alter vpost_code = supply
alter vpre_code = 0
alter idraw_n dc = pre_mid_nominal
op
set pre_mid_idle = $curplot

let z_pp = ({$steered}.v(padp) - {$drawn_p}.v(padp))/100u
let z_np = ({$steered}.v(padn) - {$drawn_p}.v(padn))/100u
let z_pn = ({$steered}.v(padp) - {$drawn_n}.v(padp))/100u
let z_nn = ({$steered}.v(padn) - {$drawn_n}.v(padn))/100u
let z_det = z_pp*z_nn - z_pn*z_np
let main_off = (z_nn*({$main_clean}.v(padp) - {$steered}.v(padp)) - z_pn*({$main_clean}.v(padn) - {$steered}.v(padn)))/z_det
let post_off = (z_nn*({$post_clean}.v(padp) - {$steered}.v(padp)) - z_pn*({$post_clean}.v(padn) - {$steered}.v(padn)))/z_det
let pre_off = (z_nn*({$pre_clean}.v(padp) - {$steered}.v(padp)) - z_pn*({$pre_clean}.v(padn) - {$steered}.v(padn)))/z_det
let post_tail = {$steered}.i(vsupply_driver) - {$post_idle}.i(vsupply_driver) + post_nominal
let pre_tail = {$steered}.i(vsupply_driver) - {$pre_idle}.i(vsupply_driver) + pre_nominal
let main_tail = {$steered}.i(vsupply_driver) - post_tail - pre_tail
let main_ma = 1e3*main_tail
let post_ma = 1e3*post_tail
let pre_ma = 1e3*pre_tail
echo tails at full codes in mA (main, post, pre): $&main_ma $&post_ma $&pre_ma
let post_mid_tail = {$mid}.i(vsupply_driver) - {$post_mid_idle}.i(vsupply_driver) + post_mid_nominal
let pre_mid_tail = {$mid}.i(vsupply_driver) - {$pre_mid_idle}.i(vsupply_driver) + pre_mid_nominal
let main_mid_tail = {$mid}.i(vsupply_driver) - post_mid_tail - pre_mid_tail
let main_mid_ma = 1e3*main_mid_tail
let post_mid_ma = 1e3*post_mid_tail
let pre_mid_ma = 1e3*pre_mid_tail
echo tails at mid-scale codes (post 16, pre 8) in mA (main, post, pre): $&main_mid_ma $&post_mid_ma $&pre_mid_ma

* tail errors against nominal
let main_tail_err_pct = 100*(main_tail/main_nominal - 1)
let post_tail_err_pct = 100*(post_tail/post_nominal - 1)
let pre_tail_err_pct = 100*(pre_tail/pre_nominal - 1)
let main_mid_tail_err_pct = 100*(main_mid_tail/main_nominal - 1)
let post_mid_tail_err_pct = 100*(post_mid_tail/post_mid_nominal - 1)
let pre_mid_tail_err_pct = 100*(pre_mid_tail/pre_mid_nominal - 1)
let tail_err_worst_pct = abs(main_tail_err_pct)
if abs(post_tail_err_pct) > tail_err_worst_pct
  let tail_err_worst_pct = abs(post_tail_err_pct)
end
if abs(pre_tail_err_pct) > tail_err_worst_pct
  let tail_err_worst_pct = abs(pre_tail_err_pct)
end
if abs(main_mid_tail_err_pct) > tail_err_worst_pct
  let tail_err_worst_pct = abs(main_mid_tail_err_pct)
end
if abs(post_mid_tail_err_pct) > tail_err_worst_pct
  let tail_err_worst_pct = abs(post_mid_tail_err_pct)
end
if abs(pre_mid_tail_err_pct) > tail_err_worst_pct
  let tail_err_worst_pct = abs(pre_mid_tail_err_pct)
end
print main_tail_err_pct post_tail_err_pct pre_tail_err_pct
print main_mid_tail_err_pct post_mid_tail_err_pct pre_mid_tail_err_pct
print tail_err_worst_pct

let main_off_ua = 1e6*main_off
let post_off_ua = 1e6*post_off
let pre_off_ua = 1e6*pre_off
echo off-side currents in uA (main, post, pre): $&main_off_ua $&post_off_ua $&pre_off_ua

* A missing tail leaves nothing to divide by, so the run is voided with an error line.
if main_tail < 0.1*main_nominal | post_tail < 0.1*post_nominal | pre_tail < 0.1*pre_nominal
  echo error: a pair of the driver carries almost no tail current, so its off-side current is void
else
  let off_main_pct = 100*main_off/main_tail
  let off_post_pct = 100*post_off/post_tail
  let off_pre_pct = 100*pre_off/pre_tail
  let off_worst_pct = off_main_pct
  if off_post_pct > off_worst_pct
    let off_worst_pct = off_post_pct
  end
  if off_pre_pct > off_worst_pct
    let off_worst_pct = off_pre_pct
  end
  print off_main_pct off_post_pct off_pre_pct off_worst_pct
end

* tail headroom and handoff dip of each multiplexer, over five whole clock cycles of the FFE-off run
* The headroom is taken against the bias tail device's own vdsat.
setplot tran1
let inside = (time ge 2.5n) & (time le 7.5n)
let main_headroom = v(tail_main) - @m.xbias.xmn9.msky130_fd_pr__nfet_01v8[vdsat] + 10*(1 - inside)
let pre_headroom = v(tail_pre) - @m.xbias.xmn10.msky130_fd_pr__nfet_01v8[vdsat] + 10*(1 - inside)
let post_headroom = v(tail_post) - @m.xbias.xmn11.msky130_fd_pr__nfet_01v8[vdsat] + 10*(1 - inside)
let main_tail_headroom_v = vecmin(main_headroom)
let pre_tail_headroom_v = vecmin(pre_headroom)
let post_tail_headroom_v = vecmin(post_headroom)
meas tran main_tail_mean avg i(vtail_main) from=2.5n to=7.5n
meas tran main_tail_least min i(vtail_main) from=2.5n to=7.5n
meas tran pre_tail_mean avg i(vtail_pre) from=2.5n to=7.5n
meas tran pre_tail_least min i(vtail_pre) from=2.5n to=7.5n
meas tran post_tail_mean avg i(vtail_post) from=2.5n to=7.5n
meas tran post_tail_least min i(vtail_post) from=2.5n to=7.5n
if main_tail_mean <= 0 | pre_tail_mean <= 0 | post_tail_mean <= 0
  echo error: a tail ammeter reads no current into the bias block
  quit 1
end
let main_tail_dip_pct = 100*(1 - main_tail_least/main_tail_mean)
let pre_tail_dip_pct = 100*(1 - pre_tail_least/pre_tail_mean)
let post_tail_dip_pct = 100*(1 - post_tail_least/post_tail_mean)
let main_common = 2*supply - v(mux_main_p) - v(mux_main_n)
let pre_common = 2*supply - v(mux_pre_p) - v(mux_pre_n)
let post_common = 2*supply - v(mux_post_p) - v(mux_post_n)
meas tran main_common_mean avg main_common from=2.5n to=7.5n
meas tran main_common_least min main_common from=2.5n to=7.5n
meas tran pre_common_mean avg pre_common from=2.5n to=7.5n
meas tran pre_common_least min pre_common from=2.5n to=7.5n
meas tran post_common_mean avg post_common from=2.5n to=7.5n
meas tran post_common_least min post_common from=2.5n to=7.5n
let main_cm_dip_pct = 100*(1 - main_common_least/main_common_mean)
let pre_cm_dip_pct = 100*(1 - pre_common_least/pre_common_mean)
let post_cm_dip_pct = 100*(1 - post_common_least/post_common_mean)
let main_tail_ma = 1e3*main_tail_mean
let pre_tail_ma = 1e3*pre_tail_mean
let post_tail_ma = 1e3*post_tail_mean
echo multiplexer tails in mA (main, pre, post): $&main_tail_ma $&pre_tail_ma $&post_tail_ma
print main_tail_headroom_v pre_tail_headroom_v post_tail_headroom_v
print main_tail_dip_pct pre_tail_dip_pct post_tail_dip_pct
print main_cm_dip_pct pre_cm_dip_pct post_cm_dip_pct
.endc

.end
