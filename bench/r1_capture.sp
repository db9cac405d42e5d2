* r1 capture: 0x00FF and 0xFF00 on alternate CKLD edges through the whole lane

.include ../build/netlist/tx_lane.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0

* clock sources, 50 ohm and 50 ps 20-80 % edges
.param ramp = 83.3p
vckld ckld_src 0 pulse(0 {vdd} '4n - ramp/2' {ramp} {ramp} '2n - ramp' 4n)
vck0 ck0_src 0 pulse(0 {vdd} '1n - ramp/2' {ramp} {ramp} '500p - ramp' 1n)
vck90 ck90_src 0 pulse(0 {vdd} '0.25n - ramp/2' {ramp} {ramp} '500p - ramp' 1n)
vck180 ck180_src 0 pulse(0 {vdd} '0.5n - ramp/2' {ramp} {ramp} '500p - ramp' 1n)
vck270 ck270_src 0 pulse(0 {vdd} '0.75n - ramp/2' {ramp} {ramp} '500p - ramp' 1n)
rckld ckld_src ckld_in 50
rck0 ck0_src ck0_in 50
rck90 ck90_src ck90_in 50
rck180 ck180_src ck180_in 50
rck270 ck270_src ck270_in 50

* inverter pair in place of the logic's clock tree on CKLD
.subckt clock_pair in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
xckld ckld_in ckld vddl vss clock_pair

* inverter pair of a dfxtp_1 output's strength in place of each of the logic's flops
.subckt logic_pair in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* data: 0x00FF launched on CKLD edges at multiples of 8 ns, 0xFF00 on the edges between
vlow dlow 0 pwl(0 {vdd} 1.95n {vdd} 2.05n 0 5.95n 0 6.05n {vdd} 9.95n {vdd} 10.05n 0 r=2.05n)
vhigh dhigh 0 pwl(0 0 1.95n 0 2.05n {vdd} 5.95n {vdd} 6.05n 0 9.95n 0 10.05n {vdd} r=2.05n)
vrun run_src 0 pwl(0 0 9.95n 0 10.05n {vdd})
xrun run_src run_d vddl vss logic_pair
xd15 dhigh hw_d15 vddl vss logic_pair
xd14 dhigh hw_d14 vddl vss logic_pair
xd13 dhigh hw_d13 vddl vss logic_pair
xd12 dhigh hw_d12 vddl vss logic_pair
xd11 dhigh hw_d11 vddl vss logic_pair
xd10 dhigh hw_d10 vddl vss logic_pair
xd9 dhigh hw_d9 vddl vss logic_pair
xd8 dhigh hw_d8 vddl vss logic_pair
xd7 dlow hw_d7 vddl vss logic_pair
xd6 dlow hw_d6 vddl vss logic_pair
xd5 dlow hw_d5 vddl vss logic_pair
xd4 dlow hw_d4 vddl vss logic_pair
xd3 dlow hw_d3 vddl vss logic_pair
xd2 dlow hw_d2 vddl vss logic_pair
xd1 dlow hw_d1 vddl vss logic_pair
xd0 dlow hw_d0 vddl vss logic_pair

* bias reference and static codes: trim at mid code, taps off
iiref vdd iref_src 100u
riref iref_src iref 50
ven en 0 {vdd}
vcode1 one 0 {vdd}

* the lane, its pads into 100 ohm
xlane hw_d15 hw_d14 hw_d13 hw_d12 hw_d11 hw_d10 hw_d9 hw_d8 hw_d7 hw_d6 hw_d5 hw_d4 hw_d3 hw_d2 hw_d1 hw_d0
+ run_d ckld ck0_in ck90_in ck180_in ck270_in iref en one vss vss vss vss vss one vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss padp padn vdd vddl vss tx_lane
rterm padp padn 100

.option klu
.control
set num_threads=1
* A 25 ps step limit moves the capture time by 0.2 ps, the setup and hold by 2.7 ps and the lane
* start by 4.3 ps against a 5 ps limit (tt), in 248 against 521 CPU s.
tran 5p 42n 0 25p
let half = vecmax(v(vdd)) / 2

* run is launched at 12 ns, so half-words from 16 ns on are checked
compose launch values 16n 20n 24n 28n 32n
compose expected values 255 0 0 255 255 0 0 255 255 0
let words = 5
let order_errors = 0
let capture_max = 0
let capture_min = 1u
let setup_min = 1u
let hold_min = 1u
let found = 0

let word = 0
while word < words
  let edge = launch[word]
  let ckld_at = -1
  let from = edge - 0.5n
  let to = edge + 0.5n
  meas tran ckld_at when v(ckld)=$&half rise=1 from=$&from to=$&to

* capture edge: the first CK500 rise after the launch with S250 high ahead of it
  let capture = -1
  let tries = 1
  while tries < 4
    let rise = -1
    meas tran rise when v(xlane.ck500)=$&half rise=$&tries from=$&edge
    if rise < 0
      break
    end
    let probe = rise - 20p
    let enable = -1
    meas tran enable find v(xlane.s250) at=$&probe
    if enable > half
      let capture = rise
      break
    end
    let tries = tries + 1
  end
  if capture > 0
    if ckld_at > 0
      let found = found + 1
      let delay = capture - ckld_at
      let capture_max = max(capture_max, delay)
      let capture_min = min(capture_min, delay)

* hw0 edges around the capture
      let before = -1
      let after = -1
      let from = capture - 4n
      meas tran before when v(xlane.hw[0])=$&half cross=LAST from=$&from to=$&capture
      let to = capture + 4n
      meas tran after when v(xlane.hw[0])=$&half cross=1 from=$&capture to=$&to
      if before > 0
        let setup_min = min(setup_min, capture - before)
      end
      if after > 0
        let hold_min = min(hold_min, after - capture)
      end
    end
  end

* bytes read at the CK500 rises near 3.75 ns and 5.75 ns after the launch
  let half_byte = 0
  while half_byte < 2
    let from = edge + 3.25n + half_byte * 2n
    let at = -1
    meas tran at when v(xlane.ck500)=$&half rise=1 from=$&from
    let value = 0
    if at > 0
      let weight = 1
      foreach bit 0 1 2 3 4 5 6 7
        let level = 0
        meas tran level find v(xlane.byte[$bit]) at=$&at
        if level > half
          let value = value + weight
        end
        let weight = 2 * weight
      end
    else
      let value = -1
    end
    if value <> expected[2 * word + half_byte]
      let order_errors = order_errors + 1
    end
    let half_byte = half_byte + 1
  end
  let word = word + 1
end

* Lane 0 falls as byte B of the 16 ns half-word loads (4.75 ns nominal).
* We report it 2 ns earlier, as the start of A0.
let lane_edge = -1
meas tran lane_edge when v(xlane.lane[0])=$&half fall=1 from=20.25n
let lane_start = lane_edge - 16n - 2n

if found = words
  let value = capture_max * 1e9
  echo "capture_ns = $&value"
  let value = capture_min * 1e9
  echo "capture_min_ns = $&value"
  let value = order_errors
  echo "order_errors = $&value"
  let value = setup_min * 1e9
  echo "capture_setup_ns = $&value"
  let value = hold_min * 1e9
  echo "capture_hold_ns = $&value"
  if lane_edge > 0
    let value = lane_start * 1e9
    echo "lane_start_ns = $&value"
  end
else
  echo "ERROR: capture edge found for $&found of $&words half-words"
end
.endc
.end
