* Stand-ins for the trim deck's loads: kit transistors as level-1 devices for the bench
* inverters, and mux4 as its clock pins' gate capacitance on resistor loads
.subckt sky130_fd_pr__nfet_01v8 d g s b l=0.15 w=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
msky130_fd_pr__nfet_01v8 d g s b trim_standin_n l={l*1e-6} w={w*1e-6}
.ends

.subckt sky130_fd_pr__pfet_01v8 d g s b l=0.15 w=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
msky130_fd_pr__pfet_01v8 d g s b trim_standin_p l={l*1e-6} w={w*1e-6}
.ends

.model trim_standin_n nmos level=1 vto=0.45 kp=200e-6
.model trim_standin_p pmos level=1 vto=-0.45 kp=80e-6

.subckt mux4 dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 ck0 ck90 ck180 ck270 out_p out_n itail vdd vss
cck0 ck0 vss 5f
cck90 ck90 vss 5f
cck180 ck180 vss 5f
cck270 ck270 vss 5f
rout_p out_p vdd 1k
rout_n out_n vdd 1k
rtail itail vss 10k
.ends

* The pre and post multiplexers as the same stand-in
.subckt mux4_pre dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 ck0 ck90 ck180 ck270 out_p out_n itail vdd vss
xmux dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 ck0 ck90 ck180 ck270 out_p out_n itail vdd vss mux4
.ends

.subckt mux4_post dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 ck0 ck90 ck180 ck270 out_p out_n itail vdd vss
xmux dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 ck0 ck90 ck180 ck270 out_p out_n itail vdd vss mux4
.ends
