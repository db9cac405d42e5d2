v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -160 0 0 {name=p1 lab=in}
C {devices/opin.sym} -500 -120 0 0 {name=p2 lab=out}
C {devices/opin.sym} -500 -80 0 0 {name=p6 lab=outc}
C {devices/ipin.sym} -500 -40 0 0 {name=p3 lab=trim[5:0]}
C {devices/iopin.sym} -500 0 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -500 40 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1P W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 lab=mid}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l8 lab=in}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=M1N W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 lab=mid}
C {devices/lab_pin.sym} 20 90 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -20 60 0 0 {name=l12 lab=in}
C {devices/lab_pin.sym} 20 60 0 1 {name=l13 lab=vss}
T {drives mid: its strength against the mid load sets about 1 ps a code} -60 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M2P W=14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l14 lab=out}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l16 lab=mid}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 60 0 0 {name=M2N W=5.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l18 lab=out}
C {devices/lab_pin.sym} 420 90 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 380 60 0 0 {name=l20 lab=mid}
C {devices/lab_pin.sym} 420 60 0 1 {name=l21 lab=vss}
T {mux side (out): three mux4 clock inputs and wire, about 46 fF} 340 -220 0 0 0.25 0.25 {}
T {14/5.5 um, kept from the one-output buffer, so the mux edges stay as fast} 340 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=M3P W=11.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l72 lab=outc}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l74 lab=mid}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 60 0 0 {name=M3N W=5.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l76 lab=outc}
C {devices/lab_pin.sym} 820 90 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 780 60 0 0 {name=l78 lab=mid}
C {devices/lab_pin.sym} 820 60 0 1 {name=l79 lab=vss}
T {CMOS side (outc): retimer, div2 and wire, 40 to 65 fF by phase} 740 -220 0 0 0.25 0.25 {}
T {11.5 um PMOS keeps in to outc within 5 ps of the one-output buffer, so the retimer and div2 keep their margins} 740 -190 0 0 0.25 0.25 {}
T {switched load: bit k is 2^k unit cells (lvt switch, thin-oxide gate)} 0 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 270 0 0 {name=MS0 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 240 0 1 {name=l22 lab=mid}
C {devices/lab_pin.sym} 120 300 0 1 {name=l23 lab=cap0}
C {devices/lab_pin.sym} 80 270 0 0 {name=l24 lab=gate0}
C {devices/lab_pin.sym} 120 270 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 410 0 0 {name=MC0 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 380 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 120 440 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 80 410 0 0 {name=l28 lab=cap0}
C {devices/lab_pin.sym} 120 410 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 270 0 0 {name=MS1 W=1.0 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 240 0 1 {name=l30 lab=mid}
C {devices/lab_pin.sym} 380 300 0 1 {name=l31 lab=cap1}
C {devices/lab_pin.sym} 340 270 0 0 {name=l32 lab=gate1}
C {devices/lab_pin.sym} 380 270 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 410 0 0 {name=MC1 W=1.0 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 380 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 380 440 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 340 410 0 0 {name=l36 lab=cap1}
C {devices/lab_pin.sym} 380 410 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 270 0 0 {name=MS2 W=1.0 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 240 0 1 {name=l38 lab=mid}
C {devices/lab_pin.sym} 640 300 0 1 {name=l39 lab=cap2}
C {devices/lab_pin.sym} 600 270 0 0 {name=l40 lab=gate2}
C {devices/lab_pin.sym} 640 270 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 410 0 0 {name=MC2 W=1.0 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 380 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 640 440 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 600 410 0 0 {name=l44 lab=cap2}
C {devices/lab_pin.sym} 640 410 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 270 0 0 {name=MS3 W=1.0 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 240 0 1 {name=l46 lab=mid}
C {devices/lab_pin.sym} 900 300 0 1 {name=l47 lab=cap3}
C {devices/lab_pin.sym} 860 270 0 0 {name=l48 lab=gate3}
C {devices/lab_pin.sym} 900 270 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 410 0 0 {name=MC3 W=1.0 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 380 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 900 440 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 860 410 0 0 {name=l52 lab=cap3}
C {devices/lab_pin.sym} 900 410 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 270 0 0 {name=MS4 W=1.0 L=0.15 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 240 0 1 {name=l54 lab=mid}
C {devices/lab_pin.sym} 1160 300 0 1 {name=l55 lab=cap4}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l56 lab=gate4}
C {devices/lab_pin.sym} 1160 270 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 410 0 0 {name=MC4 W=1.0 L=0.15 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 380 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1160 440 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1120 410 0 0 {name=l60 lab=cap4}
C {devices/lab_pin.sym} 1160 410 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 270 0 0 {name=MS5 W=1.0 L=0.15 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l62 lab=mid}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l63 lab=cap5}
C {devices/lab_pin.sym} 1380 270 0 0 {name=l64 lab=gate5}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 410 0 0 {name=MC5 W=1.0 L=0.15 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1420 440 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1380 410 0 0 {name=l68 lab=cap5}
C {devices/lab_pin.sym} 1420 410 0 1 {name=l69 lab=vss}
T {estimated wire loads} 1160 -180 0 0 0.25 0.25 {}
C {devices/capa.sym} 1200 -80 0 0 {name=CW1 value=2f m=1 device="wire load"}
C {devices/lab_pin.sym} 1200 -110 0 1 {name=l70 lab=mid}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 40 660 0 0 {name=l101 lab=trim[0]}
N 40 660 80 660 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MB0P W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 720 0 0 {name=MB0N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 120 600 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 120 750 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 120 720 0 1 {name=l105 lab=vss}
N 120 630 120 660 {}
N 120 660 120 690 {}
N 80 600 80 660 {}
N 80 660 80 720 {}
N 120 660 200 660 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 600 0 0 {name=MD0P W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 720 0 0 {name=MD0N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 570 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 240 600 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 240 750 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 240 720 0 1 {name=l109 lab=vss}
N 240 630 240 660 {}
N 240 660 240 690 {}
N 200 600 200 660 {}
N 200 660 200 720 {}
N 240 660 280 660 {}
C {devices/lab_pin.sym} 280 660 0 1 {name=l110 lab=gate0}
C {devices/lab_pin.sym} 300 660 0 0 {name=l111 lab=trim[1]}
N 300 660 340 660 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 600 0 0 {name=MB1P W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 720 0 0 {name=MB1N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 570 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 380 750 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 380 720 0 1 {name=l115 lab=vss}
N 380 630 380 660 {}
N 380 660 380 690 {}
N 340 600 340 660 {}
N 340 660 340 720 {}
N 380 660 460 660 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 600 0 0 {name=MD1P W=1.0 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 720 0 0 {name=MD1N W=0.5 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 1 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 500 600 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 500 750 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 500 720 0 1 {name=l119 lab=vss}
N 500 630 500 660 {}
N 500 660 500 690 {}
N 460 600 460 660 {}
N 460 660 460 720 {}
N 500 660 540 660 {}
C {devices/lab_pin.sym} 540 660 0 1 {name=l120 lab=gate1}
C {devices/lab_pin.sym} 560 660 0 0 {name=l121 lab=trim[2]}
N 560 660 600 660 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 600 0 0 {name=MB2P W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 720 0 0 {name=MB2N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 570 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 640 600 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 640 750 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 640 720 0 1 {name=l125 lab=vss}
N 640 630 640 660 {}
N 640 660 640 690 {}
N 600 600 600 660 {}
N 600 660 600 720 {}
N 640 660 720 660 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 600 0 0 {name=MD2P W=1.0 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=4 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 720 0 0 {name=MD2N W=0.5 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 570 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 760 600 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 760 750 0 1 {name=l128 lab=vss}
C {devices/lab_pin.sym} 760 720 0 1 {name=l129 lab=vss}
N 760 630 760 660 {}
N 760 660 760 690 {}
N 720 600 720 660 {}
N 720 660 720 720 {}
N 760 660 800 660 {}
C {devices/lab_pin.sym} 800 660 0 1 {name=l130 lab=gate2}
C {devices/lab_pin.sym} 820 660 0 0 {name=l131 lab=trim[3]}
N 820 660 860 660 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 600 0 0 {name=MB3P W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 720 0 0 {name=MB3N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 1 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 900 600 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 900 750 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 900 720 0 1 {name=l135 lab=vss}
N 900 630 900 660 {}
N 900 660 900 690 {}
N 860 600 860 660 {}
N 860 660 860 720 {}
N 900 660 980 660 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MD3P W=1.0 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=8 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 720 0 0 {name=MD3N W=0.5 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l139 lab=vss}
N 1020 630 1020 660 {}
N 1020 660 1020 690 {}
N 980 600 980 660 {}
N 980 660 980 720 {}
N 1020 660 1060 660 {}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l140 lab=gate3}
C {devices/lab_pin.sym} 1080 660 0 0 {name=l141 lab=trim[4]}
N 1080 660 1120 660 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 600 0 0 {name=MB4P W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 720 0 0 {name=MB4N W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 570 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 1160 600 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1160 750 0 1 {name=l144 lab=vss}
C {devices/lab_pin.sym} 1160 720 0 1 {name=l145 lab=vss}
N 1160 630 1160 660 {}
N 1160 660 1160 690 {}
N 1120 600 1120 660 {}
N 1120 660 1120 720 {}
N 1160 660 1240 660 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 600 0 0 {name=MD4P W=1.0 L=0.15 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=16 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 720 0 0 {name=MD4N W=0.5 L=0.15 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 1280 720 0 1 {name=l149 lab=vss}
N 1280 630 1280 660 {}
N 1280 660 1280 690 {}
N 1240 600 1240 660 {}
N 1240 660 1240 720 {}
N 1280 660 1320 660 {}
C {devices/lab_pin.sym} 1320 660 0 1 {name=l150 lab=gate4}
C {devices/lab_pin.sym} 1340 660 0 0 {name=l151 lab=trim[5]}
N 1340 660 1380 660 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MB5P W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 720 0 0 {name=MB5N W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l155 lab=vss}
N 1420 630 1420 660 {}
N 1420 660 1420 690 {}
N 1380 600 1380 660 {}
N 1380 660 1380 720 {}
N 1420 660 1500 660 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 600 0 0 {name=MD5P W=1.0 L=0.15 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=32 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 720 0 0 {name=MD5N W=0.5 L=0.15 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 m=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 570 0 1 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 1540 600 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1540 750 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1540 720 0 1 {name=l159 lab=vss}
N 1540 630 1540 660 {}
N 1540 660 1540 690 {}
N 1500 600 1500 660 {}
N 1500 660 1500 720 {}
N 1540 660 1580 660 {}
C {devices/lab_pin.sym} 1580 660 0 1 {name=l160 lab=gate5}
T {code buffers: the pin sees one small gate, and each switch its own final-stage unit} 0 520 0 0 0.25 0.25 {}
T {(1.0/0.5 um, m = 2^k), so every switch gate bounces alike on the clock edges whatever drives the pin} 0 545 0 0 0.25 0.25 {}
T {input stages 2/1 um, 4/2 on bit 4 and 8/4 on bit 5, scaled to the final stages they drive} 0 820 0 0 0.25 0.25 {}
