* spindle_logic through lane_cosim in Icarus (d_cosim) into the outreg flops, tt 25 C
* run from a folder that holds build/rtl/lane_cosim.vvp and build/netlist/outreg.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/netlist/outreg.spice
.temp 25
.param vdd=1.8

* supply, load clock through 50 ohm, reset
vvddl vddl 0 {vdd}
vckld ckld_src 0 pulse(0 {vdd} -41.65p 83.3p 83.3p 1.9167n 4n)
rckld ckld_src ckld 50
vrst rst_n 0 pwl(0 0 5.9n 0 6.1n {vdd})

* logic, with the lane's codes as plusargs
* The bridges' own delays are set to 1 ps, so the outputs are mid-swing 0.5 ns after the
* CKLD edge (0.45 ns in d_cosim and half of the 100 ps ramp). The output list is the
* wrapper's three ports in order, {hw_d, run_d}, {bias_en, pre, post, trim90, trim270} and the
* take strobe.
.model logic_model d_cosim simulation="ivlng" sim_args=["build/rtl/lane_cosim.vvp" "+pre=3" "+post=28" "+trim90=29" "+trim270=35"] delay=0.45n
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
abridge_in [ckld rst_n] [ckld_dig rst_n_dig] to_logic
alogic [ckld_dig rst_n_dig] [hw_d15_dig hw_d14_dig hw_d13_dig hw_d12_dig hw_d11_dig hw_d10_dig hw_d9_dig hw_d8_dig hw_d7_dig hw_d6_dig hw_d5_dig hw_d4_dig hw_d3_dig hw_d2_dig hw_d1_dig hw_d0_dig run_d_dig bias_en_dig pre3_dig pre2_dig pre1_dig pre0_dig post4_dig post3_dig post2_dig post1_dig post0_dig trim90_5_dig trim90_4_dig trim90_3_dig trim90_2_dig trim90_1_dig trim90_0_dig trim270_5_dig trim270_4_dig trim270_3_dig trim270_2_dig trim270_1_dig trim270_0_dig data_take_dig] logic_model
abridge_out [hw_d15_dig hw_d14_dig hw_d13_dig hw_d12_dig hw_d11_dig hw_d10_dig hw_d9_dig hw_d8_dig hw_d7_dig hw_d6_dig hw_d5_dig hw_d4_dig hw_d3_dig hw_d2_dig hw_d1_dig hw_d0_dig run_d_dig bias_en_dig pre3_dig pre2_dig pre1_dig pre0_dig post4_dig post3_dig post2_dig post1_dig post0_dig trim90_5_dig trim90_4_dig trim90_3_dig trim90_2_dig trim90_1_dig trim90_0_dig trim270_5_dig trim270_4_dig trim270_3_dig trim270_2_dig trim270_1_dig trim270_0_dig data_take_dig] [hw_d15 hw_d14 hw_d13 hw_d12 hw_d11 hw_d10 hw_d9 hw_d8 hw_d7 hw_d6 hw_d5 hw_d4 hw_d3 hw_d2 hw_d1 hw_d0 run_d bias_en pre3 pre2 pre1 pre0 post4 post3 post2 post1 post0 trim90_5 trim90_4 trim90_3 trim90_2 trim90_1 trim90_0 trim270_5 trim270_4 trim270_3 trim270_2 trim270_1 trim270_0 data_take] from_logic

* output register
xreg hw_d15 hw_d14 hw_d13 hw_d12 hw_d11 hw_d10 hw_d9 hw_d8 hw_d7 hw_d6 hw_d5 hw_d4 hw_d3 hw_d2 hw_d1 hw_d0 run_d ckld hw15 hw14 hw13 hw12 hw11 hw10 hw9 hw8 hw7 hw6 hw5 hw4 hw3 hw2 hw1 hw0 run vddl 0 outreg

.control
set num_threads=1
* A 25 ps step limit moves outreg's edges by 1 ps and the bridges' by 17.5 ps against 10 ps, well
* inside the tests' windows, in 56 against 95 s of analysis.
tran 5p 68n 0 25p
set wr_singlescale
set wr_vecnames
wrdata lane_cosim.txt v(ckld) v(run) v(hw0) v(hw1) v(hw2) v(hw3) v(hw4) v(hw5) v(hw6) v(hw7) v(hw8) v(hw9) v(hw10) v(hw11) v(hw12) v(hw13) v(hw14) v(hw15) v(bias_en) v(pre0) v(pre1) v(pre2) v(pre3) v(post0) v(post1) v(post2) v(post3) v(post4) v(trim90_0) v(trim90_1) v(trim90_2) v(trim90_3) v(trim90_4) v(trim90_5) v(trim270_0) v(trim270_1) v(trim270_2) v(trim270_3) v(trim270_4) v(trim270_5) v(data_take)
.endc
.end
