Logic flow
==========

The logic goes through the stock OpenROAD-flow-scripts for sky130hd, from ``flow/run_flow.sh``
(the sign-off bench ``flow``, or ``make flow`` into build/flow). The top is
``spindle_logic_out``: spindle_logic with its 17-flop half-word output register, which the
transistor lane models with kit flops in outreg. Yosys reads the SystemVerilog with read_slang.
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

Results
-------

=========================================  ==========  ==========
Figure (flow bench)                        slow        fast
=========================================  ==========  ==========
setup slack (ns)                           +0.178      +0.880
hold slack (ns)                            +0.264      +0.134
latest arrival of hw and run (ns)          0.936       0.320
clock insertion, output register (ns)      0.001       0.001
clock insertion, other flops, latest (ns)  1.202       0.502
=========================================  ==========  ==========

The routed block has 2919 cells and no detailed-route violation, and every flow row is met. The
flow took 1117 s of wall time and 1654 CPU s on two cores (sign-off run of CI).

The logic's wait counters, watchdog and calibration arithmetic were first written as 12-bit
adds and compares in one cycle, which take about 7 ns at ss_100C_1v60 (setup slack -3.58 ns).
The waits and the watchdog now count down with zero flags, the calibration's mean and range
checks run one bit a cycle, and the codes, status and read data come straight from flops
(doc/logic.rst, doc/failures.rst).
