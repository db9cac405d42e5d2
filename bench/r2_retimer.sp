* r2 retimer: nibble pairs with bit 0 unlike bit 4, checked in every mux4 window

* The retimer is placed alone, its lanes from CMOS drivers, because the chain that drives them in
* the lane (outreg, ser16to8, ser8to4) would cost the whole lane's transient for 25 ns. Lane edges
* take the chain's delay at the corner, picked from the supply (1.71 V at ss, 1.89 V at ff): A0 is
* valid from 3.4 to 4.1 ns after its load edge at ss and from 3.1 to 3.9 ns at ff, and the whole-lane
* r1 deck puts the start at 3.27 ns at tt, where this deck has 3.25 ns. The drivers' own delay of
* about 60 ps is taken off the PWL edges.
.param pair = 60p
.param slow = '(1.89 - vdd) / 0.18'
.param lo = '1.1n + 0.3n * slow - pair'
.param hi = '1.9n + 0.2n * slow - pair'

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0

* clock sources, 50 ohm and 50 ps 20-80 % edges, through the lane's clock level at mid code
.param ramp = 83.3p
.param high = '500p - ramp'
vck0 ck0_src 0 pulse(0 {vdd} '1n - ramp/2' {ramp} {ramp} {high} 1n)
vck90 ck90_src 0 pulse(0 {vdd} '0.25n - ramp/2' {ramp} {ramp} {high} 1n)
vck180 ck180_src 0 pulse(0 {vdd} '0.5n - ramp/2' {ramp} {ramp} {high} 1n)
vck270 ck270_src 0 pulse(0 {vdd} '0.75n - ramp/2' {ramp} {ramp} {high} 1n)
rck0 ck0_src ck0_in 50
rck90 ck90_src ck90_in 50
rck180 ck180_src ck180_in 50
rck270 ck270_src ck270_in 50
xclk ck0_in ck90_in ck180_in ck270_in vdd vss vss vss vss vss vdd vss vss vss vss vss
+ ckm0 ckm90 ckm180 ckm270 ck0 ck90 ck180 ck270 vdd vss clkquad

* inverter pairs in place of the logic's clock tree and flops
.subckt clock_pair in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
.subckt logic_pair in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* div2 on CK180 and CK270, held in its flush by run low, so its outputs stay quiet and open
vckld ckld_src 0 pulse(0 {vdd} '4n - ramp/2' {ramp} {ramp} '2n - ramp' 4n)
rckld ckld_src ckld_in 50
xckld ckld_in ckld vddl vss clock_pair
vrun run_src 0 0
xrun run_src run vddl vss logic_pair
xdiv ck180 ck270 ckld run ck500 ck500b s250 rst rst_n vdd vss div2

* lanes: bytes 5A E1 3C 0F F0 96 69 C3 1E A5, low nibble first
vlane0 lane0_src 0 pwl(0 0 '2n+hi-30p' 0 '2n+hi+30p' {vdd} '4n+hi-30p' {vdd}
+ '4n+hi+30p' 0 '6n+hi-30p' 0 '6n+hi+30p' {vdd} '8n+hi-30p' {vdd}
+ '8n+hi+30p' 0 '10n+hi-30p' 0 '10n+hi+30p' {vdd} '12n+lo-30p' {vdd}
+ '12n+lo+30p' 0 '12n+hi-30p' 0 '12n+hi+30p' {vdd} '14n+hi-30p' {vdd}
+ '14n+hi+30p' 0 '16n+lo-30p' 0 '16n+lo+30p' {vdd} '16n+hi-30p' {vdd}
+ '16n+hi+30p' 0 '18n+hi-30p' 0 '18n+hi+30p' {vdd} '20n+hi-30p' {vdd}
+ '20n+hi+30p' 0)
vlane1 lane1_src 0 pwl(0 0 '2n+lo-30p' 0 '2n+lo+30p' {vdd} '2n+hi-30p' {vdd}
+ '2n+hi+30p' 0 '4n+hi-30p' 0 '4n+hi+30p' {vdd} '6n+lo-30p' {vdd}
+ '6n+lo+30p' 0 '6n+hi-30p' 0 '6n+hi+30p' {vdd} '8n+hi-30p' {vdd}
+ '8n+hi+30p' 0 '10n+hi-30p' 0 '10n+hi+30p' {vdd} '12n+hi-30p' {vdd}
+ '12n+hi+30p' 0 '14n+hi-30p' 0 '14n+hi+30p' {vdd} '16n+hi-30p' {vdd}
+ '16n+hi+30p' 0 '18n+lo-30p' 0 '18n+lo+30p' {vdd} '18n+hi-30p' {vdd}
+ '18n+hi+30p' 0 '20n+hi-30p' 0 '20n+hi+30p' {vdd} '22n+lo-30p' {vdd}
+ '22n+lo+30p' 0)
vlane2 lane2_src 0 pwl(0 0 '2n+hi-30p' 0 '2n+hi+30p' {vdd} '4n+lo-30p' {vdd}
+ '4n+lo+30p' 0 '4n+hi-30p' 0 '4n+hi+30p' {vdd} '6n+hi-30p' {vdd}
+ '6n+hi+30p' 0 '8n+lo-30p' 0 '8n+lo+30p' {vdd} '8n+hi-30p' {vdd}
+ '8n+hi+30p' 0 '10n+hi-30p' 0 '10n+hi+30p' {vdd} '12n+hi-30p' {vdd}
+ '12n+hi+30p' 0 '14n+hi-30p' 0 '14n+hi+30p' {vdd} '16n+lo-30p' {vdd}
+ '16n+lo+30p' 0 '16n+hi-30p' 0 '16n+hi+30p' {vdd} '18n+hi-30p' {vdd}
+ '18n+hi+30p' 0 '20n+lo-30p' 0 '20n+lo+30p' {vdd} '20n+hi-30p' {vdd}
+ '20n+hi+30p' 0)
vlane3 lane3_src 0 pwl(0 0 '2n+lo-30p' 0 '2n+lo+30p' {vdd} '2n+hi-30p' {vdd}
+ '2n+hi+30p' 0 '4n+hi-30p' 0 '4n+hi+30p' {vdd} '6n+hi-30p' {vdd}
+ '6n+hi+30p' 0 '8n+lo-30p' 0 '8n+lo+30p' {vdd} '8n+hi-30p' {vdd}
+ '8n+hi+30p' 0 '10n+hi-30p' 0 '10n+hi+30p' {vdd} '12n+lo-30p' {vdd}
+ '12n+lo+30p' 0 '12n+hi-30p' 0 '12n+hi+30p' {vdd} '14n+hi-30p' {vdd}
+ '14n+hi+30p' 0 '16n+hi-30p' 0 '16n+hi+30p' {vdd} '18n+hi-30p' {vdd}
+ '18n+hi+30p' 0 '20n+hi-30p' 0 '20n+hi+30p' {vdd} '22n+lo-30p' {vdd}
+ '22n+lo+30p' 0)

* lane drivers, of a ser8to4 output's strength
.subckt lane_driver in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
xlane0 lane0_src lane0 vdd vss lane_driver
xlane1 lane1_src lane1 vdd vss lane_driver
xlane2 lane2_src lane2 vdd vss lane_driver
xlane3 lane3_src lane3 vdd vss lane_driver

xdut lane3 lane2 lane1 lane0 ck0 ck90 ck180 ck270
+ main_p3 main_p2 main_p1 main_p0 main_n3 main_n2 main_n1 main_n0
+ pre_p3 pre_p2 pre_p1 pre_p0 pre_n3 pre_n2 pre_n1 pre_n0
+ post_p3 post_p2 post_p1 post_p0 post_n3 post_n2 post_n1 post_n0 vdd vss retimer

* the three multiplexers on their bias tails, the driver and its pads into 100 ohm
xmain main_p3 main_p2 main_p1 main_p0 main_n3 main_n2 main_n1 main_n0 ckm0 ckm90 ckm180 ckm270
+ mux_main_p mux_main_n tail_main vdd vss mux4
xpre pre_p3 pre_p2 pre_p1 pre_p0 pre_n3 pre_n2 pre_n1 pre_n0 ckm0 ckm90 ckm180 ckm270
+ mux_pre_p mux_pre_n tail_pre vdd vss mux4_pre
xpost post_p3 post_p2 post_p1 post_p0 post_n3 post_n2 post_n1 post_n0 ckm0 ckm90 ckm180 ckm270
+ mux_post_p mux_post_n tail_post vdd vss mux4_post
iiref vdd iref_src 100u
riref iref_src iref 50
ven en 0 {vdd}
xbias iref en tail_main tail_pre tail_post ibias vdd vss bias
xdriver mux_main_p mux_main_n mux_pre_p mux_pre_n mux_post_p mux_post_n vss vss vss vss vss vss vss vss vss
+ ibias padp padn vdd vss driver
xpadp padp vdd vss pad_esd
xpadn padn vdd vss pad_esd
rterm padp padn 100

.option klu
.control
set num_threads=1
* A 10 ps step limit moves every figure by 0.3 ps or less against a 5 ps limit (tt), in 121
* against 181 CPU s.
tran 2p 25n 0 10p
let half = vecmax(v(vdd)) / 2

* clock insertion through the clock level
let ck0_edge = -1
meas tran ck0_edge when v(ck0)=$&half rise=10
let insertion = ck0_edge - 10n
if insertion < 0
  echo ERROR: no CK0 edge at the retimer
end

* expected bits, index 0 and the tail are the idle zeros around the data
compose bits values 0 0 1 0 1 1 0 1 0 1 0 0 0 0 1 1 1 0 0 1 1 1 1 0 0 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 0 1 1 0 1 0 0 1 1 0 0 1 0 1 1 0 1 1 0 0 0 0 1 1 0 1 1 1 1 0 0 0 1 0 1 0 0 1 0 1 0 0
let nibbles = 20

let main_errors = 0
let pre_errors = 0
let pre3_errors = 0
let post_errors = 0
let main_setup = 1n
let main_hold = 1n
let pre3_setup = 1n
let pre3_hold = 1n
let lane_setup = 1n
let lane_hold = 1n
let checked = 0
let pair_skew = 0
let main_skew = 0

let tap = 0
foreach name main pre post
  let shift = 0
  if tap = 1
    let shift = 1
  end
  if tap = 2
    let shift = -1
  end
  let k = 0
  while k < 4
    let vd = v({$name}_p$&k) - v({$name}_n$&k)
    let m = 0
    while m < nibbles
      let open = (m + 4) * 1n + k * 250p + insertion
      let close = open + 250p
      let index = 4 * m + k + shift + 1
      let sign = 2 * bits[index] - 1
      let wrong = 0

* value at the opening edge, the middle and the closing edge
      let at = open
      while at < close + 1p
        let value = -10
        meas tran value find vd at=$&at
        if value * sign < half
          let wrong = 1
        end
        let at = at + 125p
      end
      let checked = checked + 1

* last edge before the window, first edge after it
      let before = open - 1n
      let settle = -1
      meas tran settle when vd=0 cross=LAST from=$&before to=$&open
      let setup = 1n
      if settle > 0
        let setup = open - settle
      end
      let after = close + 1n
      let release = -1
      meas tran release when vd=0 cross=1 from=$&close to=$&after
      let hold = 1n
      if release > 0
        let hold = release - close
      end

      let lane_setup = min(lane_setup, setup)
      let lane_hold = min(lane_hold, hold)
      if tap = 0
        let main_errors = main_errors + wrong
        let main_setup = min(main_setup, setup)
        let main_hold = min(main_hold, hold)
      end
      if tap = 1
        let pre_errors = pre_errors + wrong
        if k = 3
          let pre3_errors = pre3_errors + wrong
          let pre3_setup = min(pre3_setup, setup)
          let pre3_hold = min(pre3_hold, hold)
        end
      end
      if tap = 2
        let post_errors = post_errors + wrong
      end
      let m = m + 1
    end

* p and n crossings paired in order
    let skew = 0
    let edge = 1
    while edge < 60
      let rise_p = -1
      let fall_n = -1
      meas tran rise_p when v({$name}_p$&k)=$&half cross=$&edge from=3n
      meas tran fall_n when v({$name}_n$&k)=$&half cross=$&edge from=3n
      if rise_p < 0
        break
      end
      if fall_n < 0
        let skew = 1n
        break
      end
      let skew = max(skew, abs(rise_p - fall_n))
      let edge = edge + 1
    end
    if tap = 0
      let main_skew = max(main_skew, skew)
    end
    let pair_skew = max(pair_skew, skew)
    let k = k + 1
  end
  let tap = tap + 1
end

* clock to r1_0 and to the main pair of lane 0, both from CK180
let r1_tcq_max = 0
let r1_tcq_min = 1n
let out_tcq_max = 0
let out_tcq_min = 1n
let vd = v(main_p0) - v(main_n0)
let edge = 1
while edge < 40
  let seen = -1
  meas tran seen when v(xdut.r1_0)=$&half cross=$&edge
  if seen < 0
    break
  end
  if seen > 3n
    let tcq = seen - 500p - insertion - floor((seen - 500p - insertion) / 1n) * 1n
    let r1_tcq_max = max(r1_tcq_max, tcq)
    let r1_tcq_min = min(r1_tcq_min, tcq)
  end
  let seen = -1
  meas tran seen when vd=0 cross=$&edge
  if seen > 3n
    let tcq = seen - 500p - insertion - floor((seen - 500p - insertion) / 1n) * 1n
    let out_tcq_max = max(out_tcq_max, tcq)
    let out_tcq_min = min(out_tcq_min, tcq)
  end
  let edge = edge + 1
end

if insertion > 0
  if checked = 240
    echo "main_errors = $&main_errors"
    echo "pre3_errors = $&pre3_errors"
    echo "pre_errors = $&pre_errors"
    echo "post_errors = $&post_errors"
    let value = main_setup * 1e12
    echo "main_setup_ps = $&value"
    let value = main_hold * 1e12
    echo "main_hold_ps = $&value"
    let value = pre3_setup * 1e12
    echo "pre3_setup_ps = $&value"
    let value = pre3_hold * 1e12
    echo "pre3_hold_ps = $&value"
    let value = lane_setup * 1e12
    echo "lane_setup_ps = $&value"
    let value = lane_hold * 1e12
    echo "lane_hold_ps = $&value"
    let value = pair_skew * 1e12
    echo "pair_skew_ps = $&value"
    let value = r1_tcq_min * 1e12
    echo "r1_tcq_min_ps = $&value"
    let value = r1_tcq_max * 1e12
    echo "r1_tcq_max_ps = $&value"
    let value = out_tcq_min * 1e12
    echo "out_tcq_min_ps = $&value"
    let value = out_tcq_max * 1e12
    echo "out_tcq_max_ps = $&value"
  end
end
.endc
.end
