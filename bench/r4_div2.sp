* div2 release phase against CKLD skew, in the whole lane

.param tedge = 83.3p
.param trun = 4.4n
.include ../build/netlist/tx_lane.spice

* supplies
vsup vdd 0 {vdd}
vsupl vddl 0 {vdd}
vgnd vss 0 0

* quarter-rate phases through 50 ohm
v0 src0 0 pulse(0 {vdd} {1n - tedge/2} {tedge} {tedge} {0.5n - tedge} 1n)
v90 src90 0 pulse(0 {vdd} {0.25n - tedge/2} {tedge} {tedge} {0.5n - tedge} 1n)
v180 src180 0 pulse(0 {vdd} {0.5n - tedge/2} {tedge} {tedge} {0.5n - tedge} 1n)
v270 src270 0 pulse(0 {vdd} {0.75n - tedge/2} {tedge} {tedge} {0.5n - tedge} 1n)
r0 src0 in0 50
r90 src90 in90 50
r180 src180 in180 50
r270 src270 in270 50

* inverter pair in place of the logic's clock tree on CKLD
.subckt clock_pair in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
vld srcld 0 pulse(0 {vdd} {4n + ckld_skew_ps*1p - tedge/2} {tedge} {tedge} {2n - tedge} 4n)
rld srcld ckld_in 50
xckld ckld_in ckld vddl vss clock_pair

* inverter pair of a dfxtp_1 output's strength in place of each of the logic's flops
.subckt logic_pair in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* run_d launched by the logic on the CKLD edge at 4 ns, taken by outreg at 8 ns
vrun srcrun 0 pwl(0 0 {trun + ckld_skew_ps*1p} 0 {trun + ckld_skew_ps*1p + 100p} {vdd})
xrun srcrun run_d vddl vss logic_pair

* half-words held at zero
vhw srchw 0 0
xhw15 srchw hw15 vddl vss logic_pair
xhw14 srchw hw14 vddl vss logic_pair
xhw13 srchw hw13 vddl vss logic_pair
xhw12 srchw hw12 vddl vss logic_pair
xhw11 srchw hw11 vddl vss logic_pair
xhw10 srchw hw10 vddl vss logic_pair
xhw9 srchw hw9 vddl vss logic_pair
xhw8 srchw hw8 vddl vss logic_pair
xhw7 srchw hw7 vddl vss logic_pair
xhw6 srchw hw6 vddl vss logic_pair
xhw5 srchw hw5 vddl vss logic_pair
xhw4 srchw hw4 vddl vss logic_pair
xhw3 srchw hw3 vddl vss logic_pair
xhw2 srchw hw2 vddl vss logic_pair
xhw1 srchw hw1 vddl vss logic_pair
xhw0 srchw hw0 vddl vss logic_pair

* bias reference and static codes: trim at mid code, taps off
iiref vdd iref_src 100u
riref iref_src iref 50
ven en 0 {vdd}
vcode1 one 0 {vdd}

xlane hw15 hw14 hw13 hw12 hw11 hw10 hw9 hw8 hw7 hw6 hw5 hw4 hw3 hw2 hw1 hw0 run_d ckld in0 in90 in180 in270 iref en
+ one vss vss vss vss vss one vss vss vss vss vss vss vss vss vss vss vss vss vss vss padp padn vdd vddl vss tx_lane
rterm padp padn 100

.option klu
.control
set num_threads=1
* A 25 ps step limit moves the lags by 1.0 and 2.0 ps against a 5 ps limit (tt, 105 C), in 75
* against 205 CPU s. The release is taken on the CKLD edge at 8 ns, which gave the lags of the
* edge at 12 ns to 0.03 ps and saves 4 ns of the lane.
tran 5p 13n 0 25p

* every value starts invalid, so a failed measurement cannot pass
let vsup = -1
let trel = -1
let t500 = -1
let t250 = -1
let early500 = -99
let early250 = -99
let half = -1
meas tran vsup avg v(vdd) from=1n to=2n
let half = vsup/2
meas tran trel when v(xlane.run)=$&half rise=1
meas tran t500 when v(xlane.ck500)=$&half rise=1 td=$&trel
meas tran t250 when v(xlane.s250)=$&half rise=1 td=$&trel

* CK500 and S250 must stay low from the flush until the expected first edge
let hold_end = trel + 3n
meas tran early500 max v(xlane.ck500) from=5n to=$&hold_end
meas tran early250 max v(xlane.s250) from=5n to=$&hold_end

let valid = 0
if vsup > 0 and trel > 0 and t500 > 0 and t250 > 0 and early500 > -1 and early250 > -1
  let valid = 1
end
let quiet = 0
if early500 < half and early250 < half
  let quiet = 1
end

if valid = 1 and quiet = 1
  let lag500 = (t500 - 1.75e-9 - 2e-9*floor((t500 - 1.75e-9)/2e-9))*1e9
  let lag250 = (t250 - 3.75e-9 - 4e-9*floor((t250 - 3.75e-9)/4e-9))*1e9
  echo "ck500_lag_ns = $&lag500"
  echo "s250_lag_ns = $&lag250"
else
  echo "error: a measurement failed or CK500/S250 toggled before release, no figures printed"
end
.endc

.end
