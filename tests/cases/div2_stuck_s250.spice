* div2 stand-in whose S250 never leaves zero
.param div2_ck500_lag=0.3n div2_start=15.75n

.subckt div2 ck180 ck270 ckld run ck500 ck500b s250 vdd vss
Vck500 ck500 vss pulse(0 {vdd} {div2_start + div2_ck500_lag - 20p} 40p 40p 960p 2n)
Bck500b ck500b vss V = v(vdd) - v(ck500)
Vs250 s250 vss 0
.ends
