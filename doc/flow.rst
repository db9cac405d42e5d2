Logic flow
==========

The logic goes through the stock OpenROAD-flow-scripts for sky130hd, from ``flow/run_flow.sh``
(the sign-off bench ``flow``, or ``make flow`` into build/flow). The top is
``spindle_logic_out``: spindle_logic with its 17-flop half-word output register, which the
transistor lane models with kit flops in outreg, and the word_clk flop beside it. Yosys reads the SystemVerilog with read_slang.
The flow repairs at the slow and the fast corner together (``CORNERS = slow fast``, with
sky130_fd_sc_hd ss_100C_1v60 and ff_n40C_1v95), and the script then times the routed design
at each corner alone, with its own Liberty, the flow's extracted parasitics, propagated clocks
and a 5 % derate on early and late paths.

Constraints
-----------

``flow/constraint.sdc`` holds CKLD at 4.0 ns. The half-word and run must reach the lane within
1.2 ns of the CKLD pin, which is written as an output delay of 2.8 ns. The output register is
taken off the balanced clock tree after CTS and clocked from the CKLD pin's net, as outreg is
in the lane (``flow/post_cts.tcl``). Through the tree its insertion at the slow corner alone
would use up the 1.2 ns. The codes into the lane are static while it runs and get the whole
period. cmp_out is read one cycle after the cmp_clk pulse ends, so paths from it get two
cycles. rst_n only reaches the reset synchroniser, so it gets a one-period bound and no hold
check. The CKLD, hw and run pins sit together on one edge of the block.

The user launches the word on word_clk, whose flop is moved to the CKLD pin's net with the
output register. The SDC declares word_clk a clock generated from ckld at its port and gives the
word 0.1 to 0.8 ns of input delay after it, the user's budget for its clock tree, flop and wire.
The low half of a plain 4 Gb/s word then goes from the port through the half-word select into
the output register on the next CKLD edge. The flow bench prints the word's setup and hold
slack and the arrival of word and word_clk at their ports, at each corner (doc/logic.rst).

Results
-------

=========================================  ==========  ==========
Figure (flow bench, sign-off run S2)       slow        fast
=========================================  ==========  ==========
setup slack (ns)                           +0.039      +0.875
hold slack (ns)                            +0.121      +0.093
latest arrival of hw and run (ns)          0.954       0.325
word to the output register, setup (ns)    +0.298      +2.352
word to the output register, hold (ns)     +0.682      +0.202
word_clk at its port (ns)                  1.042       0.373
word at its port, latest (ns)              1.842       1.173
clock insertion, output register (ns)      0.002       0.002
clock insertion, other flops, latest (ns)  1.207       0.515
=========================================  ==========  ==========

The routed block has 4764 cells, the modes and the margin scan included, and no detailed-route
violation, and every flow row is met. The worst setup path at slow runs from the generator's
register through the half-word select into the output register, because the register sits on
the clock tree and the output register on the CKLD pin. The flow took 1171 s of wall time and
2583 CPU s on four threads in S2 (3691 cells, 712 CPU s before the word port and the modes).

The logic's wait counters, watchdog and calibration arithmetic were first written as 12-bit
adds and compares in one cycle, which take about 7 ns at ss_100C_1v60 (setup slack -3.58 ns).
The waits and the watchdog now count down with zero flags, the calibration's mean and range
checks run one bit a cycle, and the codes, status and read data come straight from flops
(doc/logic.rst, doc/failures.rst).

Run time
--------

Nearly all of the flow's time goes to routing. The power grid has a met4 stripe every
13.57 um from the core's left edge. At 40 % utilization with the core on the die's edge, a VSS
stripe lay on the right edge beside the word pins. Fifteen violations were then left after the
fourth pass, ten of them met3 spacing between those pins and the stripe's via pads, and a
stubborn-tile pass took over three minutes to clear them. A core that fits exactly at 42 % kept
the stripe 7.5 um inside on that netlist, but the margin scan added about 770 cells, which
brought a stripe back to within 3 um of the edge, and the router again needed its stubborn-tile
pass. The floorplan now keeps 4 um between core and die (``CORE_MARGIN``), which holds the
pins clear of the last stripe whatever the cell area. A placement density of 0.45 spreads the
cells a little more, and the router then clears its violations in five passes in place of seven.

Pin access runs once before global routing and again in detailed routing, at about 250 CPU s
each (a third time after the diode). The count of 163 unique instances understates the work.
The router first checks the access points of about 1270 unique pins, then builds a pattern for
each unique instance, and then chooses patterns for about 1460 groups of abutting cells, which
grows with the whole instance count. ``-no_pin_access`` in ``DETAILED_ROUTE_ARGS`` would reuse
the access points stored by global routing, which give the same routes. We leave it out
because a diode added by the antenna repair then has no access point and the second routing
pass stops with DRT-0218.

About 45 % of pin access goes to glibc's malloc and free, so flow/run_flow.sh preloads jemalloc
when the machine has libjemalloc.so.2 (.ci/run installs libjemalloc2). Pin access on the CTS
database then took 246 in place of 371 CPU s on one thread, and the whole flow gave the same
routed database to the bit (doc/failures.rst, CI time after S2).

The flow and the timing step run with four threads, which leaves half of CI's eight cores to
the ngspice benches. The table gives runs of ``flow/run_flow.sh`` on this machine, the first
three on the netlist before the margin scan (2910 to 2924 cells), the last two on the netlist
with it (3691 cells). The runs from the third on shared the machine with other simulations, so
their wall times are only a guide.

======================================  ==========  =========  ==========================
Settings                                wall (s)    CPU (s)    routing passes
======================================  ==========  =========  ==========================
40 %, two threads (CI)                  1117        1654       stubborn-tile pass, 4.5 min
40 %, four threads                      716         1959       stubborn-tile pass, 3.2 min
42 %, four threads                      583         1540       clean after the fourth
42 %, four threads, margin scan         stopped                stubborn-tile pass
40 %, 4 um margin, margin scan          820         1931       clean after the sixth
as above, placement density 0.45        710         1603       clean after the fourth
35 %, 4 um margin, density 0.45         888         2326       stubborn-tile pass
chosen settings, machine idle           334         800        clean after the fourth
chosen settings, six busy loops beside  480         954        clean after the fourth
======================================  ==========  =========  ==========================

The last two rows are on the same netlist, with the same figures. The CPU time grows with the
load on the machine, so the CPU times in the table compare only runs under like loads. A run
with ``OMP_WAIT_POLICY=PASSIVE``, to keep the router's waiting threads from spinning, gave the
same figures, but the skew bench ran beside it and its times (733 s, 1063 CPU s) compare with
no other row; it was not kept.
