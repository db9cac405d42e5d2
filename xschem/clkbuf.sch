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
C {devices/lab_pin.sym} 80 270 0 0 {name=l24 lab=trim[0]}
C {devices/lab_pin.sym} 120 270 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 410 0 0 {name=MC0 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 380 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 120 440 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 80 410 0 0 {name=l28 lab=cap0}
C {devices/lab_pin.sym} 120 410 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 270 0 0 {name=MS1 W=1.0 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 240 0 1 {name=l30 lab=mid}
C {devices/lab_pin.sym} 380 300 0 1 {name=l31 lab=cap1}
C {devices/lab_pin.sym} 340 270 0 0 {name=l32 lab=trim[1]}
C {devices/lab_pin.sym} 380 270 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 410 0 0 {name=MC1 W=1.0 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 380 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 380 440 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 340 410 0 0 {name=l36 lab=cap1}
C {devices/lab_pin.sym} 380 410 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 270 0 0 {name=MS2 W=1.0 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 240 0 1 {name=l38 lab=mid}
C {devices/lab_pin.sym} 640 300 0 1 {name=l39 lab=cap2}
C {devices/lab_pin.sym} 600 270 0 0 {name=l40 lab=trim[2]}
C {devices/lab_pin.sym} 640 270 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 410 0 0 {name=MC2 W=1.0 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 380 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 640 440 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 600 410 0 0 {name=l44 lab=cap2}
C {devices/lab_pin.sym} 640 410 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 270 0 0 {name=MS3 W=1.0 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 240 0 1 {name=l46 lab=mid}
C {devices/lab_pin.sym} 900 300 0 1 {name=l47 lab=cap3}
C {devices/lab_pin.sym} 860 270 0 0 {name=l48 lab=trim[3]}
C {devices/lab_pin.sym} 900 270 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 410 0 0 {name=MC3 W=1.0 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 380 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 900 440 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 860 410 0 0 {name=l52 lab=cap3}
C {devices/lab_pin.sym} 900 410 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 270 0 0 {name=MS4 W=1.0 L=0.15 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 240 0 1 {name=l54 lab=mid}
C {devices/lab_pin.sym} 1160 300 0 1 {name=l55 lab=cap4}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l56 lab=trim[4]}
C {devices/lab_pin.sym} 1160 270 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 410 0 0 {name=MC4 W=1.0 L=0.15 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 380 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1160 440 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1120 410 0 0 {name=l60 lab=cap4}
C {devices/lab_pin.sym} 1160 410 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 270 0 0 {name=MS5 W=1.0 L=0.15 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l62 lab=mid}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l63 lab=cap5}
C {devices/lab_pin.sym} 1380 270 0 0 {name=l64 lab=trim[5]}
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
