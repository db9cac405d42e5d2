* CK90 and CK270 trim range, step and linearity of clkquad at the multiplexer side, on the clock level's next stages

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

* Trim code, the same on trim90 and trim270, in Gray order from one operating point. Step n
* holds code n xor n/2. The steps come in eight blocks of eight, and the first step of each block,
* where bit 3, 4 or 5 changes, holds for two clock periods and is measured in the second: in a
* two-period run at ss the first period after such a change read 1.1 ps short on the fall (code
* 24), because the new switch gates are still settling when mid rises. The others hold one period each, so block j
* spans 9 periods and step 8j + i is measured from first + 9j + i + 1 periods.
* Each buffer's code changes while its mid is low, because a switch that closes while mid is high
* leaves its capacitor short of charge at the next edge. trim90 changes after the CK90 rise, and
* trim270 half a period later, after the CK270 rise.
.param first = {settle + change}
.subckt code_steps b5 b4 b3 b2 b1 b0 vss lag=0
vbit0 n0 s0 pulse(0 {vdd} {first + lag + 2*hold - tcode/2} {tcode} {tcode} {2*hold - tcode} {9*hold})
vbit0b s0 vss pulse(0 {vdd} {first + lag + 6*hold - tcode/2} {tcode} {tcode} {2*hold - tcode} {9*hold})
vbit1 n1 vss pulse(0 {vdd} {first + lag + 3*hold - tcode/2} {tcode} {tcode} {4*hold - tcode} {9*hold})
vbit2 n2 vss pulse(0 {vdd} {first + lag + 5*hold - tcode/2} {tcode} {tcode} {9*hold - tcode} {18*hold})
vbit3 n3 vss pulse(0 {vdd} {first + lag + 9*hold - tcode/2} {tcode} {tcode} {18*hold - tcode} {36*hold})
vbit4 n4 vss pulse(0 {vdd} {first + lag + 18*hold - tcode/2} {tcode} {tcode} {36*hold - tcode} {72*hold})
vbit5 n5 vss pulse(0 {vdd} {first + lag + 36*hold - tcode/2} {tcode} {tcode} {72*hold} {144*hold})
rbit0 n0 b0 1k
rbit1 n1 b1 1k
rbit2 n2 b2 1k
rbit3 n3 b3 1k
rbit4 n4 b4 1k
rbit5 n5 b5 1k
.ends
xcode90 code90_5 code90_4 code90_3 code90_2 code90_1 code90_0 vss code_steps lag=0
xcode270 code270_5 code270_4 code270_3 code270_2 code270_1 code270_0 vss code_steps lag={hold/2}

* Each trim90 and trim270 bit is driven as the routed logic drives it: the sky130_fd_sc_hd__buf_4
* that the flow puts on every output port of the logic, and the 10 fF of wire that the flow's
* constraints give the lane codes. signoff supplies the kit cell.
xport90_0 code90_0 vss vss vdd vdd trim90_0 sky130_fd_sc_hd__buf_4
cwire90_0 trim90_0 vss 10f
xport90_1 code90_1 vss vss vdd vdd trim90_1 sky130_fd_sc_hd__buf_4
cwire90_1 trim90_1 vss 10f
xport90_2 code90_2 vss vss vdd vdd trim90_2 sky130_fd_sc_hd__buf_4
cwire90_2 trim90_2 vss 10f
xport90_3 code90_3 vss vss vdd vdd trim90_3 sky130_fd_sc_hd__buf_4
cwire90_3 trim90_3 vss 10f
xport90_4 code90_4 vss vss vdd vdd trim90_4 sky130_fd_sc_hd__buf_4
cwire90_4 trim90_4 vss 10f
xport90_5 code90_5 vss vss vdd vdd trim90_5 sky130_fd_sc_hd__buf_4
cwire90_5 trim90_5 vss 10f
xport270_0 code270_0 vss vss vdd vdd trim270_0 sky130_fd_sc_hd__buf_4
cwire270_0 trim270_0 vss 10f
xport270_1 code270_1 vss vss vdd vdd trim270_1 sky130_fd_sc_hd__buf_4
cwire270_1 trim270_1 vss 10f
xport270_2 code270_2 vss vss vdd vdd trim270_2 sky130_fd_sc_hd__buf_4
cwire270_2 trim270_2 vss 10f
xport270_3 code270_3 vss vss vdd vdd trim270_3 sky130_fd_sc_hd__buf_4
cwire270_3 trim270_3 vss 10f
xport270_4 code270_4 vss vss vdd vdd trim270_4 sky130_fd_sc_hd__buf_4
cwire270_4 trim270_4 vss 10f
xport270_5 code270_5 vss vss vdd vdd trim270_5 sky130_fd_sc_hd__buf_4
cwire270_5 trim270_5 vss 10f

xquad in0 in90 in180 in270 trim90_5 trim90_4 trim90_3 trim90_2 trim90_1 trim90_0
+ trim270_5 trim270_4 trim270_3 trim270_2 trim270_1 trim270_0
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
let stop = (2 + 0.6 + 72 + 1.8)*1n
* A 4 ps step limit costs 1.7 times the CPU time of this 10 ps one (139 s at tt), which reads
* early_ps 0.12 ps and late_ps 0.08 ps low against it (the whole deck at tt, both limits).
tran 10p $&stop 0 10p
set sim = $curplot

let half = -1
meas tran half avg v(vdd) from=0 to=0.2n
let half = half/2

* CK0 fall, CK90 fall, CK0 rise and CK90 rise of each step, in order and inside it, or the step
* fails, and the same for CK180 and CK270 from half a period later. The times are those of first
* and hold above. The CK90 rise may come after the next change of trim90, which moves the
* switch gates only once mid has fallen, and likewise the CK270 rise.
let delay90 = vector(count)
let delay270 = vector(count)
let failed = 0
let index = 0
while index < count
  let block = floor(index/8)
  let start = (2 + 0.6 + index + block + 1)*1n
  let fall0 = -1
  let fall90 = -1
  let rise0 = -1
  let rise90 = -1
  meas tran fall0 when v(ckm0)=$&half fall=1 td=$&start
  meas tran fall90 when v(ckm90)=$&half fall=1 td=$&fall0
  meas tran rise0 when v(ckm0)=$&half rise=1 td=$&fall90
  meas tran rise90 when v(ckm90)=$&half rise=1 td=$&rise0
  let late_start = start + 0.5n
  let fall180 = -1
  let fall270 = -1
  let rise180 = -1
  let rise270 = -1
  meas tran fall180 when v(ckm180)=$&half fall=1 td=$&late_start
  meas tran fall270 when v(ckm270)=$&half fall=1 td=$&fall180
  meas tran rise180 when v(ckm180)=$&half rise=1 td=$&fall270
  meas tran rise270 when v(ckm270)=$&half rise=1 td=$&rise180
  let missing = 1
  if half > 0 and fall0 > start and fall90 > fall0 and rise0 > fall90 and rise90 > rise0 and rise90 < start + 1.25n
    if fall180 > late_start and fall270 > fall180 and rise180 > fall270 and rise270 > rise180 and rise270 < late_start + 1.25n
      let missing = 0
    end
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
  let delay90[code] = (rise90 - rise0 + fall90 - fall0)/2*1e12 - 250
  let delay270[code] = (rise270 - rise180 + fall270 - fall180)/2*1e12 - 250
  let index = index + 1
end

setplot new
let codes = {$sim}.codes
let delay90 = {$sim}.delay90
let delay270 = {$sim}.delay270
let count = {$sim}.count
let failed = {$sim}.failed
setscale codes

if failed = 0
  * shift by code in ps, for the log
  wrdata trim_delay.txt delay90 delay270
  echo "delays: $&count codes"
  if count = 64
    * each buffer's figures, then the worse of the two. CK90 and CK270 at code 32 should match
    * CK0 and CK180, whose codes are tied at 32.
    let phase = 0
    while phase < 2
      if phase = 0
        let delay = delay90
      else
        let delay = delay270
      end
      let step = delay[1,63] - delay[0,62]
      let early = delay[32] - delay[0]
      let late = delay[63] - delay[32]
      let largest = maximum(abs(step))
      let rising = 0
      if minimum(step) > 0
        let rising = 1
      end

      * distance from the lines through codes 0 and 32 and through codes 32 and 63
      let distance_ps = 0
      let index = 0
      while index < count
        if index < 32
          let line = delay[0] + (delay[32] - delay[0])*index/32
        else
          let line = delay[32] + (delay[63] - delay[32])*(index - 32)/31
        end
        let distance = abs(delay[index] - line)
        if distance > distance_ps
          let distance_ps = distance
        end
        let index = index + 1
      end

      let offset = abs(delay[32])

      if phase = 0
        echo "early90_ps = $&early"
        echo "late90_ps = $&late"
        echo "max_step90_ps = $&largest"
        echo "inl90_ps = $&distance_ps"
        echo "mid_code90_ps = $&offset"
        let early_ps = early
        let late_ps = late
        let max_step_ps = largest
        let monotonic = rising
        let inl_ps = distance_ps
        let mid_code_ps = offset
      else
        echo "early270_ps = $&early"
        echo "late270_ps = $&late"
        echo "max_step270_ps = $&largest"
        echo "inl270_ps = $&distance_ps"
        echo "mid_code270_ps = $&offset"
        if early < early_ps
          let early_ps = early
        end
        if late < late_ps
          let late_ps = late
        end
        if largest > max_step_ps
          let max_step_ps = largest
        end
        if rising < monotonic
          let monotonic = rising
        end
        if distance_ps > inl_ps
          let inl_ps = distance_ps
        end
        if offset > mid_code_ps
          let mid_code_ps = offset
        end
      end
      let phase = phase + 1
    end
    echo "early_ps = $&early_ps"
    echo "late_ps = $&late_ps"
    echo "max_step_ps = $&max_step_ps"
    echo "monotonic = $&monotonic"
    echo "inl_ps = $&inl_ps"
    echo "mid_code_ps = $&mid_code_ps"
  end
else
  echo "error: $&failed codes without their edges, no figures printed"
end
.endc

.end
