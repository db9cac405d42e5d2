* clkbuf stand-in, delay set by the trim code
.param clkbuf_base=40p clkbuf_unit=3p clkbuf_jump_code=64 clkbuf_jump=0 clkbuf_dead_code=-1
* output ramp, in volts of the integrator (1 mV/ps)
.param clkbuf_ramp=0.01

.subckt clkbuf in out outc trim5 trim4 trim3 trim2 trim1 trim0 vdd vss jump_code={clkbuf_jump_code} jump={clkbuf_jump}
* trim code and delay threshold
Bcode code vss V = 32*(v(trim5) > v(vdd)/2) + 16*(v(trim4) > v(vdd)/2) + 8*(v(trim3) > v(vdd)/2)
+ + 4*(v(trim2) > v(vdd)/2) + 2*(v(trim1) > v(vdd)/2) + (v(trim0) > v(vdd)/2)
Bdelay delay vss V = 1e9*(clkbuf_base + clkbuf_unit*v(code) + jump*(v(code) > jump_code - 0.5))
Balive alive vss V = abs(v(code) - clkbuf_dead_code) > 0.5

* The input weight ramps linearly over +-0.1 V, so each integrator starts at the input's mid crossing.
* limit() returns wrong values in these B sources without an error, so clamps use min(max()).
Bhigh high vss V = min(max((v(in) - v(vdd)/2)/0.2 + 0.5, 0), 1)

* integrators at 1 mV/ps, one for each input level
Brise vss rise I = v(high)*1m*min(max((0.45 - v(rise))/0.01, 0), 1) - (1 - v(high))*v(rise)/10
Crise rise vss 1p
Rrise rise vss 1g
Bfall vss fall I = (1 - v(high))*1m*min(max((0.45 - v(fall))/0.01, 0), 1) - v(high)*v(fall)/10
Cfall fall vss 1p
Rfall fall vss 1g

* outputs cross mid-supply when the running integrator reaches the delay
Bout out vss V = v(alive)*v(vdd)*(v(high)*min(max((v(rise) - v(delay))/clkbuf_ramp + 0.5, 0), 1)
+ + (1 - v(high))*(1 - min(max((v(fall) - v(delay))/clkbuf_ramp + 0.5, 0), 1)))
Boutc outc vss V = v(out)
.ends
