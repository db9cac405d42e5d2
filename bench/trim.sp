* CK90 trim range, step and linearity of clkquad at the multiplexer side, on the clock level's next stages

.param tedge = 83.3p
.param settle = 2n
.param change = 0.6n
.param hold = 1n
.param tcode = 20p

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

* bench inverter, the size of a logic output
.subckt bench_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* two-stage trim driver, about as strong as the logic's outputs through their 100 ps bridge
.subckt trim_driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* Trim code, the same on trim90 and trim270, one clock period per code in Gray order from one
* operating point. Bit k drives 2^k switch gates in each trimmed buffer. Bench inverters of a
* logic output's size slewed bit 5 over more than a nanosecond (1.6 V after 850 ps at tt), so the
* shift settled over two periods, and the drivers above take their place. The code
* changes while CK90's buffer holds mid low, after the CK90 rise and before the CK90 fall, because
* a switch that closes while mid is high leaves its capacitor short of charge at the next rise.
* Step n holds code n xor n/2, from first + n holds in the first half (bit 5 low) and from
* second + n - 32 holds in the second. Code 48 holds for two periods and is measured in the
* second, because bit 5's edge kicks mid and at ss mid has not come back by the next CK90 fall
* (0.22 ps low in the first period). Bits 0 to 3 repeat in the second half, so each is two pulse
* trains in series.
* Check against single-code runs, each from its own operating point with the code held: codes 0,
* 31, 32, 33, 48 and 63 read within 0.1 ps of them at tt, ss and ff (at most 0.078 ps off, at
* code 33 at tt, where the stepped run reads 0.975 ps against 1.053 ps).
.param first = {settle + change}
.param second = {settle + change + 33*hold}
vbit0 nbit0 sbit0 pulse(0 {vdd} {first + hold - tcode/2} {tcode} {tcode} {2*hold - tcode} {4*hold} 8)
vbit1 nbit1 sbit1 pulse(0 {vdd} {first + 2*hold - tcode/2} {tcode} {tcode} {4*hold - tcode} {8*hold} 4)
vbit2 nbit2 sbit2 pulse(0 {vdd} {first + 4*hold - tcode/2} {tcode} {tcode} {8*hold - tcode} {16*hold} 2)
vbit3 nbit3 sbit3 pulse(0 {vdd} {first + 8*hold - tcode/2} {tcode} {tcode} {16*hold - tcode} {32*hold} 1)
vrepeat0 sbit0 0 pulse(0 {vdd} {second + hold - tcode/2} {tcode} {tcode} {2*hold - tcode} {4*hold} 8)
vrepeat1 sbit1 0 pulse(0 {vdd} {second + 2*hold - tcode/2} {tcode} {tcode} {4*hold - tcode} {8*hold} 4)
vrepeat2 sbit2 0 pulse(0 {vdd} {second + 4*hold - tcode/2} {tcode} {tcode} {8*hold - tcode} {16*hold} 2)
vrepeat3 sbit3 0 pulse(0 {vdd} {second + 8*hold - tcode/2} {tcode} {tcode} {16*hold - tcode} {32*hold} 1)
vbit4 nbit4 0 pulse(0 {vdd} {first + 16*hold - tcode/2} {tcode} {tcode} {second - first - tcode} {128*hold} 1)
vbit5 nbit5 0 pulse(0 {vdd} {first + 32*hold - tcode/2} {tcode} {tcode} {64*hold} {128*hold} 1)
rbit0 nbit0 gbit0 1k
rbit1 nbit1 gbit1 1k
rbit2 nbit2 gbit2 1k
rbit3 nbit3 gbit3 1k
rbit4 nbit4 gbit4 1k
rbit5 nbit5 gbit5 1k
xbit0 gbit0 trim0 vdd vss trim_driver
xbit1 gbit1 trim1 vdd vss trim_driver
xbit2 gbit2 trim2 vdd vss trim_driver
xbit3 gbit3 trim3 vdd vss trim_driver
xbit4 gbit4 trim4 vdd vss trim_driver
xbit5 gbit5 trim5 vdd vss trim_driver

xquad in0 in90 in180 in270 trim5 trim4 trim3 trim2 trim1 trim0 trim5 trim4 trim3 trim2 trim1 trim0
+ ckm0 ckm90 ckm180 ckm270 ck0i ck90i ck180i ck270i vdd vss clkquad

* multiplexer side: the three multiplexers, their tails and the driver, wired as in tx_lane
iiref vdd iref_src 100u
riref iref_src iref 50
ven en 0 {vdd}
xbias iref en tail_main tail_pre tail_post ibias vdd vss bias
xmux_main main_p3 main_p2 main_p1 main_p0 main_n3 main_n2 main_n1 main_n0 ckm0 ckm90 ckm180 ckm270
+ mux_main_p mux_main_n tail_main vdd vss mux4
xmux_pre pre_p3 pre_p2 pre_p1 pre_p0 pre_n3 pre_n2 pre_n1 pre_n0 ckm0 ckm90 ckm180 ckm270
+ mux_pre_p mux_pre_n tail_pre vdd vss mux4_pre
xmux_post post_p3 post_p2 post_p1 post_p0 post_n3 post_n2 post_n1 post_n0 ckm0 ckm90 ckm180 ckm270
+ mux_post_p mux_post_n tail_post vdd vss mux4_post

* tap codes of the logic bench's lane case, held as the logic holds them
vpre3 pre3 0 0
vpre2 pre2 0 0
vpre1 pre1 0 {vdd}
vpre0 pre0 0 {vdd}
vpost4 post4 0 {vdd}
vpost3 post3 0 {vdd}
vpost2 post2 0 {vdd}
vpost1 post1 0 0
vpost0 post0 0 0
xdriver mux_main_p mux_main_n mux_pre_p mux_pre_n mux_post_p mux_post_n pre3 pre2 pre1 pre0
+ post4 post3 post2 post1 post0 ibias padp padn vdd vss driver
xpadp padp vdd vss pad_esd
xpadn padn vdd vss pad_esd
rload padp padn 100

* CMOS side: the retimer on static lanes (1010) from bench inverters
vlane_high lane_high 0 {vdd}
xlane3 0 lane3 vdd vss bench_inv
xlane2 lane_high lane2 vdd vss bench_inv
xlane1 0 lane1 vdd vss bench_inv
xlane0 lane_high lane0 vdd vss bench_inv
xretimer lane3 lane2 lane1 lane0 ck0i ck90i ck180i ck270i main_p3 main_p2 main_p1 main_p0
+ main_n3 main_n2 main_n1 main_n0 pre_p3 pre_p2 pre_p1 pre_p0 pre_n3 pre_n2 pre_n1 pre_n0
+ post_p3 post_p2 post_p1 post_p0 post_n3 post_n2 post_n1 post_n0 vdd vss retimer

* CMOS side: the divider, running, with its load clock and run from bench inverters
vckld nckld 0 pulse({vdd} 0 {2n - tedge/2} {tedge} {tedge} {2n - tedge} 4n)
rckld nckld gckld 1k
xckld gckld ckld vdd vss bench_inv
xrun 0 run vdd vss bench_inv
* The divider's outputs drive only the serialisers' clock pins, behind div2's own output
* inverters, so the serialisers cannot reach ck180i or ck270i and are left out of this deck.
xdiv2 ck180i ck270i ckld run ck500 ck500b s250 rst rst_n vdd vss div2

.option klu

.control
set num_threads=1
let codes = vector(64)
let count = length(codes)
let stop = (2 + 0.6 + count + 1.3)*1n
* A 4 ps step limit costs 1.7 times the CPU time of this 10 ps one (225 s at tt), which reads
* early_ps 0.15 ps and late_ps 0.08 ps low against it (codes 0, 32 and 63 held at tt).
tran 10p $&stop 0 10p
set sim = $curplot

let half = -1
meas tran half avg v(vdd) from=0 to=0.2n
let half = half/2

* CK0 fall, CK90 fall, CK0 rise and CK90 rise of each step, in order and inside it, or the step
* fails. The times are those of first, second and hold above. The CK90 rise may come after the
* next change, which moves the trim pins only once mid has fallen.
let delay = vector(count)
let failed = 0
let index = 0
while index < count
  let start = (2 + 0.6 + index)*1n
  if index > 31
    let start = start + 1n
  end
  let fall0 = -1
  let fall90 = -1
  let rise0 = -1
  let rise90 = -1
  meas tran fall0 when v(ckm0)=$&half fall=1 td=$&start
  meas tran fall90 when v(ckm90)=$&half fall=1 td=$&fall0
  meas tran rise0 when v(ckm0)=$&half rise=1 td=$&fall90
  meas tran rise90 when v(ckm90)=$&half rise=1 td=$&rise0
  let missing = 1
  if half > 0 and fall0 > start and fall90 > fall0 and rise0 > fall90 and rise90 > rise0 and rise90 < start + 1.25n
    let missing = 0
  end
  if missing > 0
    echo "error: no edges in order in step $&index of the code sequence"
  end
  let failed = failed + missing

  * Gray code of the step, bit by bit
  let upper = index
  let lower = floor(index/2)
  let code = 0
  let weight = 1
  while weight < count
    let code = code + weight*abs(upper - 2*floor(upper/2) - lower + 2*floor(lower/2))
    let upper = floor(upper/2)
    let lower = floor(lower/2)
    let weight = 2*weight
  end
  let delay[code] = (rise90 - rise0 + fall90 - fall0)/2*1e12 - 250
  let index = index + 1
end

setplot new
let codes = {$sim}.codes
let delay = {$sim}.delay
let count = {$sim}.count
let failed = {$sim}.failed
setscale codes

if failed = 0
  * shift by code in ps, for the log
  wrdata trim_delay.txt delay
  echo "delays: $&count codes"
  if count = 64
    let step = delay[1,63] - delay[0,62]
    let early_ps = delay[32] - delay[0]
    let late_ps = delay[63] - delay[32]
    let max_step_ps = maximum(abs(step))
    let monotonic = 0
    if minimum(step) > 0
      let monotonic = 1
    end
    * distance from the lines through codes 0 and 32 and through codes 32 and 63
    let inl_ps = 0
    let index = 0
    while index < count
      if index < 32
        let line = delay[0] + (delay[32] - delay[0])*index/32
      else
        let line = delay[32] + (delay[63] - delay[32])*(index - 32)/31
      end
      let distance = abs(delay[index] - line)
      if distance > inl_ps
        let inl_ps = distance
      end
      let index = index + 1
    end
    echo "early_ps = $&early_ps"
    echo "late_ps = $&late_ps"
    echo "max_step_ps = $&max_step_ps"
    echo "monotonic = $&monotonic"
    echo "inl_ps = $&inl_ps"
  end
else
  echo "error: $&failed codes without their edges, no figures printed"
end
.endc

.end
