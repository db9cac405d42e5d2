* Stand-in header for the detector bench tests: level-1 devices under the kit's MOS names
.temp 25
.param vdd=1.8

.subckt sky130_fd_pr__nfet_01v8 d g s b l=0.15 w=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
msky130_fd_pr__nfet_01v8 d g s b standin_n l={l*1e-6} w={w*1e-6}
.ends

.subckt sky130_fd_pr__pfet_01v8 d g s b l=0.15 w=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
msky130_fd_pr__pfet_01v8 d g s b standin_p l={l*1e-6} w={w*1e-6}
.ends

.model standin_n nmos level=1 vto=0.45 kp=200e-6
.model standin_p pmos level=1 vto=-0.45 kp=80e-6
