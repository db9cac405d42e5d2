* kit device stand-ins, square-law switches for the bench's own CMOS drivers
.model standin_nmos nmos level=1 vto=0.4 kp=400u lambda=0
.model standin_pmos pmos level=1 vto=-0.4 kp=200u lambda=0

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
M1 d g s b standin_nmos l={L*1u} w={W*1u}
.ends

.subckt sky130_fd_pr__nfet_01v8 d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
M1 d g s b standin_nmos l={L*1u} w={W*1u}
.ends

.subckt sky130_fd_pr__pfet_01v8 d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
M1 d g s b standin_pmos l={L*1u} w={W*1u}
.ends
