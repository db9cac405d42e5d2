* mux4 stand-in, a resistive load on every port
.subckt mux4 d_p3 d_p2 d_p1 d_p0 d_n3 d_n2 d_n1 d_n0 ck0 ck90 ck180 ck270 out_p out_n itail vdd vss
Routp out_p vdd 1k
Routn out_n vdd 1k
Rtail itail vss 1k
.ends
