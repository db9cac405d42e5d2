v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local clock buffers} -1260 -800 0 0 0.25 0.25 {}
T {first stage: 6 fF at the pin, W2-W1 mismatch 1.8 ps rms} -1260 -770 0 0 0.2 0.2 {}
T {second stage: 4x the first, drives two switch gates (90 fF)} -1260 -745 0 0 0.2 0.2 {}
T {poly loads: 475 ohm, swing 0.85 V at tt and 0.78 V at ff on the mux4 bench} -280 -590 0 0 0.2 0.2 {}
T {branches: opening clock on top, closing clock below} 200 -560 0 0 0.25 0.25 {}
T {lvt pairs and switches: 0.5 V stack drop at ss} 200 -530 0 0 0.2 0.2 {}
T {B0: ck0 on top, ck270 below} 200 190 0 0 0.2 0.2 {}
T {B1: ck90 on top, ck0 below} 840 190 0 0 0.2 0.2 {}
T {B2: ck180 on top, ck90 below} 1480 190 0 0 0.2 0.2 {}
T {B3: ck270 on top, ck180 below} 2120 190 0 0 0.2 0.2 {}
N -1260 -550 -1120 -550 {lab=ck0}
N -1120 -600 -1120 -550 {lab=ck0}
N -1120 -550 -1120 -500 {lab=ck0}
N -1080 -570 -1080 -550 {lab=ck0_n}
N -1080 -550 -1080 -530 {lab=ck0_n}
N -1080 -550 -840 -550 {lab=ck0_n}
N -840 -600 -840 -550 {lab=ck0_n}
N -840 -550 -840 -500 {lab=ck0_n}
N -800 -570 -800 -550 {lab=ck0_buf}
N -800 -550 -800 -530 {lab=ck0_buf}
N -800 -550 -700 -550 {lab=ck0_buf}
N -1160 -660 -1080 -660 {lab=vdd}
N -1080 -660 -990 -660 {lab=vdd}
N -990 -660 -800 -660 {lab=vdd}
N -800 -660 -710 -660 {lab=vdd}
N -1160 -440 -1080 -440 {lab=vss}
N -1080 -440 -990 -440 {lab=vss}
N -990 -440 -800 -440 {lab=vss}
N -800 -440 -710 -440 {lab=vss}
N -1080 -660 -1080 -630 {lab=vdd}
N -1080 -600 -990 -600 {lab=vdd}
N -990 -660 -990 -600 {lab=vdd}
N -1080 -470 -1080 -440 {lab=vss}
N -1080 -500 -990 -500 {lab=vss}
N -990 -500 -990 -440 {lab=vss}
N -800 -660 -800 -630 {lab=vdd}
N -800 -600 -710 -600 {lab=vdd}
N -710 -660 -710 -600 {lab=vdd}
N -800 -470 -800 -440 {lab=vss}
N -800 -500 -710 -500 {lab=vss}
N -710 -500 -710 -440 {lab=vss}
N -1260 -250 -1120 -250 {lab=ck90}
N -1120 -300 -1120 -250 {lab=ck90}
N -1120 -250 -1120 -200 {lab=ck90}
N -1080 -270 -1080 -250 {lab=ck90_n}
N -1080 -250 -1080 -230 {lab=ck90_n}
N -1080 -250 -840 -250 {lab=ck90_n}
N -840 -300 -840 -250 {lab=ck90_n}
N -840 -250 -840 -200 {lab=ck90_n}
N -800 -270 -800 -250 {lab=ck90_buf}
N -800 -250 -800 -230 {lab=ck90_buf}
N -800 -250 -700 -250 {lab=ck90_buf}
N -1160 -360 -1080 -360 {lab=vdd}
N -1080 -360 -990 -360 {lab=vdd}
N -990 -360 -800 -360 {lab=vdd}
N -800 -360 -710 -360 {lab=vdd}
N -1160 -140 -1080 -140 {lab=vss}
N -1080 -140 -990 -140 {lab=vss}
N -990 -140 -800 -140 {lab=vss}
N -800 -140 -710 -140 {lab=vss}
N -1080 -360 -1080 -330 {lab=vdd}
N -1080 -300 -990 -300 {lab=vdd}
N -990 -360 -990 -300 {lab=vdd}
N -1080 -170 -1080 -140 {lab=vss}
N -1080 -200 -990 -200 {lab=vss}
N -990 -200 -990 -140 {lab=vss}
N -800 -360 -800 -330 {lab=vdd}
N -800 -300 -710 -300 {lab=vdd}
N -710 -360 -710 -300 {lab=vdd}
N -800 -170 -800 -140 {lab=vss}
N -800 -200 -710 -200 {lab=vss}
N -710 -200 -710 -140 {lab=vss}
N -1260 50 -1120 50 {lab=ck180}
N -1120 0 -1120 50 {lab=ck180}
N -1120 50 -1120 100 {lab=ck180}
N -1080 30 -1080 50 {lab=ck180_n}
N -1080 50 -1080 70 {lab=ck180_n}
N -1080 50 -840 50 {lab=ck180_n}
N -840 0 -840 50 {lab=ck180_n}
N -840 50 -840 100 {lab=ck180_n}
N -800 30 -800 50 {lab=ck180_buf}
N -800 50 -800 70 {lab=ck180_buf}
N -800 50 -700 50 {lab=ck180_buf}
N -1160 -60 -1080 -60 {lab=vdd}
N -1080 -60 -990 -60 {lab=vdd}
N -990 -60 -800 -60 {lab=vdd}
N -800 -60 -710 -60 {lab=vdd}
N -1160 160 -1080 160 {lab=vss}
N -1080 160 -990 160 {lab=vss}
N -990 160 -800 160 {lab=vss}
N -800 160 -710 160 {lab=vss}
N -1080 -60 -1080 -30 {lab=vdd}
N -1080 0 -990 0 {lab=vdd}
N -990 -60 -990 0 {lab=vdd}
N -1080 130 -1080 160 {lab=vss}
N -1080 100 -990 100 {lab=vss}
N -990 100 -990 160 {lab=vss}
N -800 -60 -800 -30 {lab=vdd}
N -800 0 -710 0 {lab=vdd}
N -710 -60 -710 0 {lab=vdd}
N -800 130 -800 160 {lab=vss}
N -800 100 -710 100 {lab=vss}
N -710 100 -710 160 {lab=vss}
N -1260 350 -1120 350 {lab=ck270}
N -1120 300 -1120 350 {lab=ck270}
N -1120 350 -1120 400 {lab=ck270}
N -1080 330 -1080 350 {lab=ck270_n}
N -1080 350 -1080 370 {lab=ck270_n}
N -1080 350 -840 350 {lab=ck270_n}
N -840 300 -840 350 {lab=ck270_n}
N -840 350 -840 400 {lab=ck270_n}
N -800 330 -800 350 {lab=ck270_buf}
N -800 350 -800 370 {lab=ck270_buf}
N -800 350 -700 350 {lab=ck270_buf}
N -1160 240 -1080 240 {lab=vdd}
N -1080 240 -990 240 {lab=vdd}
N -990 240 -800 240 {lab=vdd}
N -800 240 -710 240 {lab=vdd}
N -1160 460 -1080 460 {lab=vss}
N -1080 460 -990 460 {lab=vss}
N -990 460 -800 460 {lab=vss}
N -800 460 -710 460 {lab=vss}
N -1080 240 -1080 270 {lab=vdd}
N -1080 300 -990 300 {lab=vdd}
N -990 240 -990 300 {lab=vdd}
N -1080 430 -1080 460 {lab=vss}
N -1080 400 -990 400 {lab=vss}
N -990 400 -990 460 {lab=vss}
N -800 240 -800 270 {lab=vdd}
N -800 300 -710 300 {lab=vdd}
N -710 240 -710 300 {lab=vdd}
N -800 430 -800 460 {lab=vss}
N -800 400 -710 400 {lab=vss}
N -710 400 -710 460 {lab=vss}
N -240 -540 -160 -540 {lab=vdd}
N -160 -540 40 -540 {lab=vdd}
N -160 -540 -160 -510 {lab=vdd}
N 40 -540 40 -510 {lab=vdd}
N -160 -450 -160 -320 {lab=out_p}
N 40 -450 40 -380 {lab=out_n}
N 40 -380 160 -380 {lab=out_n}
N 160 -380 800 -380 {lab=out_n}
N 800 -380 1440 -380 {lab=out_n}
N 1440 -380 2080 -380 {lab=out_n}
N 2080 -380 2540 -380 {lab=out_n}
N -160 -320 440 -320 {lab=out_p}
N 440 -320 1080 -320 {lab=out_p}
N 1080 -320 1720 -320 {lab=out_p}
N 1720 -320 2360 -320 {lab=out_p}
N 2360 -320 2540 -320 {lab=out_p}
N 300 160 940 160 {lab=itail}
N 940 160 1580 160 {lab=itail}
N 1580 160 2220 160 {lab=itail}
N 2220 160 2540 160 {lab=itail}
N 160 -380 160 -230 {lab=out_n}
N 440 -320 440 -230 {lab=out_p}
N 80 -200 120 -200 {lab=d_p[0]}
N 480 -200 520 -200 {lab=d_n[0]}
N 160 -200 300 -200 {lab=vss}
N 300 -200 440 -200 {lab=vss}
N 160 -170 300 -170 {lab=pair0}
N 300 -170 440 -170 {lab=pair0}
N 300 -170 300 -110 {lab=pair0}
N 300 -50 300 20 {lab=mid0}
N 300 80 300 160 {lab=itail}
N 220 -80 260 -80 {lab=ck0_buf}
N 300 -80 400 -80 {lab=vss}
N 220 50 260 50 {lab=ck270_buf}
N 300 50 400 50 {lab=vss}
N 800 -380 800 -230 {lab=out_n}
N 1080 -320 1080 -230 {lab=out_p}
N 720 -200 760 -200 {lab=d_p[1]}
N 1120 -200 1160 -200 {lab=d_n[1]}
N 800 -200 940 -200 {lab=vss}
N 940 -200 1080 -200 {lab=vss}
N 800 -170 940 -170 {lab=pair1}
N 940 -170 1080 -170 {lab=pair1}
N 940 -170 940 -110 {lab=pair1}
N 940 -50 940 20 {lab=mid1}
N 940 80 940 160 {lab=itail}
N 860 -80 900 -80 {lab=ck90_buf}
N 940 -80 1040 -80 {lab=vss}
N 860 50 900 50 {lab=ck0_buf}
N 940 50 1040 50 {lab=vss}
N 1440 -380 1440 -230 {lab=out_n}
N 1720 -320 1720 -230 {lab=out_p}
N 1360 -200 1400 -200 {lab=d_p[2]}
N 1760 -200 1800 -200 {lab=d_n[2]}
N 1440 -200 1580 -200 {lab=vss}
N 1580 -200 1720 -200 {lab=vss}
N 1440 -170 1580 -170 {lab=pair2}
N 1580 -170 1720 -170 {lab=pair2}
N 1580 -170 1580 -110 {lab=pair2}
N 1580 -50 1580 20 {lab=mid2}
N 1580 80 1580 160 {lab=itail}
N 1500 -80 1540 -80 {lab=ck180_buf}
N 1580 -80 1680 -80 {lab=vss}
N 1500 50 1540 50 {lab=ck90_buf}
N 1580 50 1680 50 {lab=vss}
N 2080 -380 2080 -230 {lab=out_n}
N 2360 -320 2360 -230 {lab=out_p}
N 2000 -200 2040 -200 {lab=d_p[3]}
N 2400 -200 2440 -200 {lab=d_n[3]}
N 2080 -200 2220 -200 {lab=vss}
N 2220 -200 2360 -200 {lab=vss}
N 2080 -170 2220 -170 {lab=pair3}
N 2220 -170 2360 -170 {lab=pair3}
N 2220 -170 2220 -110 {lab=pair3}
N 2220 -50 2220 20 {lab=mid3}
N 2220 80 2220 160 {lab=itail}
N 2140 -80 2180 -80 {lab=ck270_buf}
N 2220 -80 2320 -80 {lab=vss}
N 2140 50 2180 50 {lab=ck180_buf}
N 2220 50 2320 50 {lab=vss}
C {devices/ipin.sym} -1400 -880 0 0 {name=p1 lab=d_p[3:0]}
C {devices/ipin.sym} -1400 -840 0 0 {name=p2 lab=d_n[3:0]}
C {devices/ipin.sym} -1260 -550 0 0 {name=p3 lab=ck0}
C {devices/ipin.sym} -1260 -250 0 0 {name=p4 lab=ck90}
C {devices/ipin.sym} -1260 50 0 0 {name=p5 lab=ck180}
C {devices/ipin.sym} -1260 350 0 0 {name=p6 lab=ck270}
C {devices/opin.sym} 2540 -320 0 0 {name=p7 lab=out_p}
C {devices/opin.sym} 2540 -380 0 0 {name=p8 lab=out_n}
C {devices/iopin.sym} 2540 160 0 0 {name=p9 lab=itail}
C {devices/iopin.sym} -1400 -800 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -1400 -760 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -600 0 0 {name=MP1 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -500 0 0 {name=MN1 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -820 -600 0 0 {name=MP2 W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -820 -500 0 0 {name=MN2 W=14 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} -880 -550 0 0 {name=l1 lab=ck0_n}
C {devices/lab_pin.sym} -700 -550 0 1 {name=l2 lab=ck0_buf}
C {devices/lab_pin.sym} -1160 -660 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -1160 -440 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -300 0 0 {name=MP3 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -200 0 0 {name=MN3 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -820 -300 0 0 {name=MP4 W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -820 -200 0 0 {name=MN4 W=14 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} -880 -250 0 0 {name=l5 lab=ck90_n}
C {devices/lab_pin.sym} -700 -250 0 1 {name=l6 lab=ck90_buf}
C {devices/lab_pin.sym} -1160 -360 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -1160 -140 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1100 0 0 0 {name=MP5 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1100 100 0 0 {name=MN5 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -820 0 0 0 {name=MP6 W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -820 100 0 0 {name=MN6 W=14 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} -880 50 0 0 {name=l9 lab=ck180_n}
C {devices/lab_pin.sym} -700 50 0 1 {name=l10 lab=ck180_buf}
C {devices/lab_pin.sym} -1160 -60 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -1160 160 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1100 300 0 0 {name=MP7 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1100 400 0 0 {name=MN7 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -820 300 0 0 {name=MP8 W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -820 400 0 0 {name=MN8 W=14 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} -880 350 0 0 {name=l13 lab=ck270_n}
C {devices/lab_pin.sym} -700 350 0 1 {name=l14 lab=ck270_buf}
C {devices/lab_pin.sym} -1160 240 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -1160 460 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} -160 -480 0 0 {name=R1 L=3.0 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 40 -480 0 0 {name=R2 L=3.0 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -240 -540 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -180 -480 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -200 0 0 {name=M1 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -200 0 1 {name=M2 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l20 lab=d_p[0]}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l21 lab=d_n[0]}
C {devices/lab_wire.sym} 320 -200 0 0 {name=l22 lab=vss}
C {devices/lab_wire.sym} 300 -120 1 0 {name=l23 lab=pair0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -80 0 0 {name=M3 W=36 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_wire.sym} 300 10 1 0 {name=l24 lab=mid0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 50 0 0 {name=M4 W=36 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l25 lab=ck0_buf}
C {devices/lab_pin.sym} 400 -80 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 220 50 0 0 {name=l27 lab=ck270_buf}
C {devices/lab_pin.sym} 400 50 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -200 0 0 {name=M5 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -200 0 1 {name=M6 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l29 lab=d_p[1]}
C {devices/lab_pin.sym} 1160 -200 0 1 {name=l30 lab=d_n[1]}
C {devices/lab_wire.sym} 960 -200 0 0 {name=l31 lab=vss}
C {devices/lab_wire.sym} 940 -120 1 0 {name=l32 lab=pair1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -80 0 0 {name=M7 W=36 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_wire.sym} 940 10 1 0 {name=l33 lab=mid1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 50 0 0 {name=M8 W=36 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -80 0 0 {name=l34 lab=ck90_buf}
C {devices/lab_pin.sym} 1040 -80 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 860 50 0 0 {name=l36 lab=ck0_buf}
C {devices/lab_pin.sym} 1040 50 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 -200 0 0 {name=M9 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 -200 0 1 {name=M10 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 -200 0 0 {name=l38 lab=d_p[2]}
C {devices/lab_pin.sym} 1800 -200 0 1 {name=l39 lab=d_n[2]}
C {devices/lab_wire.sym} 1600 -200 0 0 {name=l40 lab=vss}
C {devices/lab_wire.sym} 1580 -120 1 0 {name=l41 lab=pair2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -80 0 0 {name=M11 W=36 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_wire.sym} 1580 10 1 0 {name=l42 lab=mid2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 50 0 0 {name=M12 W=36 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 -80 0 0 {name=l43 lab=ck180_buf}
C {devices/lab_pin.sym} 1680 -80 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1500 50 0 0 {name=l45 lab=ck90_buf}
C {devices/lab_pin.sym} 1680 50 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2060 -200 0 0 {name=M13 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 -200 0 1 {name=M14 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2000 -200 0 0 {name=l47 lab=d_p[3]}
C {devices/lab_pin.sym} 2440 -200 0 1 {name=l48 lab=d_n[3]}
C {devices/lab_wire.sym} 2240 -200 0 0 {name=l49 lab=vss}
C {devices/lab_wire.sym} 2220 -120 1 0 {name=l50 lab=pair3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -80 0 0 {name=M15 W=36 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_wire.sym} 2220 10 1 0 {name=l51 lab=mid3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 50 0 0 {name=M16 W=36 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 -80 0 0 {name=l52 lab=ck270_buf}
C {devices/lab_pin.sym} 2320 -80 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 2140 50 0 0 {name=l54 lab=ck180_buf}
C {devices/lab_pin.sym} 2320 50 0 1 {name=l55 lab=vss}
