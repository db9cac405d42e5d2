* driver stand-in, tap currents steered into resistive loads
.param driver_main=20m driver_pre_unit=0.25m driver_post_unit=0.2m driver_load=50
.param driver_main_full=0.8 driver_pre_full=0.8 driver_post_full=0.8
.param driver_pre_msb=8 driver_post_msb=16

.subckt driver main_p main_n pre_p pre_n post_p post_n pre3 pre2 pre1 pre0
+ post4 post3 post2 post1 post0 ibias padp padn vdd vss
Rloadp vdd padp {driver_load}
Rloadn vdd padn {driver_load}
Rbias ibias vss 10k

* tap codes and currents, with the MSB's weight apart so that mid-scale can differ from full code
Bpre ipre vss V = driver_pre_unit*(driver_pre_msb*(v(pre3) > v(vdd)/2) + 4*(v(pre2) > v(vdd)/2)
+ + 2*(v(pre1) > v(vdd)/2) + (v(pre0) > v(vdd)/2))
Bpost ipost vss V = driver_post_unit*(driver_post_msb*(v(post4) > v(vdd)/2) + 8*(v(post3) > v(vdd)/2)
+ + 4*(v(post2) > v(vdd)/2) + 2*(v(post1) > v(vdd)/2) + (v(post0) > v(vdd)/2))

* data as -1 to 1, full at driver_*_full differential
* Short of full, the off side keeps (1 - |x|)/2 of the tail.
Bmain main vss V = min(max((v(main_p) - v(main_n))/driver_main_full, -1), 1)
Bpretap pretap vss V = min(max((v(pre_p) - v(pre_n))/driver_pre_full, -1), 1)
Bposttap posttap vss V = min(max((v(post_p) - v(post_n))/driver_post_full, -1), 1)

* A one on main pulls padn down, a one on either tap pulls padp down.
Bsinkp padp vss I = driver_main*(1 - v(main))/2 + v(ipre)*(1 + v(pretap))/2 + v(ipost)*(1 + v(posttap))/2
Bsinkn padn vss I = driver_main*(1 + v(main))/2 + v(ipre)*(1 - v(pretap))/2 + v(ipost)*(1 - v(posttap))/2
.ends
