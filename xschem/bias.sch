v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -300 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -900 -260 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -900 -220 0 0 {name=p3 lab=tail_main}
C {devices/iopin.sym} -900 -180 0 0 {name=p4 lab=tail_pre}
C {devices/iopin.sym} -900 -140 0 0 {name=p5 lab=tail_post}
C {devices/opin.sym} -900 -100 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} -900 -60 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -900 -20 0 0 {name=p8 lab=vss}
T {enable} -600 -460 0 0 0.25 0.25 {}
T {series switch 4/8: 0.2 V drop at 100 uA} -600 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -320 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -350 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -620 -320 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} -580 -290 0 1 {name=l3 lab=en_n}
C {devices/lab_pin.sym} -580 -320 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 -220 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -250 0 1 {name=l5 lab=en_n}
C {devices/lab_pin.sym} -620 -220 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} -580 -190 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -580 -220 0 1 {name=l8 lab=vss}
T {iref is sunk to vss while disabled so the pin stays near ground} -400 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -220 0 0 {name=MN2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -250 0 1 {name=l9 lab=iref}
C {devices/lab_pin.sym} -420 -220 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} -380 -190 0 1 {name=l11 lab=ibias}
C {devices/lab_pin.sym} -380 -220 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -320 0 0 {name=MP2 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -350 0 1 {name=l13 lab=iref}
C {devices/lab_pin.sym} -420 -320 0 0 {name=l14 lab=en_n}
C {devices/lab_pin.sym} -380 -290 0 1 {name=l15 lab=ibias}
C {devices/lab_pin.sym} -380 -320 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -220 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -250 0 1 {name=l17 lab=iref}
C {devices/lab_pin.sym} -220 -220 0 0 {name=l18 lab=en_n}
C {devices/lab_pin.sym} -180 -190 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -180 -220 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -60 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -90 0 1 {name=l21 lab=ibias}
C {devices/lab_pin.sym} -220 -60 0 0 {name=l22 lab=en_n}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -180 -60 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 1 {name=l25 lab=tail_gate}
C {devices/lab_pin.sym} -220 100 0 0 {name=l26 lab=en_n}
C {devices/lab_pin.sym} -180 130 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} -180 100 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -380 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -410 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -220 -380 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} -180 -350 0 1 {name=l31 lab=mirror_gate}
C {devices/lab_pin.sym} -180 -380 0 1 {name=l32 lab=vdd}
T {reference unit: the driver mirrors these exact dimensions} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=MN6 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l33 lab=ibias}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MN7 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l37 lab=mirror_gate}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l38 lab=ibias}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l40 lab=vss}
T {pmos mirror 20/0.5, MP5 x8: 800 uA to the tail diode} 300 -380 0 0 0.2 0.2 {}
T {MP5 and MN8 x8: eight times the current charges the gates of the 66 tail devices, and the tails settle to 1 % in 19 ns after en rather than 100 ns} 300 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP4 W=20 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l42 lab=mirror_gate}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l43 lab=mirror_gate}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MP5 W=20 L=0.5 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l46 lab=mirror_gate}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l47 lab=tail_gate}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l48 lab=vdd}
T {tails: 2 mA each at 0.45 V, long L for output resistance} 500 -90 0 0 0.2 0.2 {}
T {x22 rather than x20: the copy and the tails run at lower drain voltage than their diodes} 500 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN8 W=30 L=1 nf=3 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l49 lab=tail_gate}
C {devices/lab_pin.sym} 480 100 0 0 {name=l50 lab=tail_gate}
C {devices/lab_pin.sym} 520 130 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 520 100 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MN9 W=30 L=1 nf=3 mult=22 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l53 lab=tail_main}
C {devices/lab_pin.sym} 680 100 0 0 {name=l54 lab=tail_gate}
C {devices/lab_pin.sym} 720 130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 720 100 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MN10 W=30 L=1 nf=3 mult=22 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l57 lab=tail_pre}
C {devices/lab_pin.sym} 880 100 0 0 {name=l58 lab=tail_gate}
C {devices/lab_pin.sym} 920 130 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MN11 W=30 L=1 nf=3 mult=22 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l61 lab=tail_post}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l62 lab=tail_gate}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l64 lab=vss}
T {estimated wire loads} 0 260 0 0 0.25 0.25 {}
C {devices/capa.sym} 40 340 0 0 {name=CW1 value=10f m=1 device="wire load"}
C {devices/lab_pin.sym} 40 310 0 1 {name=l65 lab=ibias}
C {devices/lab_pin.sym} 40 370 0 1 {name=l66 lab=vss}
C {devices/capa.sym} 200 340 0 0 {name=CW2 value=10f m=1 device="wire load"}
C {devices/lab_pin.sym} 200 310 0 1 {name=l67 lab=tail_gate}
C {devices/lab_pin.sym} 200 370 0 1 {name=l68 lab=vss}
