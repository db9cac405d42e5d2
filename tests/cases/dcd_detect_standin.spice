* dcd_detect stand-in: ideal RC average, a preamplifier of gain 10 with a 1 ns pole, and a
* comparator that samples inp - inn + standin_offset about 200 ps after clk rises
.param standin_offset=0 standin_r1=20k standin_c1=200f standin_r2=50k standin_c2=1p
.param standin_resolve=300p

.subckt dcd_detect padp padn clk out vdd vss
r1p padp ap {standin_r1}
c1p ap vss {standin_c1}
r2p ap inp {standin_r2}
c2p inp vss {standin_c2}
r1n padn an {standin_r1}
c1n an vss {standin_c1}
r2n an inn {standin_r2}
c2n inn vss {standin_c2}

* preamplifier
bpp outp_src vss v = 1.2 + 5 * (v(inp) - v(inn))
bpn outn_src vss v = 1.2 - 5 * (v(inp) - v(inn))
rpp outp_src outp 1k
cpp outp vss 1p
rpn outn_src outn 1k
cpn outn vss 1p

* the devices the bench probes (d g s b)
xma1 vdd inp sa vss sky130_fd_pr__nfet_01v8 w=2 l=1
xma2 vdd inn sb vss sky130_fd_pr__nfet_01v8 w=2 l=1
rsa sa vss 50k
rsb sb vss 50k
xmi1 vdd outp si vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmi2 vdd outn sj vss sky130_fd_pr__nfet_01v8 w=2 l=1
rsi si vss 20k
rsj sj vss 20k
xml1 x vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xml2 y vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xmt td clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
rtd vdd td 100k

* comparator: tracks inp - inn + standin_offset from clk crossing vdd/2 until the same crossing
* 200 ps later, so that several time steps fall inside, then decides on the value held;
* x and y fall about 50 ps after clk
bdiff diff vss v = v(inp) - v(inn) + standin_offset
bcopy copy vss v = v(clk)
tdelay copy vss late vss z0=50 td=200p
rlate late vss 50
bsample sample vss v = (v(clk) > v(vdd) / 2 && v(late) < v(vdd) / 2) ? v(vdd) : 0
ssample diff held sample vss standin_switch
chold held vss 1f
* out sits mid-rail, as a latch still resolving, until standin_resolve after the clk edge
tresolve copy vss ready vss z0=50 td={standin_resolve}
rready ready vss 50
sresolve vdd resolved ready vss standin_switch
cresolved resolved vss 1f
rresolved resolved vss 1e12
bout out vss v = v(resolved) > v(vdd) / 2 ? (v(held) > 0 ? v(vdd) : 0) : v(vdd) / 2
rslow clk slow 5k
cslow slow vss 10f
bx x vss v = (v(slow) > v(vdd) / 2 && v(held) > 0) ? 0 : v(vdd)
by y vss v = (v(slow) > v(vdd) / 2 && v(held) <= 0) ? 0 : v(vdd)
.model standin_switch sw vt=0.9 vh=0.01 ron=10 roff=1e14
.ends dcd_detect
