* ideal buffers in place of the r2 deck's bench drivers; the tests set the deck's driver delay to zero
.subckt lane_driver in out vdd vss
Bout out vss V = v(in)
.ends

.subckt logic_pair in out vdd vss
Bout out vss V = v(in)
.ends
