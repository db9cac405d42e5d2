* bias stand-in, a fixed 100 uA into the driver's bias input and a fixed tail for each multiplexer
.param bias_tail_main=2m bias_tail_pre=2m bias_tail_post=2m

.subckt bias iref en tail_main tail_pre tail_post ibias vdd vss
Riref iref vss 1k
Ibias vdd ibias 100u
Itail_main tail_main vss {bias_tail_main}
Itail_pre tail_pre vss {bias_tail_pre}
Itail_post tail_post vss {bias_tail_post}
.ends
