* CK90 trim range and step of clkquad at the multiplexer side

.param tedge = 83.3p
.param code = 32
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* quarter-rate phases through 50 ohm, started inside the B3 window
v0 src0 0 pulse(0 {vdd} {0.25n - tedge/2} {tedge} {tedge} {0.5n - tedge} 1n)
v90 src90 0 pulse(0 {vdd} {0.5n - tedge/2} {tedge} {tedge} {0.5n - tedge} 1n)
v180 src180 0 pulse({vdd} 0 {0.25n - tedge/2} {tedge} {tedge} {0.5n - tedge} 1n)
v270 src270 0 pulse({vdd} 0 {0.5n - tedge/2} {tedge} {tedge} {0.5n - tedge} 1n)
r0 src0 in0 50
r90 src90 in90 50
r180 src180 in180 50
r270 src270 in270 50

* trim code from the logic, the same on trim90 and trim270
vt5 trim5 0 {vdd*bit5}
vt4 trim4 0 {vdd*bit4}
vt3 trim3 0 {vdd*bit3}
vt2 trim2 0 {vdd*bit2}
vt1 trim1 0 {vdd*bit1}
vt0 trim0 0 {vdd*bit0}

xquad in0 in90 in180 in270 trim5 trim4 trim3 trim2 trim1 trim0 trim5 trim4 trim3 trim2 trim1 trim0
+ ckm0 ckm90 ckm180 ckm270 ck0i ck90i ck180i ck270i vdd vss clkquad

* Clock inputs of the three multiplexers. Each phase feeds three 3/1.5 um inverters, which we
* replace by 16 fF at a quarter of the simulation time. Against three mux4 it moves the mux-side
* edges by 1.2 ps at most and the CK90 shift by 0.1 ps at tt, ss and ff.
cm0 ckm0 vss 16f
cm90 ckm90 vss 16f
cm180 ckm180 vss 16f
cm270 ckm270 vss 16f

* CMOS side: retimer and div2, fitted to their delay in the lane
cl0 ck0i vss 36f
cl90 ck90i vss 25f
cl180 ck180i vss 50f
cl270 ck270i vss 30f

.control
set num_threads=1
setplot new
set keep = $curplot
let codes = vector(64)
setscale codes
let delay = vector(64)
let failed = 0
let code = 0

while code < 64
  alterparam code = $&code
  reset
  * a 4 ps step limit moves every code's delay by under 0.03 ps against 1 ps, in a third of the time
  tran 1p 2.4n 0 4p
  set sim = $curplot

  * every value starts invalid, so a failed measurement cannot pass
  let half = -1
  let rise0 = -1
  let rise90 = -1
  let fall0 = -1
  let fall90 = -1
  meas tran half avg v(vdd) from=0 to=0.2n
  let half = half/2
  meas tran rise0 when v(ckm0)=$&half rise=2
  meas tran rise90 when v(ckm90)=$&half rise=2
  meas tran fall0 when v(ckm0)=$&half fall=2
  meas tran fall90 when v(ckm90)=$&half fall=2

  setplot $keep
  let half = -1
  let rise0 = -1
  let rise90 = -1
  let fall0 = -1
  let fall90 = -1
  let half = {$sim}.half
  let rise0 = {$sim}.rise0
  let rise90 = {$sim}.rise90
  let fall0 = {$sim}.fall0
  let fall90 = {$sim}.fall90
  let missing = 1
  if half > 0 and rise0 > 0 and rise90 > 0 and fall0 > 0 and fall90 > 0
    let missing = 0
  end
  if missing > 0
    echo "error: measurement failed at code $&code"
  end
  let failed = failed + missing
  let delay[code] = (rise90 - rise0 + fall90 - fall0)/2*1e12 - 250
  destroy $sim
  let code = code + 1
end

* range, worst step and monotonicity
let step = delay[1,63] - delay[0,62]
let early_ps = delay[32] - delay[0]
let late_ps = delay[63] - delay[32]
let max_step_ps = maximum(abs(step))
let monotonic = 0
if minimum(step) > 0
  let monotonic = 1
end

if failed = 0
  * the skew bench reads the shape of the trim from this file (code, shift in ps)
  wrdata trim_delay.txt delay
  echo "early_ps = $&early_ps"
  echo "late_ps = $&late_ps"
  echo "max_step_ps = $&max_step_ps"
  echo "monotonic = $&monotonic"
else
  echo "error: $&failed codes without a measurement, no figures printed"
end
.endc

.end
