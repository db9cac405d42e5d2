* clkquad stand-in whose CK90 and CK270 buffers each take a delay jump of their own
.param jump90_code=64 jump90=0 jump270_code=64 jump270=0
.subckt clkquad ck0 ck90 ck180 ck270 t90_5 t90_4 t90_3 t90_2 t90_1 t90_0 t270_5 t270_4 t270_3 t270_2 t270_1 t270_0
+ ckm0 ckm90 ckm180 ckm270 ck0i ck90i ck180i ck270i vdd vss
xck0 ck0 ckm0 ck0i vdd vss vss vss vss vss vdd vss clkbuf
xck90 ck90 ckm90 ck90i t90_5 t90_4 t90_3 t90_2 t90_1 t90_0 vdd vss clkbuf jump_code={jump90_code} jump={jump90}
xck180 ck180 ckm180 ck180i vdd vss vss vss vss vss vdd vss clkbuf
xck270 ck270 ckm270 ck270i t270_5 t270_4 t270_3 t270_2 t270_1 t270_0 vdd vss clkbuf jump_code={jump270_code} jump={jump270}
.ends
