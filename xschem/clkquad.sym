v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 135 -112 0 0 0.2 0.2 {}
P 4 5 130 -100 -130 -100 -130 100 130 100 130 -100 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=ck0 dir=in}
L 4 -150 -50 -130 -50 {}
T {ck0} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=ck90 dir=in}
L 4 -150 -30 -130 -30 {}
T {ck90} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=ck180 dir=in}
L 4 -150 -10 -130 -10 {}
T {ck180} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=ck270 dir=in}
L 4 -150 10 -130 10 {}
T {ck270} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=trim90[5:0] dir=in}
L 4 -150 30 -130 30 {}
T {trim90[5:0]} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=trim270[5:0] dir=in}
L 4 -150 50 -130 50 {}
T {trim270[5:0]} -125 46 0 0 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=ckm0 dir=out}
L 4 130 -90 150 -90 {}
T {ckm0} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=ckm90 dir=out}
L 4 130 -70 150 -70 {}
T {ckm90} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=ckm180 dir=out}
L 4 130 -50 150 -50 {}
T {ckm180} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=ckm270 dir=out}
L 4 130 -30 150 -30 {}
T {ckm270} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=ck0i dir=out}
L 4 130 -10 150 -10 {}
T {ck0i} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=ck90i dir=out}
L 4 130 10 150 10 {}
T {ck90i} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=ck180i dir=out}
L 4 130 30 150 30 {}
T {ck180i} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=ck270i dir=out}
L 4 130 50 150 50 {}
T {ck270i} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=vdd dir=inout}
L 7 130 70 150 70 {}
T {vdd} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=vss dir=inout}
L 7 130 90 150 90 {}
T {vss} 125 86 0 1 0.2 0.2 {}
