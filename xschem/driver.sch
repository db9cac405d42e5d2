v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {poly loads: 47 ohm at tt with heads, 40 to 55 over corners} 0 -720 0 0 0.3 0.3 {}
T {lvt pairs at 150 uA/um: main gates about 70 fF, post about 50 fF, pre under 20 fF} 0 -480 0 0 0.3 0.3 {}
T {main: main_p high pulls padn} 0 -440 0 0 0.2 0.2 {}
T {post: drains crossed, subtracts from main} 600 -440 0 0 0.2 0.2 {}
T {pre: drains crossed, subtracts from main} 1600 -440 0 0 0.2 0.2 {}
T {main tail: 120 units of the bias reference, 12 mA} 0 0 0 0 0.3 0.3 {}
T {series code switches: lvt, 2 um per unit, kept small because their capacitance on the common nodes costs return loss} 600 -180 0 0 0.3 0.3 {}
T {tap tails: binary groups, 0.3 mA per post code step and 0.2 mA per pre code step} 600 0 0 0 0.3 0.3 {}
T {units W 10 L 0.625, two fingers like the reference: W/L 16 keeps their knee under the post units' drain at ss and full code} 600 30 0 0 0.2 0.2 {}
T {estimated wire loads} 2500 -480 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=main_p}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=main_n}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=pre_p}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=pre_n}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=post_p}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=post_n}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=pre[3:0]}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=post[4:0]}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=ibias}
C {devices/opin.sym} -400 -240 0 0 {name=p10 lab=padp}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=padn}
C {devices/iopin.sym} -400 -160 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 -620 0 0 {name=R1 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=3}
C {sky130_fd_pr/res_high_po.sym} 300 -620 0 0 {name=R2 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -340 0 0 {name=M1 W=80 L=0.15 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -340 0 0 {name=M2 W=80 L=0.15 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -340 0 0 {name=M3 W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -340 0 0 {name=M4 W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -340 0 0 {name=M5 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -340 0 0 {name=M6 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M7 W=10 L=0.625 nf=2 mult=120 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=M8 W=2 L=0.15 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M9 W=10 L=0.625 nf=2 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -100 0 0 {name=M10 W=2 L=0.15 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M11 W=10 L=0.625 nf=2 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=M12 W=2 L=0.15 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M13 W=10 L=0.625 nf=2 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -100 0 0 {name=M14 W=2 L=0.15 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M15 W=10 L=0.625 nf=2 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -100 0 0 {name=M16 W=2 L=0.15 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M17 W=10 L=0.625 nf=2 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -100 0 0 {name=M18 W=2 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M19 W=10 L=0.625 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -100 0 0 {name=M20 W=2 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M21 W=10 L=0.625 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -100 0 0 {name=M22 W=2 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=M23 W=10 L=0.625 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -100 0 0 {name=M24 W=2 L=0.15 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=M25 W=10 L=0.625 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 2500 -360 0 0 {name=CW1 value=25f m=1 device="wire load"}
C {devices/capa.sym} 2700 -360 0 0 {name=CW2 value=25f m=1 device="wire load"}
C {devices/capa.sym} 2900 -360 0 0 {name=CW3 value=6f m=1 device="wire load"}
C {devices/capa.sym} 3100 -360 0 0 {name=CW4 value=6f m=1 device="wire load"}
C {devices/capa.sym} 3300 -360 0 0 {name=CW5 value=3f m=1 device="wire load"}
C {devices/capa.sym} 3500 -360 0 0 {name=CW6 value=3f m=1 device="wire load"}
C {devices/capa.sym} 2500 -160 0 0 {name=CW7 value=3f m=1 device="wire load"}
C {devices/capa.sym} 2700 -160 0 0 {name=CW8 value=3f m=1 device="wire load"}
C {devices/capa.sym} 2900 -160 0 0 {name=CW9 value=5f m=1 device="wire load"}
C {devices/capa.sym} 3100 -160 0 0 {name=CW10 value=5f m=1 device="wire load"}
C {devices/capa.sym} 3300 -160 0 0 {name=CW11 value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} 100 -650 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 100 -590 0 1 {name=l2 lab=padp}
C {devices/lab_pin.sym} 80 -620 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 300 -650 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 300 -590 0 1 {name=l5 lab=padn}
C {devices/lab_pin.sym} 280 -620 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l7 lab=padn}
C {devices/lab_pin.sym} 80 -340 0 0 {name=l8 lab=main_p}
C {devices/lab_pin.sym} 120 -310 0 1 {name=l9 lab=common_main}
C {devices/lab_pin.sym} 120 -340 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l11 lab=padp}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l12 lab=main_n}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l13 lab=common_main}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l15 lab=padp}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l16 lab=post_p}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l17 lab=common_post}
C {devices/lab_pin.sym} 820 -340 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l19 lab=padn}
C {devices/lab_pin.sym} 980 -340 0 0 {name=l20 lab=post_n}
C {devices/lab_pin.sym} 1020 -310 0 1 {name=l21 lab=common_post}
C {devices/lab_pin.sym} 1020 -340 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l23 lab=padp}
C {devices/lab_pin.sym} 1780 -340 0 0 {name=l24 lab=pre_p}
C {devices/lab_pin.sym} 1820 -310 0 1 {name=l25 lab=common_pre}
C {devices/lab_pin.sym} 1820 -340 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l27 lab=padn}
C {devices/lab_pin.sym} 1980 -340 0 0 {name=l28 lab=pre_n}
C {devices/lab_pin.sym} 2020 -310 0 1 {name=l29 lab=common_pre}
C {devices/lab_pin.sym} 2020 -340 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 220 70 0 1 {name=l31 lab=common_main}
C {devices/lab_pin.sym} 180 100 0 0 {name=l32 lab=ibias}
C {devices/lab_pin.sym} 220 130 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l35 lab=common_post}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l36 lab=post[0]}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l37 lab=post_unit0}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 620 70 0 1 {name=l39 lab=post_unit0}
C {devices/lab_pin.sym} 580 100 0 0 {name=l40 lab=ibias}
C {devices/lab_pin.sym} 620 130 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l43 lab=common_post}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l44 lab=post[1]}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l45 lab=post_unit1}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 820 70 0 1 {name=l47 lab=post_unit1}
C {devices/lab_pin.sym} 780 100 0 0 {name=l48 lab=ibias}
C {devices/lab_pin.sym} 820 130 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l51 lab=common_post}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l52 lab=post[2]}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l53 lab=post_unit2}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l55 lab=post_unit2}
C {devices/lab_pin.sym} 980 100 0 0 {name=l56 lab=ibias}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l59 lab=common_post}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l60 lab=post[3]}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l61 lab=post_unit3}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l63 lab=post_unit3}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l64 lab=ibias}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l67 lab=common_post}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l68 lab=post[4]}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l69 lab=post_unit4}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l71 lab=post_unit4}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l72 lab=ibias}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l75 lab=common_pre}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l76 lab=pre[0]}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l77 lab=pre_unit0}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l79 lab=pre_unit0}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l80 lab=ibias}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l83 lab=common_pre}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l84 lab=pre[1]}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l85 lab=pre_unit1}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l87 lab=pre_unit1}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l88 lab=ibias}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l91 lab=common_pre}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l92 lab=pre[2]}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l93 lab=pre_unit2}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l95 lab=pre_unit2}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l96 lab=ibias}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l99 lab=common_pre}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l100 lab=pre[3]}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l101 lab=pre_unit3}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l103 lab=pre_unit3}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l104 lab=ibias}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 2500 -390 0 1 {name=l107 lab=padp}
C {devices/lab_pin.sym} 2500 -330 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 2700 -390 0 1 {name=l109 lab=padn}
C {devices/lab_pin.sym} 2700 -330 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 2900 -390 0 1 {name=l111 lab=main_p}
C {devices/lab_pin.sym} 2900 -330 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 3100 -390 0 1 {name=l113 lab=main_n}
C {devices/lab_pin.sym} 3100 -330 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 3300 -390 0 1 {name=l115 lab=post_p}
C {devices/lab_pin.sym} 3300 -330 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 3500 -390 0 1 {name=l117 lab=post_n}
C {devices/lab_pin.sym} 3500 -330 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 2500 -190 0 1 {name=l119 lab=pre_p}
C {devices/lab_pin.sym} 2500 -130 0 1 {name=l120 lab=vss}
C {devices/lab_pin.sym} 2700 -190 0 1 {name=l121 lab=pre_n}
C {devices/lab_pin.sym} 2700 -130 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 2900 -190 0 1 {name=l123 lab=common_main}
C {devices/lab_pin.sym} 2900 -130 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 3100 -190 0 1 {name=l125 lab=common_post}
C {devices/lab_pin.sym} 3100 -130 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 3300 -190 0 1 {name=l127 lab=common_pre}
C {devices/lab_pin.sym} 3300 -130 0 1 {name=l128 lab=vss}
