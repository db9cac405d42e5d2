* bench inverter pair stand-in, an exact 60 ps delay through a matched line
.subckt logic_pair in out vdd vss
Bin near vss V = v(in)
Rsource near line 50
Tline line vss far vss z0=50 td=60p
Rload far vss 50
Bout out vss V = 2*v(far)
.ends
