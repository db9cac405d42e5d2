* mux4 stand-in, the open branch's data steered into an RC output at tail x load of swing
* The tail is whatever the itail pin sinks, so each multiplexer's swing follows its own bias output.
.param mux4_load=500 mux4_tau=20p

.subckt mux4 dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 ck0 ck90 ck180 ck270 out_p out_n itail vdd vss
Vtail vdd itail 0

* Each branch closes on the next one's opening edge, so handoffs leave no gap and no overlap.
Bdata select vss V = ((v(ck0) > v(vdd)/2)*(v(ck90) < v(vdd)/2)*(v(dp0) - v(dn0))
+ + (v(ck90) > v(vdd)/2)*(v(ck180) < v(vdd)/2)*(v(dp1) - v(dn1))
+ + (v(ck180) > v(vdd)/2)*(v(ck270) < v(vdd)/2)*(v(dp2) - v(dn2))
+ + (v(ck270) > v(vdd)/2)*(v(ck0) < v(vdd)/2)*(v(dp3) - v(dn3)))/v(vdd)
Rsettle select settled 1k
Csettle settled vss {mux4_tau/1k}

Bout_p out_p vss V = v(vdd) - i(Vtail)*mux4_load*(1 - v(settled))/2
Bout_n out_n vss V = v(vdd) - i(Vtail)*mux4_load*(1 + v(settled))/2
.ends

* The pre and post multiplexers as the same stand-in
.subckt mux4_pre dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 ck0 ck90 ck180 ck270 out_p out_n itail vdd vss
xmux dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 ck0 ck90 ck180 ck270 out_p out_n itail vdd vss mux4
.ends

.subckt mux4_post dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 ck0 ck90 ck180 ck270 out_p out_n itail vdd vss
xmux dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 ck0 ck90 ck180 ck270 out_p out_n itail vdd vss mux4
.ends
