v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Four identical buffers. Every mux-side phase (ckmN) drives the same load, and the} -420 -260 0 0 0.35 0.35 {}
T {unequal CMOS loads (div2, retimer) hang on the separate outc stage.} -420 -225 0 0 0.35 0.35 {}
C {clkbuf.sym} 0 0 0 0 {name=xck0}
C {devices/ipin.sym} -400 -20 0 0 {name=p1 lab=ck0}
N -400 -20 -150 -20 {lab=ck0}
C {devices/lab_pin.sym} -150 0 0 0 {name=l1 sig_type=std_logic lab=vdd,vss,vss,vss,vss,vss}
C {devices/lab_pin.sym} 150 20 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 150 40 0 1 {name=l3 sig_type=std_logic lab=vss}
N 150 -20 250 -20 {lab=ckm0}
N 250 -20 250 -80 {lab=ckm0}
N 250 -80 560 -80 {lab=ckm0}
C {devices/opin.sym} 560 -80 0 0 {name=p2 lab=ckm0}
N 150 0 560 0 {lab=ck0i}
C {devices/opin.sym} 560 0 0 0 {name=p3 lab=ck0i}
T {CK0: code tied at 32, so at mid code it matches} -380 -120 0 0 0.25 0.25 {}
T {the trimmed phases edge for edge} -380 -95 0 0 0.25 0.25 {}
C {clkbuf.sym} 0 300 0 0 {name=xck90}
C {devices/ipin.sym} -400 280 0 0 {name=p4 lab=ck90}
N -400 280 -150 280 {lab=ck90}
C {devices/ipin.sym} -400 300 0 0 {name=p5 lab=trim90[5:0]}
N -400 300 -150 300 {lab=trim90[5:0]}
C {devices/lab_pin.sym} 150 320 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 150 340 0 1 {name=l5 sig_type=std_logic lab=vss}
N 150 280 250 280 {lab=ckm90}
N 250 280 250 220 {lab=ckm90}
N 250 220 560 220 {lab=ckm90}
C {devices/opin.sym} 560 220 0 0 {name=p6 lab=ckm90}
N 150 300 560 300 {lab=ck90i}
C {devices/opin.sym} 560 300 0 0 {name=p7 lab=ck90i}
T {CK90: trim90 moves its edges,} -380 180 0 0 0.25 0.25 {}
T {about 1 ps a code, 30 ps each way at tt} -380 205 0 0 0.25 0.25 {}
C {clkbuf.sym} 0 600 0 0 {name=xck180}
C {devices/ipin.sym} -400 580 0 0 {name=p8 lab=ck180}
N -400 580 -150 580 {lab=ck180}
C {devices/lab_pin.sym} -150 600 0 0 {name=l6 sig_type=std_logic lab=vdd,vss,vss,vss,vss,vss}
C {devices/lab_pin.sym} 150 620 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 150 640 0 1 {name=l8 sig_type=std_logic lab=vss}
N 150 580 250 580 {lab=ckm180}
N 250 580 250 520 {lab=ckm180}
N 250 520 560 520 {lab=ckm180}
C {devices/opin.sym} 560 520 0 0 {name=p9 lab=ckm180}
N 150 600 560 600 {lab=ck180i}
C {devices/opin.sym} 560 600 0 0 {name=p10 lab=ck180i}
T {CK180: code tied at 32, like CK0} -380 480 0 0 0.25 0.25 {}
C {clkbuf.sym} 0 900 0 0 {name=xck270}
C {devices/ipin.sym} -400 880 0 0 {name=p11 lab=ck270}
N -400 880 -150 880 {lab=ck270}
C {devices/ipin.sym} -400 900 0 0 {name=p12 lab=trim270[5:0]}
N -400 900 -150 900 {lab=trim270[5:0]}
C {devices/lab_pin.sym} 150 920 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 150 940 0 1 {name=l10 sig_type=std_logic lab=vss}
N 150 880 250 880 {lab=ckm270}
N 250 880 250 820 {lab=ckm270}
N 250 820 560 820 {lab=ckm270}
C {devices/opin.sym} 560 820 0 0 {name=p13 lab=ckm270}
N 150 900 560 900 {lab=ck270i}
C {devices/opin.sym} 560 900 0 0 {name=p14 lab=ck270i}
T {CK270: trim270, the same code as trim90} -380 780 0 0 0.25 0.25 {}
T {in the skew loop} -380 805 0 0 0.25 0.25 {}
C {devices/capa.sym} 440 -50 0 0 {name=CW1 m=1 value=30f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 440 -20 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/capa.sym} 380 30 0 0 {name=CW2 m=1 value=15f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 380 60 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/capa.sym} 440 250 0 0 {name=CW3 m=1 value=30f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 440 280 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/capa.sym} 380 330 0 0 {name=CW4 m=1 value=15f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 380 360 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/capa.sym} 440 550 0 0 {name=CW5 m=1 value=30f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 440 580 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/capa.sym} 380 630 0 0 {name=CW6 m=1 value=15f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 380 660 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/capa.sym} 440 850 0 0 {name=CW7 m=1 value=30f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 440 880 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/capa.sym} 380 930 0 0 {name=CW8 m=1 value=15f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 380 960 0 1 {name=l18 sig_type=std_logic lab=vss}
T {estimated wire loads: 30 fF on the mux tree} 640 -110 0 0 0.25 0.25 {}
T {(run to the three mux4 beside the driver),} 640 -85 0 0 0.25 0.25 {}
T {15 fF on the CMOS tree (div2 and the retimer} 640 -60 0 0 0.25 0.25 {}
T {sit next to the clock level)} 640 -35 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 1040 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 1080 0 0 {name=p16 lab=vss}
