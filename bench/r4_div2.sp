* div2 release phase against CKLD skew

.param tedge = 83.3p
.param trun = 12.4n

* supply
vsup vdd 0 {vdd}
vgnd vss 0 0

* quarter-rate phases and load clock, each through 50 ohm
v0 src0 0 pulse(0 {vdd} {1n - tedge/2} {tedge} {tedge} {0.5n - tedge} 1n)
v90 src90 0 pulse(0 {vdd} {0.25n - tedge/2} {tedge} {tedge} {0.5n - tedge} 1n)
v180 src180 0 pulse(0 {vdd} {0.5n - tedge/2} {tedge} {tedge} {0.5n - tedge} 1n)
v270 src270 0 pulse(0 {vdd} {0.75n - tedge/2} {tedge} {tedge} {0.5n - tedge} 1n)
vld srcld 0 pulse(0 {vdd} {4n + ckld_skew_ps*1p - tedge/2} {tedge} {tedge} {2n - tedge} 4n)
r0 src0 in0 50
r90 src90 in90 50
r180 src180 in180 50
r270 src270 in270 50
rld srcld ckld 50

* release from the logic, 0.4 ns after the CKLD edge at 12 ns
vrun srcrun 0 pwl(0 0 {trun + ckld_skew_ps*1p} 0 {trun + ckld_skew_ps*1p + 100p} {vdd})
rrun srcrun run 50

* the lane's clock level at mid code
xclk in0 in90 in180 in270 vdd vss vss vss vss vss vdd vss vss vss vss vss
+ ckm0 ckm90 ckm180 ckm270 ck0 ck90 ck180 ck270 vdd vss clkquad
xdiv ck180 ck270 ckld run ck500 ck500b s250 vdd vss div2

* rest of the lane: three mux4 on the mux side, the retimer on the CMOS side
cm0 ckm0 vss 16f
cm90 ckm90 vss 16f
cm180 ckm180 vss 16f
cm270 ckm270 vss 16f
cl0 ck0 vss 36f
cl90 ck90 vss 25f
cl180 ck180 vss 45f
cl500 ck500 vss 80f
cl500b ck500b vss 30f
cl250 s250 vss 40f

* a 10 ps step limit moves the lags by 0.3 ps against 2 ps points, in a quarter of the time
.tran 2p 20n 0 10p

.option klu
.control
set num_threads=1
run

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
meas tran trel when v(run)=$&half rise=1
meas tran t500 when v(ck500)=$&half rise=1 td=$&trel
meas tran t250 when v(s250)=$&half rise=1 td=$&trel

* CK500 and S250 must stay low from the flush until the expected first edge
let hold_end = trel + 3n
meas tran early500 max v(ck500) from=9n to=$&hold_end
meas tran early250 max v(s250) from=9n to=$&hold_end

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
