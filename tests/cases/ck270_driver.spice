* ideal buffer in place of the r4 deck's CK270I chain
.subckt ck270_driver in out vdd vss
Bout out vss V = v(in)
.ends
