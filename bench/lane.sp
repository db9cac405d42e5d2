* spindle-tx lane: PRBS7 through pads and channel

* corner, cells, lane top (plain or metered), logic with its codes, stop time
.include lane_setup.spice

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}
vvbench vbench 0 {vdd}

* clocks, 50 ohm sources, 50 ps 20-80 % edges
* Edge times are written to 12 digits. Rounded to 5, edges that coincide land femtoseconds
* apart, and ngspice then crawls through each pair of breakpoints in sub-femtosecond steps.
vck0 ck0_src 0 pulse(0 {vdd} 0.000000000000e+00 8.333333333333e-11 8.333333333333e-11 4.166666666667e-10 1.000000000000e-09)
rck0 ck0_src ck0 50
vck90 ck90_src 0 pulse(0 {vdd} 2.500000000000e-10 8.333333333333e-11 8.333333333333e-11 4.166666666667e-10 1.000000000000e-09)
rck90 ck90_src ck90 50
vck180 ck180_src 0 pulse(0 {vdd} 5.000000000000e-10 8.333333333333e-11 8.333333333333e-11 4.166666666667e-10 1.000000000000e-09)
rck180 ck180_src ck180 50
vck270 ck270_src 0 pulse(0 {vdd} 7.500000000000e-10 8.333333333333e-11 8.333333333333e-11 4.166666666667e-10 1.000000000000e-09)
rck270 ck270_src ck270 50
vckld ckld_src 0 pulse(0 {vdd} 0.000000000000e+00 8.333333333333e-11 8.333333333333e-11 1.916666666667e-09 4.000000000000e-09)
rckld ckld_src ckld 50
iiref vbench iref_src 100u
riref iref_src iref 50

* logic: spindle_logic in Icarus, reset released at 2 ns
vrst rst_n 0 pwl(0 0 1.9n 0 2.1n {vdd})
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
abridge_in [ckld rst_n] [ckld_dig rst_n_dig] to_logic

* d_cosim stalls on an Icarus port wider than 32 bits, so the wrapper has three output ports:
* {hw_d, run_d}, {bias_en, pre, post, trim90, trim270} and the take strobe
alogic [ckld_dig rst_n_dig]
+ [hw_d15_dig hw_d14_dig hw_d13_dig hw_d12_dig hw_d11_dig hw_d10_dig hw_d9_dig hw_d8_dig
+ hw_d7_dig hw_d6_dig hw_d5_dig hw_d4_dig hw_d3_dig hw_d2_dig hw_d1_dig hw_d0_dig run_d_dig
+ bias_en_dig pre_3_dig pre_2_dig pre_1_dig pre_0_dig post_4_dig post_3_dig post_2_dig post_1_dig post_0_dig
+ trim90_5_dig trim90_4_dig trim90_3_dig trim90_2_dig trim90_1_dig trim90_0_dig
+ trim270_5_dig trim270_4_dig trim270_3_dig trim270_2_dig trim270_1_dig trim270_0_dig data_take_dig]
+ lane_logic_model
abridge_out
+ [hw_d15_dig hw_d14_dig hw_d13_dig hw_d12_dig hw_d11_dig hw_d10_dig hw_d9_dig hw_d8_dig
+ hw_d7_dig hw_d6_dig hw_d5_dig hw_d4_dig hw_d3_dig hw_d2_dig hw_d1_dig hw_d0_dig run_d_dig
+ bias_en_dig pre_3_dig pre_2_dig pre_1_dig pre_0_dig post_4_dig post_3_dig post_2_dig post_1_dig post_0_dig
+ trim90_5_dig trim90_4_dig trim90_3_dig trim90_2_dig trim90_1_dig trim90_0_dig
+ trim270_5_dig trim270_4_dig trim270_3_dig trim270_2_dig trim270_1_dig trim270_0_dig data_take_dig]
+ [hw_d15 hw_d14 hw_d13 hw_d12 hw_d11 hw_d10 hw_d9 hw_d8
+ hw_d7 hw_d6 hw_d5 hw_d4 hw_d3 hw_d2 hw_d1 hw_d0 run_d
+ bias_en pre_3 pre_2 pre_1 pre_0 post_4 post_3 post_2 post_1 post_0
+ trim90_5 trim90_4 trim90_3 trim90_2 trim90_1 trim90_0
+ trim270_5 trim270_4 trim270_3 trim270_2 trim270_1 trim270_0 data_take]
+ from_logic

* the lane, the channel and the far-end receiver
xlane hw_d15 hw_d14 hw_d13 hw_d12 hw_d11 hw_d10 hw_d9 hw_d8 hw_d7 hw_d6 hw_d5 hw_d4 hw_d3 hw_d2 hw_d1 hw_d0
+ run_d ckld ck0 ck90 ck180 ck270 iref bias_en
+ trim90_5 trim90_4 trim90_3 trim90_2 trim90_1 trim90_0 trim270_5 trim270_4 trim270_3 trim270_2 trim270_1 trim270_0
+ pre_3 pre_2 pre_1 pre_0 post_4 post_3 post_2 post_1 post_0
+ padp padn vdd vddl 0 tx_lane
xchannel padp padn farp farn channel
cfarp farp 0 200f
cfarn farn 0 200f
rterm farp farn 100

* The operating-point options are in the setup (bench/lane.py, OP_METHODS).

.save ckld data_take padp padn farp farn bias_en xlane.run xlane.ck500 xlane.s250
+ xlane.ck0i xlane.ck90i xlane.ck180i xlane.ck270i xlane.ckm0 xlane.ckm90 xlane.ckm180 xlane.ckm270
+ xlane.xmux_main.ck0_buf xlane.xmux_main.ck90_buf xlane.xmux_main.ck180_buf xlane.xmux_main.ck270_buf
+ xlane.xmux_pre.ck0_buf xlane.xmux_pre.ck90_buf xlane.xmux_pre.ck180_buf xlane.xmux_pre.ck270_buf
+ xlane.xmux_post.ck0_buf xlane.xmux_post.ck90_buf xlane.xmux_post.ck180_buf xlane.xmux_post.ck270_buf
+ "xlane.hw[0]" "xlane.hw[1]" "xlane.hw[2]" "xlane.hw[3]" "xlane.hw[4]" "xlane.hw[5]" "xlane.hw[6]" "xlane.hw[7]"
+ "xlane.hw[8]" "xlane.hw[9]" "xlane.hw[10]" "xlane.hw[11]" "xlane.hw[12]" "xlane.hw[13]" "xlane.hw[14]" "xlane.hw[15]"
+ "xlane.lane[0]" "xlane.lane[1]" "xlane.lane[2]" "xlane.lane[3]"
+ xlane.xretimer.r1_0 xlane.xretimer.r1_1 xlane.xretimer.r1_2 xlane.xretimer.r1_3
+ xlane.xretimer.r2_1 xlane.xretimer.r2_2 xlane.xretimer.r2_3 xlane.xretimer.l90_0
+ "xlane.main_p[0]" "xlane.main_n[0]" "xlane.main_p[1]" "xlane.main_n[1]"
+ "xlane.main_p[2]" "xlane.main_n[2]" "xlane.main_p[3]" "xlane.main_n[3]"
+ "xlane.pre_p[0]" "xlane.pre_n[0]" "xlane.pre_p[1]" "xlane.pre_n[1]"
+ "xlane.pre_p[2]" "xlane.pre_n[2]" "xlane.pre_p[3]" "xlane.pre_n[3]"
+ "xlane.post_p[0]" "xlane.post_n[0]" "xlane.post_p[1]" "xlane.post_n[1]"
+ "xlane.post_p[2]" "xlane.post_n[2]" "xlane.post_p[3]" "xlane.post_n[3]"
+ pre_3 pre_2 pre_1 pre_0 post_4 post_3 post_2 post_1 post_0
+ trim90_5 trim90_4 trim90_3 trim90_2 trim90_1 trim90_0 trim270_5 trim270_4 trim270_3 trim270_2 trim270_1 trim270_0
+ i(vvdd)
+ @m.xlane.xbias.xmn9.msky130_fd_pr__nfet_01v8[id] @m.xlane.xbias.xmn10.msky130_fd_pr__nfet_01v8[id]
+ @m.xlane.xbias.xmn11.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
* ngspice drops trtol to 1 once XSPICE devices are present; 7 is its usual value
set xtrtol=7
run
write lane.raw
.endc
.end
