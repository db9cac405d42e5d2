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
C {devices/lab_pin.sym} -380 -190 0 1 {name=l11 lab=ibias_drain}
C {devices/lab_pin.sym} -380 -220 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -320 0 0 {name=MP2 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -350 0 1 {name=l13 lab=iref}
C {devices/lab_pin.sym} -420 -320 0 0 {name=l14 lab=en_n}
C {devices/lab_pin.sym} -380 -290 0 1 {name=l15 lab=ibias_drain}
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
T {MR6 holds MN6's drain near the driver's common node, so the reference sees the drain voltage of the tails it sets} 0 -390 0 0 0.2 0.2 {}
T {MR6 is lvt with its gate at vdd, like an on pair device, and narrower than the pairs' density so that MN6's drain sits mid-way in the tails' drain range at ss. At ff it runs out of headroom under ibias and holds the drain 0.1 to 0.2 V below the common node, and the tails read 1 to 2 % high} 0 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=MN6 W=10 L=0.625 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l33 lab=reference_drain}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -220 0 0 {name=MR6 W=0.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l197 lab=ibias_drain}
C {devices/lab_pin.sym} 80 -220 0 0 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l199 lab=reference_drain}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MN7 W=10 L=0.625 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l37 lab=mirror_gate}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l38 lab=ibias}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l40 lab=vss}
T {pmos mirror 20/0.5, MP5 x8: 800 uA to the tail diode} 300 -380 0 0 0.2 0.2 {}
T {MP5 x8 into the MN8 diode: eight times the current charges the tail gates (about 2 pF), and the tails settle to 1 % in 10 to 18 ns after en with no kick of their own} 300 -410 0 0 0.2 0.2 {}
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
T {tails from one unit (6.5/0.35, nf 2): main 44, post 32, pre 11, so 2.0, 1.45 and 0.5 mA at tt; post one unit short for 0.1 V of headroom at ss} 500 -90 0 0 0.2 0.2 {}
T {short, narrow units keep the tail node's capacitance low, which sets the handoff dip; diode 16 rather than 17.6 because the tails sit at lower drain voltage} 500 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN8 W=6.5 L=0.35 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l49 lab=tail_gate}
C {devices/lab_pin.sym} 480 100 0 0 {name=l50 lab=tail_gate}
C {devices/lab_pin.sym} 520 130 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 520 100 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MN9 W=6.5 L=0.35 nf=2 mult=44 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l53 lab=tail_main}
C {devices/lab_pin.sym} 680 100 0 0 {name=l54 lab=tail_gate}
C {devices/lab_pin.sym} 720 130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 720 100 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MN10 W=6.5 L=0.35 nf=2 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l57 lab=tail_pre}
C {devices/lab_pin.sym} 880 100 0 0 {name=l58 lab=tail_gate}
C {devices/lab_pin.sym} 920 130 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MN11 W=6.5 L=0.35 nf=2 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
T {start-up kick} 1400 -520 0 0 0.25 0.25 {}
T {A window of about 12 ns after en in which iref's shortfall in each diode is amplified into its gate line} 1400 -490 0 0 0.2 0.2 {}
T {delay: long channels set the window to 12 ns at tt, 8 at ff and 17 at ss, each longer than its corner's kick needs} 1400 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -380 0 0 {name=MP20 W=0.42 L=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -410 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1380 -380 0 0 {name=l102 lab=en}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l103 lab=delay_1_n}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -260 0 0 {name=MN20 W=0.42 L=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -290 0 1 {name=l105 lab=delay_1_n}
C {devices/lab_pin.sym} 1380 -260 0 0 {name=l106 lab=en}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1420 -260 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -380 0 0 {name=MP21 W=0.42 L=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -410 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1580 -380 0 0 {name=l110 lab=delay_1_n}
C {devices/lab_pin.sym} 1620 -350 0 1 {name=l111 lab=delay_2}
C {devices/lab_pin.sym} 1620 -380 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -260 0 0 {name=MN21 W=0.42 L=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -290 0 1 {name=l113 lab=delay_2}
C {devices/lab_pin.sym} 1580 -260 0 0 {name=l114 lab=delay_1_n}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1620 -260 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -380 0 0 {name=MP22 W=0.42 L=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -410 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1780 -380 0 0 {name=l118 lab=delay_2}
C {devices/lab_pin.sym} 1820 -350 0 1 {name=l119 lab=late_n}
C {devices/lab_pin.sym} 1820 -380 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -260 0 0 {name=MN22 W=0.42 L=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -290 0 1 {name=l121 lab=late_n}
C {devices/lab_pin.sym} 1780 -260 0 0 {name=l122 lab=delay_2}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1820 -260 0 1 {name=l124 lab=vss}
T {kick_n is low while en is high and late_n has not yet fallen} 2000 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -380 0 0 {name=MP23 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -410 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1980 -380 0 0 {name=l126 lab=en}
C {devices/lab_pin.sym} 2020 -350 0 1 {name=l127 lab=kick_n}
C {devices/lab_pin.sym} 2020 -380 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -380 0 0 {name=MP24 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -410 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 2180 -380 0 0 {name=l130 lab=late_n}
C {devices/lab_pin.sym} 2220 -350 0 1 {name=l131 lab=kick_n}
C {devices/lab_pin.sym} 2220 -380 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -260 0 0 {name=MN23 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -290 0 1 {name=l133 lab=kick_n}
C {devices/lab_pin.sym} 1980 -260 0 0 {name=l134 lab=en}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l135 lab=kick_stack}
C {devices/lab_pin.sym} 2020 -260 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -160 0 0 {name=MN24 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -190 0 1 {name=l137 lab=kick_stack}
C {devices/lab_pin.sym} 1980 -160 0 0 {name=l138 lab=late_n}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2020 -160 0 1 {name=l140 lab=vss}
T {supply_n follows kick two gates later, so the followers lose their supply only after the gate switches have closed} 2400 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -380 0 0 {name=MP25 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -410 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 2380 -380 0 0 {name=l142 lab=kick_n}
C {devices/lab_pin.sym} 2420 -350 0 1 {name=l143 lab=kick}
C {devices/lab_pin.sym} 2420 -380 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -260 0 0 {name=MN25 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -290 0 1 {name=l145 lab=kick}
C {devices/lab_pin.sym} 2380 -260 0 0 {name=l146 lab=kick_n}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 2420 -260 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -380 0 0 {name=MP29 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -410 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 2580 -380 0 0 {name=l150 lab=kick}
C {devices/lab_pin.sym} 2620 -350 0 1 {name=l151 lab=supply_n}
C {devices/lab_pin.sym} 2620 -380 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -260 0 0 {name=MN29 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -290 0 1 {name=l153 lab=supply_n}
C {devices/lab_pin.sym} 2580 -260 0 0 {name=l154 lab=kick}
C {devices/lab_pin.sym} 2620 -230 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2620 -260 0 1 {name=l156 lab=vss}
T {ibias kick: the switch 2/4 joins ibias_drain to ibias outside the window and carries no DC current, so ibias is unchanged} 1400 -90 0 0 0.2 0.2 {}
T {MN28 takes iref's shortfall from ibias_drain and MN27, ten times MN28, adds ten times it to ibias: 1 mA at most into about 10 pF of unit gates} 1400 -60 0 0 0.2 0.2 {}
T {low threshold and 0.42 um units: ibias_drain sits close above ibias at the end, and its charge lifts ibias by under 1 mV} 1400 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=MN26 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l157 lab=ibias_drain}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l158 lab=kick_n}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l159 lab=ibias}
C {devices/lab_pin.sym} 1420 60 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 60 0 0 {name=MP26 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l161 lab=ibias_drain}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l162 lab=kick}
C {devices/lab_pin.sym} 1620 90 0 1 {name=l163 lab=ibias}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 60 0 0 {name=MN28 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l165 lab=ibias_drain}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l166 lab=ibias_drain}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l167 lab=ibias}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP27 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l170 lab=supply_n}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l171 lab=ibias_kick}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 120 0 0 {name=MN27 W=0.42 L=0.15 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 90 0 1 {name=l173 lab=ibias_kick}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l174 lab=ibias_drain}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l175 lab=ibias}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l176 lab=vss}
C {devices/lab_pin.sym} 2020 420 0 1 {name=l196 lab=vss}
