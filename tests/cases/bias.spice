* bias stand-in, a fixed 100 uA into the driver's bias input and a fixed tail for each multiplexer
.param bias_tail_main=2m bias_tail_pre=2m bias_tail_post=2m
.model bias_standin_nmos nmos level=1 vto=0.4 kp=400u lambda=0

* Idle devices under the bias block's tail names give the decks a vdsat to read.
.subckt bias_tail_standin d g s b
Msky130_fd_pr__nfet_01v8 d g s b bias_standin_nmos l=1u w=10u
.ends

.subckt bias iref en tail_main tail_pre tail_post ibias vdd vss
Riref iref vss 1k
Ibias vdd ibias 100u
Itail_main tail_main vss {bias_tail_main}
Itail_pre tail_pre vss {bias_tail_pre}
Itail_post tail_post vss {bias_tail_post}
XMN9 tail_main vss vss vss bias_tail_standin
XMN10 tail_pre vss vss vss bias_tail_standin
XMN11 tail_post vss vss vss bias_tail_standin
.ends
