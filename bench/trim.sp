* CK90 trim range and step of clkquad at the multiplexer side, on the clock level's next stages

.param tedge = 83.3p
.param settle = 2n
.param change = 0.4n
.param hold = 3n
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

* Trim code, the same on trim90 and trim270, stepped so that one operating point serves every
* code. Code k holds for three periods from settle + k holds + change, after the CK90 fall of the
* period before has left the buffer at ss and before the next CK90 rise reaches it, and is
* measured in its last period. After a step the buffer's delay settles over two periods: from
* code 0 to 63 at tt the shift read 4.7, 29.35 and 31.29 ps in the three periods against
* 31.34 ps from the code's own operating point. The sources count 0 to 63, inverted.
vbit0 nbit0 0 pulse({vdd} 0 {settle + change + hold - tcode/2} {tcode} {tcode} {hold - tcode} {2*hold})
vbit1 nbit1 0 pulse({vdd} 0 {settle + change + 2*hold - tcode/2} {tcode} {tcode} {2*hold - tcode} {4*hold})
vbit2 nbit2 0 pulse({vdd} 0 {settle + change + 4*hold - tcode/2} {tcode} {tcode} {4*hold - tcode} {8*hold})
vbit3 nbit3 0 pulse({vdd} 0 {settle + change + 8*hold - tcode/2} {tcode} {tcode} {8*hold - tcode} {16*hold})
vbit4 nbit4 0 pulse({vdd} 0 {settle + change + 16*hold - tcode/2} {tcode} {tcode} {16*hold - tcode} {32*hold})
vbit5 nbit5 0 pulse({vdd} 0 {settle + change + 32*hold - tcode/2} {tcode} {tcode} {32*hold - tcode} {64*hold})
rbit0 nbit0 gbit0 1k
rbit1 nbit1 gbit1 1k
rbit2 nbit2 gbit2 1k
rbit3 nbit3 gbit3 1k
rbit4 nbit4 gbit4 1k
rbit5 nbit5 gbit5 1k
xbit0 gbit0 trim0 vdd vss bench_inv
xbit1 gbit1 trim1 vdd vss bench_inv
xbit2 gbit2 trim2 vdd vss bench_inv
xbit3 gbit3 trim3 vdd vss bench_inv
xbit4 gbit4 trim4 vdd vss bench_inv
xbit5 gbit5 trim5 vdd vss bench_inv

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
+ mux_pre_p mux_pre_n tail_pre vdd vss mux4
xmux_post post_p3 post_p2 post_p1 post_p0 post_n3 post_n2 post_n1 post_n0 ckm0 ckm90 ckm180 ckm270
+ mux_post_p mux_post_n tail_post vdd vss mux4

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
xdiv2 ck180i ck270i ckld run ck500 ck500b s250 vdd vss div2

.control
set num_threads=1
let codes = vector(64)
let count = length(codes)
let stop = (2 + 3*count + 0.6)*1n
* a 4 ps step limit, as in the run of one code at a time
tran 1p $&stop 0 4p
set sim = $curplot

let half = -1
meas tran half avg v(vdd) from=0 to=0.2n
let half = half/2

* Four edges of each code's last period, in order and inside it, or the code fails. The settle,
* hold and change times are those of the parameters above. CK0 is untrimmed, so its rise is
* taken before the code's period starts.
let delay = vector(count)
let failed = 0
let index = 0
while index < count
  let start = (2 + 3*index + 2)*1n + 0.4n
  let early = start - 0.2n
  let rise0 = -1
  let rise90 = -1
  let fall0 = -1
  let fall90 = -1
  meas tran rise0 when v(ckm0)=$&half rise=1 td=$&early
  meas tran rise90 when v(ckm90)=$&half rise=1 td=$&start
  meas tran fall0 when v(ckm0)=$&half fall=1 td=$&start
  meas tran fall90 when v(ckm90)=$&half fall=1 td=$&start
  let missing = 1
  if half > 0 and rise0 > early and rise90 > start and rise90 > rise0 and fall0 > rise90 and fall90 > fall0 and fall90 < start + 1n
    let missing = 0
  end
  if missing > 0
    echo "error: no edges in order in period $&index of the code sequence"
  end
  let failed = failed + missing
  let delay[index] = (rise90 - rise0 + fall90 - fall0)/2*1e12 - 250
  let index = index + 1
end

setplot new
let codes = {$sim}.codes
let delay = {$sim}.delay
let count = {$sim}.count
let failed = {$sim}.failed
setscale codes

if failed = 0
  * the skew bench reads the shape of the trim from this file (code, shift in ps)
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
    echo "early_ps = $&early_ps"
    echo "late_ps = $&late_ps"
    echo "max_step_ps = $&max_step_ps"
    echo "monotonic = $&monotonic"
  end
else
  echo "error: $&failed codes without their edges, no figures printed"
end
.endc

.end
