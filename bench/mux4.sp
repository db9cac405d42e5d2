* mux4 block bench: output widths, swings, tail headroom and handoff dip, clock delays

vdd vdd 0 {vdd}
vss vss 0 0

* clock sources, 50 ohm and 50 ps 20-80 % edges
* The phases start inside the B3 window (CK180 and CK270 high), so the tail node does not sit
* at 0 V at the operating point and kick the mirror gate when switching starts.
.param ramp = 83.3p
.param high = '500p - ramp'
vck0 ck0_src 0 pulse(0 {vdd} '0.25n - ramp/2' {ramp} {ramp} {high} 1n)
vck90 ck90_src 0 pulse(0 {vdd} '0.5n - ramp/2' {ramp} {ramp} {high} 1n)
vck180 ck180_src 0 pulse({vdd} 0 '0.25n - ramp/2' {ramp} {ramp} {high} 1n)
vck270 ck270_src 0 pulse({vdd} 0 '0.5n - ramp/2' {ramp} {ramp} {high} 1n)
rck0 ck0_src ck0_in 50
rck90 ck90_src ck90_in 50
rck180 ck180_src ck180_in 50
rck270 ck270_src ck270_in 50

* the clock level's multiplexer-side buffers drive the clock pins, as clkquad does in the lane
xck0 ck0_in ck0 vdd vss clock_out
xck90 ck90_in ck90 vdd vss clock_out
xck180 ck180_in ck180 vdd vss clock_out
xck270 ck270_in ck270 vdd vss clock_out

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

* data: 1010 for nine cycles (ones on B0 and B2), then runs of eight equal bits from 9.25 ns
* Each lane changes half a cycle away from its own window, as the retimer's lanes do. A one is
* in_p low and in_n high, because the output stage inverts.
.param data_ramp = 66.7p
vp0 lane_p0 0 pwl(0 0 {10.875n-data_ramp/2} 0 {10.875n+data_ramp/2} {vdd} {12.875n-data_ramp/2} {vdd} {12.875n+data_ramp/2} 0)
vn0 lane_n0 0 pwl(0 {vdd} {10.875n-data_ramp/2} {vdd} {10.875n+data_ramp/2} 0 {12.875n-data_ramp/2} 0 {12.875n+data_ramp/2} {vdd})
vp1 lane_p1 0 pwl(0 {vdd} {9.125n-data_ramp/2} {vdd} {9.125n+data_ramp/2} 0 {11.125n-data_ramp/2} 0 {11.125n+data_ramp/2} {vdd} {13.125n-data_ramp/2} {vdd} {13.125n+data_ramp/2} 0)
vn1 lane_n1 0 pwl(0 0 {9.125n-data_ramp/2} 0 {9.125n+data_ramp/2} {vdd} {11.125n-data_ramp/2} {vdd} {11.125n+data_ramp/2} 0 {13.125n-data_ramp/2} 0 {13.125n+data_ramp/2} {vdd})
vp2 lane_p2 0 pwl(0 0 {11.375n-data_ramp/2} 0 {11.375n+data_ramp/2} {vdd})
vn2 lane_n2 0 pwl(0 {vdd} {11.375n-data_ramp/2} {vdd} {11.375n+data_ramp/2} 0)
vp3 lane_p3 0 pwl(0 {vdd} {9.625n-data_ramp/2} {vdd} {9.625n+data_ramp/2} 0 {11.625n-data_ramp/2} 0 {11.625n+data_ramp/2} {vdd})
vn3 lane_n3 0 pwl(0 0 {9.625n-data_ramp/2} 0 {9.625n+data_ramp/2} {vdd} {11.625n-data_ramp/2} {vdd} {11.625n+data_ramp/2} 0)
rin_p0 lane_p0 in_p0 50
rin_n0 lane_n0 in_n0 50
rin_p1 lane_p1 in_p1 50
rin_n1 lane_n1 in_n1 50
rin_p2 lane_p2 in_p2 50
rin_n2 lane_n2 in_n2 50
rin_p3 lane_p3 in_p3 50
rin_n3 lane_n3 in_n3 50
xdata0 in_p0 in_n0 d_p0 d_n0 vdd vss data_out
xdata1 in_p1 in_n1 d_p1 d_n1 vdd vss data_out
xdata2 in_p2 in_n2 d_p2 d_n2 vdd vss data_out
xdata3 in_p3 in_n3 d_p3 d_n3 vdd vss data_out

* tail: the bias block's main leg, device for device (MR6 and MN6 to MN11 of bias.sch)
* A drawn block's bench holds only drawn cells, so the leg is copied here, and
* tests/test_mux4_bench.py fails when it no longer matches the bias netlist. The ammeter sits
* between the tail device and the cell, so the tail's own drain capacitance is on the far side
* and the ammeter reads what the switches carry. The pre and post tails share the gate line
* and are held at a typical drain voltage.
iref vdd iref_src 100u
riref iref_src ibias 50
xmr6 ibias vdd reference_drain vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmn6 reference_drain ibias vss vss sky130_fd_pr__nfet_01v8 L=0.625 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmn7 mirror_gate ibias vss vss sky130_fd_pr__nfet_01v8 L=0.625 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmp4 mirror_gate mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmp5 tail_gate mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=8 m=8
xmn8 tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=6.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=16 m=16
xmn9 tail_main tail_gate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=6.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=44 m=44
xmn10 tap_drain tail_gate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=6.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=11 m=11
xmn11 tap_drain tail_gate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=6.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=32 m=32
cw_tail_gate tail_gate vss 10f
vtaps tap_drain 0 0.5
vtail itail tail_main 0

xdut d_p3 d_p2 d_p1 d_p0 d_n3 d_n2 d_n1 d_n0 ck0 ck90 ck180 ck270 out_p out_n itail vdd vss mux4

* load: the driver's main pair into 50 ohm
* Its tail copies 100 uA at 80 to 1 (8 mA) rather than the driver's 12 mA. In the lane each pad
* sees about 24 ohm (47 ohm loads and the line), so 8 mA into 50 ohm stays closer to its levels.
iload vdd load_gate 100u
xload_diode load_gate load_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xload_tail common load_gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=80 m=80
xload_p pad_n out_p common vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xload_n pad_p out_n common vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
rpad_p vdd pad_p 50
rpad_n vdd pad_n 50

* bench/mux4_figures.py measures the 1010 cycles after 4 ns and the run cycles after 9 ns
.control
set num_threads=1
set filetype=binary
save v(vdd) v(ck0) v(ck90) v(ck180) v(ck270) v(out_p) v(out_n) i(vtail) v(tail_main)
+ v(xdut.ck0_buf) v(xdut.ck90_buf) v(xdut.ck180_buf) v(xdut.ck270_buf)
+ @m.xmn9.msky130_fd_pr__nfet_01v8[vdsat]
tran 1p 13.4n 0 1p
let vdsat_main = @m.xmn9.msky130_fd_pr__nfet_01v8[vdsat]
write mux4.raw v(vdd) v(ck0) v(ck90) v(ck180) v(ck270) v(out_p) v(out_n) i(vtail) v(tail_main)
+ v(xdut.ck0_buf) v(xdut.ck90_buf) v(xdut.ck180_buf) v(xdut.ck270_buf) vdsat_main
.endc

.end
