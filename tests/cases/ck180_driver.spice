* ideal buffer in place of the r4 deck's CK180I chain
.subckt ck180_driver in out vdd vss
Bout out vss V = v(in)
.ends
