spindle-tx driver: near-end swing, tap de-emphasis, output return loss and off-side currents

.param ui=250p
.param start=1n
.param vhigh={vdd-0.05}
.param vlow={vdd-0.85}
* 40 ps from 20 to 80 %, as a 0 to 100 % ramp
.param ramp={40p/0.6}

* off-side gate levels
* A static mux4 holds its high output within a microvolt of vdd, and its swing may fall to 0.75 V at any
* corner. The gates therefore sit at vdd and 0.75 V below it, the worst pairing, because a higher high
* level starves the on device of drain voltage and raises the off current.
.param mux_high={vdd}
.param mux_swing=0.75
.csparam mux_high={mux_high}
.csparam mux_low={mux_high-mux_swing}
.csparam supply={vdd}

* nominal tails at full codes
.param main_nominal=12m
.param post_nominal=6.2m
.param pre_nominal=3m
.csparam main_nominal={main_nominal}
.csparam post_nominal={post_nominal}
.csparam pre_nominal={pre_nominal}

Vsupply vdd 0 {vdd}

* eight ones, eight zeros, repeated
* Pre lanes carry bit n+1 and post lanes bit n-1, so they lead and lag main by one UI.
Vmain_p main_p 0 PULSE({vlow} {vhigh} {start-ramp/2} {ramp} {ramp} {8*ui-ramp} {16*ui})
Vmain_n main_n 0 PULSE({vhigh} {vlow} {start-ramp/2} {ramp} {ramp} {8*ui-ramp} {16*ui})
Vpre_p pre_p 0 PULSE({vlow} {vhigh} {start-ui-ramp/2} {ramp} {ramp} {8*ui-ramp} {16*ui})
Vpre_n pre_n 0 PULSE({vhigh} {vlow} {start-ui-ramp/2} {ramp} {ramp} {8*ui-ramp} {16*ui})
Vpost_p post_p 0 PULSE({vlow} {vhigh} {start+ui-ramp/2} {ramp} {ramp} {8*ui-ramp} {16*ui})
Vpost_n post_n 0 PULSE({vhigh} {vlow} {start+ui-ramp/2} {ramp} {ramp} {8*ui-ramp} {16*ui})

* FFE off
* The bias block's mux tails go straight to vdd, as no mux is in this deck.
Iref0 vdd iref_source0 100u
Riref0 iref_source0 iref0 50
Xbias0 iref0 vdd vdd vdd vdd ibias0 vdd 0 bias
Xdriver0 main_p main_n pre_p pre_n post_p post_n 0 0 0 0 0 0 0 0 0 ibias0 padp0 padn0 vdd 0 driver
Xesd_p0 padp0 vdd 0 pad_esd
Xesd_n0 padn0 vdd 0 pad_esd
Rload0 padp0 padn0 100

* post code 31
Iref1 vdd iref_source1 100u
Riref1 iref_source1 iref1 50
Xbias1 iref1 vdd vdd vdd vdd ibias1 vdd 0 bias
Xdriver1 main_p main_n pre_p pre_n post_p post_n 0 0 0 0 vdd vdd vdd vdd vdd ibias1 padp1 padn1 vdd 0 driver
Xesd_p1 padp1 vdd 0 pad_esd
Xesd_n1 padn1 vdd 0 pad_esd
Rload1 padp1 padn1 100

* pre code 15
Iref2 vdd iref_source2 100u
Riref2 iref_source2 iref2 50
Xbias2 iref2 vdd vdd vdd vdd ibias2 vdd 0 bias
Xdriver2 main_p main_n pre_p pre_n post_p post_n vdd vdd vdd vdd 0 0 0 0 0 ibias2 padp2 padn2 vdd 0 driver
Xesd_p2 padp2 vdd 0 pad_esd
Xesd_n2 padn2 vdd 0 pad_esd
Rload2 padp2 padn2 100

* return loss at full codes, no termination
* The test source is a differential current, so the measured impedance is the driver's own.
* Inputs, codes and supply come through sources of their own for the off-side runs below, and the inputs
* hold the data sources' values at time zero.
Vmain3_p main3_p 0 {vlow}
Vmain3_n main3_n 0 {vhigh}
Vpre3_p pre3_p 0 {vlow}
Vpre3_n pre3_n 0 {vhigh}
Vpost3_p post3_p 0 {vlow}
Vpost3_n post3_n 0 {vhigh}
Vpre_code3 pre_code3 0 {vdd}
Vpost_code3 post_code3 0 {vdd}
Vsupply3 vdd vdd3 0
Iref3 vdd iref_source3 100u
Riref3 iref_source3 iref3 50
Xbias3 iref3 vdd vdd vdd vdd ibias3 vdd 0 bias
Xdriver3 main3_p main3_n pre3_p pre3_n post3_p post3_n pre_code3 pre_code3 pre_code3 pre_code3
+ post_code3 post_code3 post_code3 post_code3 post_code3 ibias3 padp3 padn3 vdd3 0 driver
Xesd_p3 padp3 vdd 0 pad_esd
Xesd_n3 padn3 vdd 0 pad_esd
Itest padn3 padp3 dc 0 ac 1

* off-side fixture, left open and idle until the operating points after the AC run
Rterm3 padp3 padn3 1e12
Idraw_p padp3 0 dc 0
Idraw_n padn3 0 dc 0

.control
set num_threads=1
tran 0.5p 9.2n 0 2p

* bit k of the second period, sampled at 1 ns + (k + 0.6) x 250 ps
let ffe_off = v(padp0) - v(padn0)
let post = v(padp1) - v(padn1)
let pre = v(padp2) - v(padn2)
meas tran ffe_off_16 find ffe_off at=5.150n
meas tran ffe_off_20 find ffe_off at=6.150n
meas tran ffe_off_23 find ffe_off at=6.900n
meas tran ffe_off_24 find ffe_off at=7.150n
meas tran ffe_off_28 find ffe_off at=8.150n
meas tran ffe_off_31 find ffe_off at=8.900n
meas tran post_16 find post at=5.150n
meas tran post_20 find post at=6.150n
meas tran post_24 find post at=7.150n
meas tran post_28 find post at=8.150n
meas tran pre_20 find pre at=6.150n
meas tran pre_23 find pre at=6.900n
meas tran pre_28 find pre at=8.150n
meas tran pre_31 find pre at=8.900n

* swing and de-emphasis
* The post tap lifts the first bit of a run and the pre tap the last one, so bits 16 and 24 or 23 and 31
* are set against the middle of the runs (bits 20 and 28).
let swing_vppd = ffe_off_20 - ffe_off_28
let post_zero_db = 20*log10((ffe_off_16 - ffe_off_24)/swing_vppd)
let pre_zero_db = 20*log10((ffe_off_23 - ffe_off_31)/swing_vppd)
let post_max_db = 20*log10((post_16 - post_24)/(post_20 - post_28))
let pre_max_db = 20*log10((pre_23 - pre_31)/(pre_20 - pre_28))
print swing_vppd post_max_db post_zero_db pre_max_db pre_zero_db

* return loss
ac dec 50 10meg 2g
let zdiff = v(padp3) - v(padn3)
let gamma = (zdiff - 100)/(zdiff + 100)
let loss = -db(gamma)
let rl_db = vecmin(loss)
print rl_db
let cpad = 2*imag(1/zdiff[length(zdiff)-1])/(2*pi*frequency[length(frequency)-1])*1e15
echo pad node capacitance at 2 GHz, fF: $&cpad

* off-side currents at full codes
* All three pairs are steered to padn, as for an isolated bit (about three times the off current of a long
* run), so only the off devices draw current from padp. Grounding one off gate removes that pair's off
* current, which we solve from the shift of both pads and their response to 100 uA drawn from each. Each
* tap's tail is the drop in supply current with its code off, while its nominal tail is drawn from padn so
* that the pads hold still.
* The pads move by a fraction of a microvolt at -40 C, so the operating points get a tight tolerance.
option reltol=1e-6
alter rterm3 = 100
alter vmain3_p = mux_high
alter vmain3_n = mux_low
alter vpost3_p = mux_low
alter vpost3_n = mux_high
alter vpre3_p = mux_low
alter vpre3_n = mux_high
op
set steered = $curplot

* pad response
alter idraw_p dc = 100u
op
set drawn_p = $curplot
alter idraw_p dc = 0
alter idraw_n dc = 100u
op
set drawn_n = $curplot
alter idraw_n dc = 0

* one off gate grounded at a time
alter vmain3_n = 0
op
set main_clean = $curplot
alter vmain3_n = mux_low
alter vpost3_p = 0
op
set post_clean = $curplot
alter vpost3_p = mux_low
alter vpre3_p = 0
op
set pre_clean = $curplot
alter vpre3_p = mux_low

* tap tails
alter vpost_code3 = 0
alter idraw_n dc = post_nominal
op
set post_idle = $curplot
alter vpost_code3 = supply
alter idraw_n dc = pre_nominal
alter vpre_code3 = 0
op
set pre_idle = $curplot

let z_pp = ({$steered}.v(padp3) - {$drawn_p}.v(padp3))/100u
let z_np = ({$steered}.v(padn3) - {$drawn_p}.v(padn3))/100u
let z_pn = ({$steered}.v(padp3) - {$drawn_n}.v(padp3))/100u
let z_nn = ({$steered}.v(padn3) - {$drawn_n}.v(padn3))/100u
let z_det = z_pp*z_nn - z_pn*z_np
let main_off = (z_nn*({$main_clean}.v(padp3) - {$steered}.v(padp3)) - z_pn*({$main_clean}.v(padn3) - {$steered}.v(padn3)))/z_det
let post_off = (z_nn*({$post_clean}.v(padp3) - {$steered}.v(padp3)) - z_pn*({$post_clean}.v(padn3) - {$steered}.v(padn3)))/z_det
let pre_off = (z_nn*({$pre_clean}.v(padp3) - {$steered}.v(padp3)) - z_pn*({$pre_clean}.v(padn3) - {$steered}.v(padn3)))/z_det
let post_tail = {$steered}.i(vsupply3) - {$post_idle}.i(vsupply3) + post_nominal
let pre_tail = {$steered}.i(vsupply3) - {$pre_idle}.i(vsupply3) + pre_nominal
let main_tail = {$steered}.i(vsupply3) - post_tail - pre_tail
let main_ma = 1e3*main_tail
let post_ma = 1e3*post_tail
let pre_ma = 1e3*pre_tail
echo tails at full codes in mA (main, post, pre): $&main_ma $&post_ma $&pre_ma

* A missing tail leaves nothing to divide by, so the run is voided with an error line.
if main_tail < 0.1*main_nominal | post_tail < 0.1*post_nominal | pre_tail < 0.1*pre_nominal
  echo error: a pair of the driver carries almost no tail current, so its off-side current is void
else
  let off_main_pct = 100*main_off/main_tail
  let off_post_pct = 100*post_off/post_tail
  let off_pre_pct = 100*pre_off/pre_tail
  let off_worst_pct = off_main_pct
  if off_post_pct > off_worst_pct
    let off_worst_pct = off_post_pct
  end
  if off_pre_pct > off_worst_pct
    let off_worst_pct = off_pre_pct
  end
  print off_main_pct off_post_pct off_pre_pct off_worst_pct
end
.endc

.end
