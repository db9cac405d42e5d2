v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1400 -800 0 0 {name=p1 lab=padp}
C {devices/ipin.sym} -1400 -1000 0 0 {name=p2 lab=padn}
C {devices/ipin.sym} -1400 90 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 1100 -640 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -1400 300 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -1400 340 0 0 {name=p6 lab=vss}
T {two-pole average of each pad} -1260 -1200 0 0 0.3 0.3 {}
T {R1 20k into C1 200f (4 ns) takes the 2 GHz ripple off the slow node; R1+R2 70k} -1260 -1160 0 0 0.2 0.2 {}
T {into C2 1p and the preamp input give tau near 100 ns. Heads add about 0.2 kohm.} -1260 -1135 0 0 0.2 0.2 {}
T {C1 and C2 are MIM with the bottom plate on vss.} -1260 -1110 0 0 0.2 0.2 {}
N -1400 -800 -1320 -800 {lab=padp}
N -1320 -800 -1230 -800 {lab=padp}
C {devices/capa.sym} -1320 -740 0 0 {name=CW1 value=10f m=1 device="wire load"}
C {devices/lab_pin.sym} -1320 -710 0 1 {name=l1 lab=vss}
N -1320 -800 -1320 -770 {lab=padp}
C {sky130_fd_pr/res_xhigh_po.sym} -1200 -800 1 0 {name=R1P W=1 L=9.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1200 -820 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 -740 0 0 {name=C1P model=cap_mim_m3_1 W=9.6 L=9.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1100 -710 0 1 {name=l3 lab=vss}
N -1170 -800 -1100 -800 {lab=ap}
N -1100 -800 -1030 -800 {lab=ap}
N -1100 -800 -1100 -770 {lab=ap}
C {sky130_fd_pr/res_xhigh_po.sym} -1000 -800 1 0 {name=R2P W=1 L=23.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1000 -820 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -740 0 0 {name=C2P model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -900 -710 0 1 {name=l5 lab=vss}
N -970 -800 -900 -800 {lab=inp}
N -900 -800 -840 -800 {lab=inp}
N -900 -800 -900 -770 {lab=inp}
C {devices/capa.sym} -840 -740 0 0 {name=CW3 value=2f m=1 device="wire load"}
C {devices/lab_pin.sym} -840 -710 0 1 {name=l6 lab=vss}
N -840 -800 -840 -770 {lab=inp}
N -1400 -1000 -1320 -1000 {lab=padn}
N -1320 -1000 -1230 -1000 {lab=padn}
C {devices/capa.sym} -1320 -940 0 0 {name=CW2 value=10f m=1 device="wire load"}
C {devices/lab_pin.sym} -1320 -910 0 1 {name=l7 lab=vss}
N -1320 -1000 -1320 -970 {lab=padn}
C {sky130_fd_pr/res_xhigh_po.sym} -1200 -1000 1 0 {name=R1N W=1 L=9.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1200 -1020 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 -940 0 0 {name=C1N model=cap_mim_m3_1 W=9.6 L=9.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1100 -910 0 1 {name=l9 lab=vss}
N -1170 -1000 -1100 -1000 {lab=an}
N -1100 -1000 -1030 -1000 {lab=an}
N -1100 -1000 -1100 -970 {lab=an}
C {sky130_fd_pr/res_xhigh_po.sym} -1000 -1000 1 0 {name=R2N W=1 L=23.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1000 -1020 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -940 0 0 {name=C2N model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -900 -910 0 1 {name=l11 lab=vss}
N -970 -1000 -900 -1000 {lab=inn}
N -900 -1000 -840 -1000 {lab=inn}
N -900 -1000 -900 -970 {lab=inn}
C {devices/capa.sym} -840 -940 0 0 {name=CW4 value=2f m=1 device="wire load"}
C {devices/lab_pin.sym} -840 -910 0 1 {name=l12 lab=vss}
N -840 -1000 -840 -970 {lab=inn}
T {preamplifier} -560 -760 0 0 0.3 0.3 {}
T {80/0.5 pair: 40 um2 for 0.8 mV sigma, near weak inversion for a high gm/I} -560 -725 0 0 0.2 0.2 {}
T {3/56 xhigh_po loads, 38k for a gain near 13; 168 um2 keeps their mismatch} -560 -700 0 0 0.2 0.2 {}
T {about 0.2 mV at the input. The pair never switches, so the StrongARM's} -560 -675 0 0 0.2 0.2 {}
T {kick stays off the RC nodes.} -560 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -760 -500 0 1 {name=MA1 W=80 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -500 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -640 -500 0 0 {name=MA2 W=80 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -620 -500 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} -780 -620 0 0 {name=RL1 W=3 L=56 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 -620 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} -620 -620 0 1 {name=RL2 W=3 L=56 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 -620 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} -780 -650 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -620 -650 0 1 {name=l18 lab=vdd}
N -840 -800 -740 -800 {lab=inp}
N -740 -800 -740 -500 {lab=inp}
N -840 -1000 -660 -1000 {lab=inn}
N -660 -1000 -660 -500 {lab=inn}
N -780 -590 -780 -560 {lab=outn}
N -780 -560 -780 -530 {lab=outn}
N -620 -590 -620 -560 {lab=outp}
N -620 -560 -620 -530 {lab=outp}
N -780 -470 -780 -440 {lab=ptail}
N -780 -440 -700 -440 {lab=ptail}
N -700 -440 -620 -440 {lab=ptail}
N -620 -440 -620 -470 {lab=ptail}
T {bias: 59k from vdd into a 4/2 diode, 17 uA;} -1160 -330 0 0 0.2 0.2 {}
T {tail 4/2 x2 gives the pair 33 uA} -1160 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -720 -390 0 0 {name=MB1 W=4 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -700 -390 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -860 -390 0 1 {name=MB0 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 -390 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} -880 -480 0 0 {name=RB W=1 L=28 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -900 -480 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} -880 -510 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} -700 -360 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -880 -360 0 0 {name=l24 lab=vss}
N -700 -440 -700 -420 {lab=ptail}
N -840 -390 -820 -390 {lab=nbias}
N -820 -390 -740 -390 {lab=nbias}
N -880 -420 -880 -450 {lab=nbias}
N -880 -450 -820 -450 {lab=nbias}
N -820 -450 -820 -390 {lab=nbias}
N -620 -560 -560 -560 {lab=outp}
N -560 -560 -560 -300 {lab=outp}
N -560 -300 -400 -300 {lab=outp}
N -400 -300 60 -300 {lab=outp}
C {devices/capa.sym} -400 -270 0 0 {name=CW5 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} -400 -240 0 1 {name=l25 lab=vss}
N -780 -560 -940 -560 {lab=outn}
N -940 -560 -940 -120 {lab=outn}
N -940 -120 -400 -120 {lab=outn}
N -400 -120 420 -120 {lab=outn}
N 420 -120 420 -300 {lab=outn}
N 420 -300 380 -300 {lab=outn}
C {devices/capa.sym} -400 -90 0 0 {name=CW6 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} -400 -60 0 1 {name=l26 lab=vss}
T {StrongARM} 150 -870 0 0 0.3 0.3 {}
T {4/0.5 inputs, 2/0.3 latch: their offset is divided by the preamp gain} 150 -835 0 0 0.2 0.2 {}
T {resets 1/0.15, tail 2/0.15. With 10 uV at the pads x or y passes 0.55 V 1.3 ns after clk} 150 -810 0 0 0.2 0.2 {}
T {at ss 105 C and 2.0 ns at ss -40 C, where the set takes another 1 ns to reach the latch.} 150 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -300 0 0 {name=MI1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -300 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 -300 0 1 {name=MI2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -190 0 0 {name=MT W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 -420 0 0 {name=ML1 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -420 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 -420 0 1 {name=ML2 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -420 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 80 -540 0 0 {name=MP1 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -540 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 -540 0 1 {name=MP2 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -540 0 0 {name=l33 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -390 0 1 {name=MR1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -390 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 -390 0 0 {name=MR2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -390 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -590 0 1 {name=MR3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -590 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 -590 0 0 {name=MR4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -590 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 100 -570 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 340 -570 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 260 -420 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 180 -620 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 260 -620 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 180 -190 0 0 {name=l45 lab=clki}
C {devices/lab_pin.sym} 220 -390 0 0 {name=l46 lab=clki}
C {devices/lab_pin.sym} 220 -590 0 0 {name=l47 lab=clki}
N 100 -270 100 -240 {lab=tail}
N 100 -240 220 -240 {lab=tail}
N 220 -240 340 -240 {lab=tail}
N 340 -240 340 -270 {lab=tail}
N 220 -240 220 -220 {lab=tail}
N 100 -390 100 -360 {lab=p}
N 100 -360 100 -330 {lab=p}
N 340 -390 340 -360 {lab=q}
N 340 -360 340 -330 {lab=q}
N 180 -360 100 -360 {lab=p}
N 260 -360 340 -360 {lab=q}
N 100 -510 100 -500 {lab=x}
N 100 -500 100 -490 {lab=x}
N 100 -490 100 -450 {lab=x}
N 340 -510 340 -500 {lab=y}
N 340 -500 340 -470 {lab=y}
N 340 -470 340 -450 {lab=y}
N 180 -560 180 -500 {lab=x}
N 180 -500 100 -500 {lab=x}
N 260 -560 260 -500 {lab=y}
N 260 -500 340 -500 {lab=y}
N 60 -540 60 -470 {lab=y}
N 60 -470 60 -420 {lab=y}
N 380 -540 380 -490 {lab=x}
N 380 -490 380 -420 {lab=x}
N 340 -470 60 -470 {lab=y}
N 100 -490 380 -490 {lab=x}
T {x and y drive equal, state-free loads: the NAND inputs sit behind two inverters.} 440 -370 0 0 0.2 0.2 {}
T {First inverters 2/0.15 n, 0.42/1 p trip near 0.55 V, under the latch's} 440 -345 0 0 0.2 0.2 {}
T {metastable 0.75 V, so the losing side never sets the latch.} 440 -320 0 0 0.2 0.2 {}
N 380 -490 440 -490 {lab=x}
N 440 -490 500 -490 {lab=x}
C {devices/capa.sym} 440 -460 0 0 {name=CW7 value=2f m=1 device="wire load"}
C {devices/lab_pin.sym} 440 -430 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 -540 0 0 {name=MX1P W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -540 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 -440 0 0 {name=MX1N W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -440 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 540 -570 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 540 -410 0 1 {name=l52 lab=vss}
N 500 -540 500 -490 {lab=x}
N 500 -490 500 -440 {lab=x}
N 540 -510 540 -490 {lab=xb}
N 540 -490 540 -470 {lab=xb}
C {sky130_stdcells/inv_1.sym} 620 -490 0 0 {name=xinvx VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 540 -490 580 -490 {lab=xb}
N 60 -470 20 -470 {lab=y}
N 20 -470 -20 -470 {lab=y}
C {devices/capa.sym} 20 -440 0 0 {name=CW8 value=2f m=1 device="wire load"}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -40 -520 0 1 {name=MY1P W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 -520 0 0 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -40 -420 0 1 {name=MY1N W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 -420 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} -60 -550 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} -60 -390 0 0 {name=l57 lab=vss}
N -20 -520 -20 -470 {lab=y}
N -20 -470 -20 -420 {lab=y}
N -60 -490 -60 -470 {lab=yb}
N -60 -470 -60 -450 {lab=yb}
C {sky130_stdcells/inv_1.sym} -140 -470 0 1 {name=xinvy VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N -60 -470 -100 -470 {lab=yb}
T {SR latch: out holds the last decision until the next clk} 800 -980 0 0 0.2 0.2 {}
T {NAND gates of lvt devices, with the fed-back input at the top of each stack. The library} 1240 -1085 0 0 0.2 0.2 {}
T {nand2_1 (hvt p) leaves its metastable point with a 0.47 ns time constant at ss and -40 C,} 1240 -1060 0 0 0.2 0.2 {}
T {so a set cut short by the clk reset could still be mid-rail when the logic reads out one} 1240 -1035 0 0 0.2 0.2 {}
T {CKLD cycle after the pulse. These gates take about 65 ps there.} 1240 -1010 0 0 0.2 0.2 {}
N -180 -470 -220 -470 {lab=ys}
N -220 -470 -220 -900 {lab=ys}
N -220 -900 770 -900 {lab=ys}
N 770 -900 770 -820 {lab=ys}
N 770 -820 800 -820 {lab=ys}
N 660 -490 740 -490 {lab=xs}
N 740 -490 740 -620 {lab=xs}
N 740 -620 800 -620 {lab=xs}
N 920 -800 960 -800 {lab=outb}
N 960 -800 960 -730 {lab=outb}
N 960 -730 760 -730 {lab=outb}
N 760 -730 760 -660 {lab=outb}
N 760 -660 800 -660 {lab=outb}
N 920 -640 980 -640 {lab=out}
N 980 -640 1020 -640 {lab=out}
N 1020 -640 1100 -640 {lab=out}
N 980 -640 980 -710 {lab=out}
N 980 -710 780 -710 {lab=out}
N 780 -710 780 -780 {lab=out}
N 780 -780 800 -780 {lab=out}
C {devices/capa.sym} 1020 -610 0 0 {name=CW10 value=10f m=1 device="wire load"}
C {devices/lab_pin.sym} 1020 -580 0 1 {name=l58 lab=vss}
T {clk buffer: 1/0.15 p and 0.5/0.15 n, then twice that: a small load on the logic's pin} -400 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 40 0 0 {name=MC1P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 40 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 140 0 0 {name=MC1N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 140 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -80 40 0 0 {name=MC2P W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 40 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -80 140 0 0 {name=MC2N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 140 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} -180 10 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} -60 10 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} -180 170 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} -60 170 0 1 {name=l66 lab=vss}
N -1400 90 -220 90 {lab=clk}
N -220 40 -220 90 {lab=clk}
N -220 90 -220 140 {lab=clk}
N -180 70 -180 90 {lab=clkb}
N -180 90 -180 110 {lab=clkb}
N -180 90 -100 90 {lab=clkb}
N -100 40 -100 90 {lab=clkb}
N -100 90 -100 140 {lab=clkb}
N -60 70 -60 90 {lab=clki}
N -60 90 -60 110 {lab=clki}
N -60 90 0 90 {lab=clki}
C {devices/lab_pin.sym} 0 90 0 1 {name=l67 lab=clki}
C {devices/capa.sym} 0 120 0 0 {name=CW9 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} 0 150 0 1 {name=l68 lab=vss}
T {CW*: estimated wire loads} -1260 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -820 0 0 {name=l101 lab=ys}
C {devices/lab_pin.sym} 800 -780 0 0 {name=l102 lab=out}
C {devices/lab_pin.sym} 920 -800 0 1 {name=l103 lab=outb}
C {devices/lab_pin.sym} 800 -660 0 0 {name=l104 lab=outb}
C {devices/lab_pin.sym} 800 -620 0 0 {name=l105 lab=xs}
C {devices/lab_pin.sym} 920 -640 0 1 {name=l106 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -900 0 0 {name=MSETP1 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -900 0 0 {name=l107 lab=outb}
C {devices/lab_pin.sym} 1320 -930 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1320 -870 0 1 {name=l109 lab=out}
C {devices/lab_pin.sym} 1320 -900 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 -900 0 0 {name=MSETP2 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1430 -900 0 0 {name=l111 lab=xs}
C {devices/lab_pin.sym} 1470 -930 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1470 -870 0 1 {name=l113 lab=out}
C {devices/lab_pin.sym} 1470 -900 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -770 0 0 {name=MSETN1 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -770 0 0 {name=l115 lab=outb}
C {devices/lab_pin.sym} 1320 -800 0 1 {name=l116 lab=out}
C {devices/lab_pin.sym} 1320 -740 0 1 {name=l117 lab=set_stack}
C {devices/lab_pin.sym} 1320 -770 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -660 0 0 {name=MSETN2 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -660 0 0 {name=l119 lab=xs}
C {devices/lab_pin.sym} 1320 -690 0 1 {name=l120 lab=set_stack}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1320 -660 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -900 0 0 {name=MRSTP1 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -900 0 0 {name=l123 lab=out}
C {devices/lab_pin.sym} 1720 -930 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 1720 -870 0 1 {name=l125 lab=outb}
C {devices/lab_pin.sym} 1720 -900 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 -900 0 0 {name=MRSTP2 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1830 -900 0 0 {name=l127 lab=ys}
C {devices/lab_pin.sym} 1870 -930 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 1870 -870 0 1 {name=l129 lab=outb}
C {devices/lab_pin.sym} 1870 -900 0 1 {name=l130 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -770 0 0 {name=MRSTN1 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -770 0 0 {name=l131 lab=out}
C {devices/lab_pin.sym} 1720 -800 0 1 {name=l132 lab=outb}
C {devices/lab_pin.sym} 1720 -740 0 1 {name=l133 lab=reset_stack}
C {devices/lab_pin.sym} 1720 -770 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -660 0 0 {name=MRSTN2 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -660 0 0 {name=l135 lab=ys}
C {devices/lab_pin.sym} 1720 -690 0 1 {name=l136 lab=reset_stack}
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1720 -660 0 1 {name=l138 lab=vss}
