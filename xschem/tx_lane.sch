v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1200 -800 0 0 {name=p1 lab=hw_d[15:0]}
C {devices/ipin.sym} -1200 -770 0 0 {name=p2 lab=run_d}
C {devices/ipin.sym} -1200 -740 0 0 {name=p3 lab=ckld}
C {devices/ipin.sym} -1200 -710 0 0 {name=p4 lab=ck0}
C {devices/ipin.sym} -1200 -680 0 0 {name=p5 lab=ck90}
C {devices/ipin.sym} -1200 -650 0 0 {name=p6 lab=ck180}
C {devices/ipin.sym} -1200 -620 0 0 {name=p7 lab=ck270}
C {devices/ipin.sym} -1200 -590 0 0 {name=p8 lab=iref}
C {devices/ipin.sym} -1200 -560 0 0 {name=p9 lab=en}
C {devices/ipin.sym} -1200 -530 0 0 {name=p10 lab=trim90[5:0]}
C {devices/ipin.sym} -1200 -500 0 0 {name=p11 lab=trim270[5:0]}
C {devices/ipin.sym} -1200 -470 0 0 {name=p12 lab=pre[3:0]}
C {devices/ipin.sym} -1200 -440 0 0 {name=p13 lab=post[4:0]}
C {devices/iopin.sym} -1200 -410 0 0 {name=p14 lab=padp}
C {devices/iopin.sym} -1200 -380 0 0 {name=p15 lab=padn}
C {devices/iopin.sym} -1200 -350 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -1200 -320 0 0 {name=p17 lab=vddl}
C {devices/iopin.sym} -1200 -290 0 0 {name=p18 lab=vss}
C {outreg.sym} -800 0 0 0 {name=xoutreg}
C {devices/lab_pin.sym} -950 -30 0 0 {name=l1 sig_type=std_logic lab=hw_d[15:0]}
C {devices/lab_pin.sym} -950 -10 0 0 {name=l2 sig_type=std_logic lab=run_d}
C {devices/lab_pin.sym} -950 10 0 0 {name=l3 sig_type=std_logic lab=ckld}
C {devices/lab_pin.sym} -650 -30 0 1 {name=l4 sig_type=std_logic lab=hw[15:0]}
C {devices/lab_pin.sym} -650 -10 0 1 {name=l5 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} -650 10 0 1 {name=l6 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} -650 30 0 1 {name=l7 sig_type=std_logic lab=vss}
T {logic output register, own supply} -940 -110 0 0 0.3 0.3 {}
C {clkquad.sym} -800 -480 0 0 {name=xclk}
C {devices/lab_pin.sym} -950 -530 0 0 {name=lq1 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} -950 -510 0 0 {name=lq2 sig_type=std_logic lab=ck90}
C {devices/lab_pin.sym} -950 -490 0 0 {name=lq3 sig_type=std_logic lab=ck180}
C {devices/lab_pin.sym} -950 -470 0 0 {name=lq4 sig_type=std_logic lab=ck270}
C {devices/lab_pin.sym} -950 -450 0 0 {name=lq5 sig_type=std_logic lab=trim90[5:0]}
C {devices/lab_pin.sym} -950 -430 0 0 {name=lq6 sig_type=std_logic lab=trim270[5:0]}
C {devices/lab_pin.sym} -650 -570 0 1 {name=lq7 sig_type=std_logic lab=ckm0}
C {devices/lab_pin.sym} -650 -550 0 1 {name=lq8 sig_type=std_logic lab=ckm90}
C {devices/lab_pin.sym} -650 -530 0 1 {name=lq9 sig_type=std_logic lab=ckm180}
C {devices/lab_pin.sym} -650 -510 0 1 {name=lq10 sig_type=std_logic lab=ckm270}
C {devices/lab_pin.sym} -650 -490 0 1 {name=lq11 sig_type=std_logic lab=ck0i}
C {devices/lab_pin.sym} -650 -470 0 1 {name=lq12 sig_type=std_logic lab=ck90i}
C {devices/lab_pin.sym} -650 -450 0 1 {name=lq13 sig_type=std_logic lab=ck180i}
C {devices/lab_pin.sym} -650 -430 0 1 {name=lq14 sig_type=std_logic lab=ck270i}
C {devices/lab_pin.sym} -650 -410 0 1 {name=lq15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -650 -390 0 1 {name=lq16 sig_type=std_logic lab=vss}
T {quarter-rate clock level: mux side ckmN, CMOS side ckNi} -940 -640 0 0 0.3 0.3 {}
C {div2.sym} -300 -600 0 0 {name=xdiv2}
C {devices/lab_pin.sym} -450 -640 0 0 {name=l28 sig_type=std_logic lab=ck180i}
C {devices/lab_pin.sym} -450 -620 0 0 {name=l29 sig_type=std_logic lab=ck270i}
C {devices/lab_pin.sym} -450 -600 0 0 {name=l30 sig_type=std_logic lab=ckld}
C {devices/lab_pin.sym} -450 -580 0 0 {name=l31 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} -150 -640 0 1 {name=l32 sig_type=std_logic lab=ck500}
C {devices/lab_pin.sym} -150 -620 0 1 {name=l33 sig_type=std_logic lab=ck500b}
C {devices/lab_pin.sym} -150 -600 0 1 {name=l34 sig_type=std_logic lab=s250}
C {devices/lab_pin.sym} -150 -580 0 1 {name=l35 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -150 -560 0 1 {name=l36 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} -150 -540 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -150 -520 0 1 {name=l201 sig_type=std_logic lab=vss}
C {ser16to8.sym} -300 0 0 0 {name=xser16to8}
C {devices/lab_pin.sym} -450 -40 0 0 {name=l37 sig_type=std_logic lab=hw[15:0]}
C {devices/lab_pin.sym} -450 -20 0 0 {name=l38 sig_type=std_logic lab=ck500}
C {devices/lab_pin.sym} -450 0 0 0 {name=l39 sig_type=std_logic lab=s250}
C {devices/lab_pin.sym} -450 20 0 0 {name=l202 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -450 40 0 0 {name=l203 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} -150 -40 0 1 {name=l40 sig_type=std_logic lab=byte[7:0]}
C {devices/lab_pin.sym} -150 -20 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -150 0 0 1 {name=l42 sig_type=std_logic lab=vss}
C {ser8to4.sym} 100 0 0 0 {name=xser8to4}
C {devices/lab_pin.sym} -50 -20 0 0 {name=l43 sig_type=std_logic lab=byte[7:0]}
C {devices/lab_pin.sym} -50 0 0 0 {name=l44 sig_type=std_logic lab=ck500}
C {devices/lab_pin.sym} -50 20 0 0 {name=l45 sig_type=std_logic lab=ck500b}
C {devices/lab_pin.sym} 250 -20 0 1 {name=l46 sig_type=std_logic lab=lane[3:0]}
C {devices/lab_pin.sym} 250 0 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 20 0 1 {name=l48 sig_type=std_logic lab=vss}
C {retimer.sym} 500 0 0 0 {name=xretimer}
C {devices/lab_pin.sym} 350 -70 0 0 {name=l49 sig_type=std_logic lab=lane[3:0]}
C {devices/lab_pin.sym} 350 -50 0 0 {name=l50 sig_type=std_logic lab=ck0i}
C {devices/lab_pin.sym} 350 -30 0 0 {name=l51 sig_type=std_logic lab=ck90i}
C {devices/lab_pin.sym} 350 -10 0 0 {name=l52 sig_type=std_logic lab=ck180i}
C {devices/lab_pin.sym} 350 10 0 0 {name=l53 sig_type=std_logic lab=ck270i}
C {devices/lab_pin.sym} 650 -70 0 1 {name=l54 sig_type=std_logic lab=main_p[3:0]}
C {devices/lab_pin.sym} 650 -50 0 1 {name=l55 sig_type=std_logic lab=main_n[3:0]}
C {devices/lab_pin.sym} 650 -30 0 1 {name=l56 sig_type=std_logic lab=pre_p[3:0]}
C {devices/lab_pin.sym} 650 -10 0 1 {name=l57 sig_type=std_logic lab=pre_n[3:0]}
C {devices/lab_pin.sym} 650 10 0 1 {name=l58 sig_type=std_logic lab=post_p[3:0]}
C {devices/lab_pin.sym} 650 30 0 1 {name=l59 sig_type=std_logic lab=post_n[3:0]}
C {devices/lab_pin.sym} 650 50 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 650 70 0 1 {name=l61 sig_type=std_logic lab=vss}
C {mux4.sym} 1000 -400 0 0 {name=xmux_main}
C {devices/lab_pin.sym} 850 -450 0 0 {name=l62 sig_type=std_logic lab=main_p[3:0]}
C {devices/lab_pin.sym} 850 -430 0 0 {name=l63 sig_type=std_logic lab=main_n[3:0]}
C {devices/lab_pin.sym} 850 -410 0 0 {name=l64 sig_type=std_logic lab=ckm0}
C {devices/lab_pin.sym} 850 -390 0 0 {name=l65 sig_type=std_logic lab=ckm90}
C {devices/lab_pin.sym} 850 -370 0 0 {name=l66 sig_type=std_logic lab=ckm180}
C {devices/lab_pin.sym} 850 -350 0 0 {name=l67 sig_type=std_logic lab=ckm270}
C {devices/lab_pin.sym} 1150 -450 0 1 {name=l68 sig_type=std_logic lab=mux_main_p}
C {devices/lab_pin.sym} 1150 -430 0 1 {name=l69 sig_type=std_logic lab=mux_main_n}
C {devices/lab_pin.sym} 1150 -410 0 1 {name=l70 sig_type=std_logic lab=tail_main}
C {devices/lab_pin.sym} 1150 -390 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 -370 0 1 {name=l72 sig_type=std_logic lab=vss}
T {main tap multiplexer} 860 -550 0 0 0.3 0.3 {}
C {mux4_pre.sym} 1000 -50 0 0 {name=xmux_pre}
C {devices/lab_pin.sym} 850 -100 0 0 {name=l73 sig_type=std_logic lab=pre_p[3:0]}
C {devices/lab_pin.sym} 850 -80 0 0 {name=l74 sig_type=std_logic lab=pre_n[3:0]}
C {devices/lab_pin.sym} 850 -60 0 0 {name=l75 sig_type=std_logic lab=ckm0}
C {devices/lab_pin.sym} 850 -40 0 0 {name=l76 sig_type=std_logic lab=ckm90}
C {devices/lab_pin.sym} 850 -20 0 0 {name=l77 sig_type=std_logic lab=ckm180}
C {devices/lab_pin.sym} 850 0 0 0 {name=l78 sig_type=std_logic lab=ckm270}
C {devices/lab_pin.sym} 1150 -100 0 1 {name=l79 sig_type=std_logic lab=mux_pre_p}
C {devices/lab_pin.sym} 1150 -80 0 1 {name=l80 sig_type=std_logic lab=mux_pre_n}
C {devices/lab_pin.sym} 1150 -60 0 1 {name=l81 sig_type=std_logic lab=tail_pre}
C {devices/lab_pin.sym} 1150 -40 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 -20 0 1 {name=l83 sig_type=std_logic lab=vss}
T {pre tap multiplexer} 860 -200 0 0 0.3 0.3 {}
C {mux4_post.sym} 1000 300 0 0 {name=xmux_post}
C {devices/lab_pin.sym} 850 250 0 0 {name=l84 sig_type=std_logic lab=post_p[3:0]}
C {devices/lab_pin.sym} 850 270 0 0 {name=l85 sig_type=std_logic lab=post_n[3:0]}
C {devices/lab_pin.sym} 850 290 0 0 {name=l86 sig_type=std_logic lab=ckm0}
C {devices/lab_pin.sym} 850 310 0 0 {name=l87 sig_type=std_logic lab=ckm90}
C {devices/lab_pin.sym} 850 330 0 0 {name=l88 sig_type=std_logic lab=ckm180}
C {devices/lab_pin.sym} 850 350 0 0 {name=l89 sig_type=std_logic lab=ckm270}
C {devices/lab_pin.sym} 1150 250 0 1 {name=l90 sig_type=std_logic lab=mux_post_p}
C {devices/lab_pin.sym} 1150 270 0 1 {name=l91 sig_type=std_logic lab=mux_post_n}
C {devices/lab_pin.sym} 1150 290 0 1 {name=l92 sig_type=std_logic lab=tail_post}
C {devices/lab_pin.sym} 1150 310 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 330 0 1 {name=l94 sig_type=std_logic lab=vss}
T {post tap multiplexer} 860 150 0 0 0.3 0.3 {}
C {bias.sym} 1000 700 0 0 {name=xbias}
C {devices/lab_pin.sym} 1150 640 0 1 {name=l95 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 850 640 0 0 {name=l96 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1150 660 0 1 {name=l97 sig_type=std_logic lab=tail_main}
C {devices/lab_pin.sym} 1150 680 0 1 {name=l98 sig_type=std_logic lab=tail_pre}
C {devices/lab_pin.sym} 1150 700 0 1 {name=l99 sig_type=std_logic lab=tail_post}
C {devices/lab_pin.sym} 1150 720 0 1 {name=l100 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1150 740 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 760 0 1 {name=l102 sig_type=std_logic lab=vss}
C {driver.sym} 1500 0 0 0 {name=xdriver}
C {devices/lab_pin.sym} 1350 -80 0 0 {name=l103 sig_type=std_logic lab=mux_main_p}
C {devices/lab_pin.sym} 1350 -60 0 0 {name=l104 sig_type=std_logic lab=mux_main_n}
C {devices/lab_pin.sym} 1350 -40 0 0 {name=l105 sig_type=std_logic lab=mux_pre_p}
C {devices/lab_pin.sym} 1350 -20 0 0 {name=l106 sig_type=std_logic lab=mux_pre_n}
C {devices/lab_pin.sym} 1350 0 0 0 {name=l107 sig_type=std_logic lab=mux_post_p}
C {devices/lab_pin.sym} 1350 20 0 0 {name=l108 sig_type=std_logic lab=mux_post_n}
C {devices/lab_pin.sym} 1350 40 0 0 {name=l109 sig_type=std_logic lab=pre[3:0]}
C {devices/lab_pin.sym} 1350 60 0 0 {name=l110 sig_type=std_logic lab=post[4:0]}
C {devices/lab_pin.sym} 1350 80 0 0 {name=l111 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1650 -80 0 1 {name=l112 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} 1650 -60 0 1 {name=l113 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 1650 -40 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1650 -20 0 1 {name=l115 sig_type=std_logic lab=vss}
C {pad_esd.sym} 1900 -100 0 0 {name=xpadp}
C {devices/lab_pin.sym} 2050 -120 0 1 {name=l116 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} 2050 -100 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2050 -80 0 1 {name=l118 sig_type=std_logic lab=vss}
C {pad_esd.sym} 1900 100 0 0 {name=xpadn}
C {devices/lab_pin.sym} 2050 80 0 1 {name=l119 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 2050 100 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2050 120 0 1 {name=l121 sig_type=std_logic lab=vss}
T {estimated wire loads} 2300 -860 0 0 0.4 0.4 {}
C {devices/capa.sym} 2780 -800 0 0 {name=CW5 m=1 value=15f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2780 -830 0 0 {name=lw4a lab=ck500}
C {devices/lab_pin.sym} 2780 -770 0 0 {name=lw4b lab=vss}
C {devices/capa.sym} 2900 -800 0 0 {name=CW6 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2900 -830 0 0 {name=lw5a lab=ck500b}
C {devices/lab_pin.sym} 2900 -770 0 0 {name=lw5b lab=vss}
C {devices/capa.sym} 3020 -800 0 0 {name=CW7 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3020 -830 0 0 {name=lw6a lab=s250}
C {devices/lab_pin.sym} 3020 -770 0 0 {name=lw6b lab=vss}
C {devices/capa.sym} 3140 -800 0 0 {name=CW8 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3140 -830 0 0 {name=lw7a lab=byte[0]}
C {devices/lab_pin.sym} 3140 -770 0 0 {name=lw7b lab=vss}
C {devices/capa.sym} 3260 -800 0 0 {name=CW9 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3260 -830 0 0 {name=lw8a lab=byte[1]}
C {devices/lab_pin.sym} 3260 -770 0 0 {name=lw8b lab=vss}
C {devices/capa.sym} 3380 -800 0 0 {name=CW10 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3380 -830 0 0 {name=lw9a lab=byte[2]}
C {devices/lab_pin.sym} 3380 -770 0 0 {name=lw9b lab=vss}
C {devices/capa.sym} 2300 -700 0 0 {name=CW11 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 -730 0 0 {name=lw10a lab=byte[3]}
C {devices/lab_pin.sym} 2300 -670 0 0 {name=lw10b lab=vss}
C {devices/capa.sym} 2420 -700 0 0 {name=CW12 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2420 -730 0 0 {name=lw11a lab=byte[4]}
C {devices/lab_pin.sym} 2420 -670 0 0 {name=lw11b lab=vss}
C {devices/capa.sym} 2540 -700 0 0 {name=CW13 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2540 -730 0 0 {name=lw12a lab=byte[5]}
C {devices/lab_pin.sym} 2540 -670 0 0 {name=lw12b lab=vss}
C {devices/capa.sym} 2660 -700 0 0 {name=CW14 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2660 -730 0 0 {name=lw13a lab=byte[6]}
C {devices/lab_pin.sym} 2660 -670 0 0 {name=lw13b lab=vss}
C {devices/capa.sym} 2780 -700 0 0 {name=CW15 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2780 -730 0 0 {name=lw14a lab=byte[7]}
C {devices/lab_pin.sym} 2780 -670 0 0 {name=lw14b lab=vss}
C {devices/capa.sym} 2900 -700 0 0 {name=CW16 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2900 -730 0 0 {name=lw15a lab=lane[0]}
C {devices/lab_pin.sym} 2900 -670 0 0 {name=lw15b lab=vss}
C {devices/capa.sym} 3020 -700 0 0 {name=CW17 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3020 -730 0 0 {name=lw16a lab=lane[1]}
C {devices/lab_pin.sym} 3020 -670 0 0 {name=lw16b lab=vss}
C {devices/capa.sym} 3140 -700 0 0 {name=CW18 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3140 -730 0 0 {name=lw17a lab=lane[2]}
C {devices/lab_pin.sym} 3140 -670 0 0 {name=lw17b lab=vss}
C {devices/capa.sym} 3260 -700 0 0 {name=CW19 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3260 -730 0 0 {name=lw18a lab=lane[3]}
C {devices/lab_pin.sym} 3260 -670 0 0 {name=lw18b lab=vss}
C {devices/capa.sym} 3380 -700 0 0 {name=CW20 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3380 -730 0 0 {name=lw19a lab=main_p[0]}
C {devices/lab_pin.sym} 3380 -670 0 0 {name=lw19b lab=vss}
C {devices/capa.sym} 2300 -600 0 0 {name=CW21 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 -630 0 0 {name=lw20a lab=main_p[1]}
C {devices/lab_pin.sym} 2300 -570 0 0 {name=lw20b lab=vss}
C {devices/capa.sym} 2420 -600 0 0 {name=CW22 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2420 -630 0 0 {name=lw21a lab=main_p[2]}
C {devices/lab_pin.sym} 2420 -570 0 0 {name=lw21b lab=vss}
C {devices/capa.sym} 2540 -600 0 0 {name=CW23 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2540 -630 0 0 {name=lw22a lab=main_p[3]}
C {devices/lab_pin.sym} 2540 -570 0 0 {name=lw22b lab=vss}
C {devices/capa.sym} 2660 -600 0 0 {name=CW24 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2660 -630 0 0 {name=lw23a lab=main_n[0]}
C {devices/lab_pin.sym} 2660 -570 0 0 {name=lw23b lab=vss}
C {devices/capa.sym} 2780 -600 0 0 {name=CW25 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2780 -630 0 0 {name=lw24a lab=main_n[1]}
C {devices/lab_pin.sym} 2780 -570 0 0 {name=lw24b lab=vss}
C {devices/capa.sym} 2900 -600 0 0 {name=CW26 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2900 -630 0 0 {name=lw25a lab=main_n[2]}
C {devices/lab_pin.sym} 2900 -570 0 0 {name=lw25b lab=vss}
C {devices/capa.sym} 3020 -600 0 0 {name=CW27 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3020 -630 0 0 {name=lw26a lab=main_n[3]}
C {devices/lab_pin.sym} 3020 -570 0 0 {name=lw26b lab=vss}
C {devices/capa.sym} 3140 -600 0 0 {name=CW28 m=1 value=15f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3140 -630 0 0 {name=lw27a lab=mux_main_p}
C {devices/lab_pin.sym} 3140 -570 0 0 {name=lw27b lab=vss}
C {devices/capa.sym} 3260 -600 0 0 {name=CW29 m=1 value=15f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3260 -630 0 0 {name=lw28a lab=mux_main_n}
C {devices/lab_pin.sym} 3260 -570 0 0 {name=lw28b lab=vss}
C {devices/capa.sym} 3380 -600 0 0 {name=CW30 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3380 -630 0 0 {name=lw29a lab=pre_p[0]}
C {devices/lab_pin.sym} 3380 -570 0 0 {name=lw29b lab=vss}
C {devices/capa.sym} 2300 -500 0 0 {name=CW31 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 -530 0 0 {name=lw30a lab=pre_p[1]}
C {devices/lab_pin.sym} 2300 -470 0 0 {name=lw30b lab=vss}
C {devices/capa.sym} 2420 -500 0 0 {name=CW32 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2420 -530 0 0 {name=lw31a lab=pre_p[2]}
C {devices/lab_pin.sym} 2420 -470 0 0 {name=lw31b lab=vss}
C {devices/capa.sym} 2540 -500 0 0 {name=CW33 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2540 -530 0 0 {name=lw32a lab=pre_p[3]}
C {devices/lab_pin.sym} 2540 -470 0 0 {name=lw32b lab=vss}
C {devices/capa.sym} 2660 -500 0 0 {name=CW34 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2660 -530 0 0 {name=lw33a lab=pre_n[0]}
C {devices/lab_pin.sym} 2660 -470 0 0 {name=lw33b lab=vss}
C {devices/capa.sym} 2780 -500 0 0 {name=CW35 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2780 -530 0 0 {name=lw34a lab=pre_n[1]}
C {devices/lab_pin.sym} 2780 -470 0 0 {name=lw34b lab=vss}
C {devices/capa.sym} 2900 -500 0 0 {name=CW36 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2900 -530 0 0 {name=lw35a lab=pre_n[2]}
C {devices/lab_pin.sym} 2900 -470 0 0 {name=lw35b lab=vss}
C {devices/capa.sym} 3020 -500 0 0 {name=CW37 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3020 -530 0 0 {name=lw36a lab=pre_n[3]}
C {devices/lab_pin.sym} 3020 -470 0 0 {name=lw36b lab=vss}
C {devices/capa.sym} 3140 -500 0 0 {name=CW38 m=1 value=15f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3140 -530 0 0 {name=lw37a lab=mux_pre_p}
C {devices/lab_pin.sym} 3140 -470 0 0 {name=lw37b lab=vss}
C {devices/capa.sym} 3260 -500 0 0 {name=CW39 m=1 value=15f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3260 -530 0 0 {name=lw38a lab=mux_pre_n}
C {devices/lab_pin.sym} 3260 -470 0 0 {name=lw38b lab=vss}
C {devices/capa.sym} 3380 -500 0 0 {name=CW40 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3380 -530 0 0 {name=lw39a lab=post_p[0]}
C {devices/lab_pin.sym} 3380 -470 0 0 {name=lw39b lab=vss}
C {devices/capa.sym} 2300 -400 0 0 {name=CW41 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 -430 0 0 {name=lw40a lab=post_p[1]}
C {devices/lab_pin.sym} 2300 -370 0 0 {name=lw40b lab=vss}
C {devices/capa.sym} 2420 -400 0 0 {name=CW42 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2420 -430 0 0 {name=lw41a lab=post_p[2]}
C {devices/lab_pin.sym} 2420 -370 0 0 {name=lw41b lab=vss}
C {devices/capa.sym} 2540 -400 0 0 {name=CW43 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2540 -430 0 0 {name=lw42a lab=post_p[3]}
C {devices/lab_pin.sym} 2540 -370 0 0 {name=lw42b lab=vss}
C {devices/capa.sym} 2660 -400 0 0 {name=CW44 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2660 -430 0 0 {name=lw43a lab=post_n[0]}
C {devices/lab_pin.sym} 2660 -370 0 0 {name=lw43b lab=vss}
C {devices/capa.sym} 2780 -400 0 0 {name=CW45 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2780 -430 0 0 {name=lw44a lab=post_n[1]}
C {devices/lab_pin.sym} 2780 -370 0 0 {name=lw44b lab=vss}
C {devices/capa.sym} 2900 -400 0 0 {name=CW46 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2900 -430 0 0 {name=lw45a lab=post_n[2]}
C {devices/lab_pin.sym} 2900 -370 0 0 {name=lw45b lab=vss}
C {devices/capa.sym} 3020 -400 0 0 {name=CW47 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3020 -430 0 0 {name=lw46a lab=post_n[3]}
C {devices/lab_pin.sym} 3020 -370 0 0 {name=lw46b lab=vss}
C {devices/capa.sym} 3140 -400 0 0 {name=CW48 m=1 value=15f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3140 -430 0 0 {name=lw47a lab=mux_post_p}
C {devices/lab_pin.sym} 3140 -370 0 0 {name=lw47b lab=vss}
C {devices/capa.sym} 3260 -400 0 0 {name=CW49 m=1 value=15f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3260 -430 0 0 {name=lw48a lab=mux_post_n}
C {devices/lab_pin.sym} 3260 -370 0 0 {name=lw48b lab=vss}
C {devices/capa.sym} 3380 -400 0 0 {name=CW50 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3380 -430 0 0 {name=lw49a lab=padp}
C {devices/lab_pin.sym} 3380 -370 0 0 {name=lw49b lab=vss}
C {devices/capa.sym} 2300 -300 0 0 {name=CW51 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 -330 0 0 {name=lw50a lab=padn}
C {devices/lab_pin.sym} 2300 -270 0 0 {name=lw50b lab=vss}
C {devices/capa.sym} 2420 -300 0 0 {name=CW52 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=lw51a lab=rst}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=lw51b lab=vss}
C {devices/capa.sym} 2540 -300 0 0 {name=CW53 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2540 -330 0 0 {name=lw52a lab=rst_n}
C {devices/lab_pin.sym} 2540 -270 0 0 {name=lw52b lab=vss}
T {serialiser reset across ser16to8: about 120 um each} 2300 -230 0 0 0.25 0.25 {}
