* channel between a pulsed near end and the far-end receiver, for the model's far-end check
.include channel.spice

* 50 ohm a side, 0.4 ns pulse with 40 ps edges, pad capacitance at both ends
vp sp 0 pwl(0 0 100p 0 140p 0.5 500p 0.5 540p 0)
vn sn 0 pwl(0 0 100p 0 140p -0.5 500p -0.5 540p 0)
rsp sp inp 50
rsn sn inn 50
cnp inp 0 200f
cnn inn 0 200f
xchannel inp inn outp outn channel
cfp outp 0 200f
cfn outn 0 200f
rterm outp outn 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 12n 0 0.5p
let near = v(inp) - v(inn)
let far = v(outp) - v(outn)
wrdata pulse.txt near far
.endc
.end
