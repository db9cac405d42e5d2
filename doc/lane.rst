The lane
========

A half-word ``hw[15:0]`` leaves the logic's output register on every CKLD edge (250 MHz) and
reaches the pad as 16 bits at 4 Gb/s, bit 0 first. ser16to8 captures it on CK500 and hands out
two bytes, ser8to4 turns each byte into two nibbles on four 1 Gb/s lanes, and the retimer
re-times the lanes onto the quarter-rate phases as main, pre and post lanes. Three CML 4:1
multiplexers turn the lanes into full-rate main, pre and post streams, and the driver sums their
currents into 47 ohm poly loads at the pads, with the pre and post taps of opposite sign to the
main tap. The pre and post multiplexers are mux4 scaled to their driver pairs (see "Pre and post
multiplexers" below).

Blocks
------

Buses expand MSB first in the netlists (``trim[5:0]`` is ``trim[5] ... trim[0]``).

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Block
     - Ports
     - Function
   * - outreg
     - d[15:0] run_d ckld hw[15:0] run vddl vss
     - the logic's output register: 17 sky130_fd_sc_hd__dfxtp_1 flops on CKLD, on their own
       supply
   * - clkquad
     - ck0 ck90 ck180 ck270 trim90[5:0] trim270[5:0] ckm0 ckm90 ckm180 ckm270 ck0i ck90i
       ck180i ck270i vdd vss
     - the four phase buffers, their trim wiring (CK90 and CK270 trimmed, CK0 and CK180 tied
       at code 32) and the wire loads of both clock trees: 30 fF a phase to the multiplexers,
       15 fF a phase to div2 and the retimer. tx_lane, the trim deck and the skew bench's
       clock path all place this level.
   * - clkbuf
     - in out outc trim[5:0] vdd vss
     - CMOS buffer for one phase: a first stage whose inner node carries a 6-bit binary
       switched MOS load (code 0 earliest, 63 latest), then two output stages from that node,
       ``out`` to the three multiplexers and ``outc`` to div2 and the retimer. The CMOS loads
       differ by phase, and on a stage of their own they no longer skew the multiplexer clocks.
       Each trim bit reaches its switch gates through two inverters inside the cell, the last
       one unit per switch, so the delay of a code does not depend on what drives the pin.
   * - div2
     - ck180 ck270 ckld run ck500 ck500b s250 rst rst_n vdd vss
     - release on CKLD falling, CK180 rising, then CK270 falling. CK500 toggles on CK270
       rising and S250 on CK500 rising. C2MOS flops with lvt NMOS. rst and rst_n are the last
       release stage (r3) buffered for the serialiser's reset.
   * - ser16to8
     - hw[15:0] ck500 s250 rst rst_n byte[7:0] vdd vss
     - 16 capture flops (flop_capture) on CK500 rising, enabled by S250, and 8 byte flops
       (flop_output) on CK500 falling, each with the 2:1 select by S250 at its input. Reset to
       0x5555 and 0x55.
   * - ser8to4
     - byte[7:0] ck500 ck500b lane[3:0] vdd vss
     - pass-gate 2:1 select: byte[3:0] while CK500 is low, byte[7:4] while it is high
   * - retimer
     - lane[3:0] ck0 ck90 ck180 ck270 main_p/n[3:0] pre_p/n[3:0] post_p/n[3:0] vdd vss
     - rank 1 on CK180, rank 2 on CK0 and CK90 (flop_retime, flop_retime_half), a latch open
       while CK90 is high for B3's pre lane (latch_pre), and a retime_driver for each output
       pair. Twin flops give complementary outputs.
   * - mux4
     - d_p[3:0] d_n[3:0] ck0 ck90 ck180 ck270 out_p out_n itail vdd vss
     - CML 4:1 with clock-up/clock-down stacking and local clock buffers, about 475 ohm poly
       loads, 2 mA tail
   * - mux4_pre, mux4_post
     - as mux4
     - mux4 at 1/4 (0.5 mA tail, 1.94 kohm loads) and 3/4 (1.5 mA, 646 ohm), generated from
       mux4 by ``xschem/scale_mux4.py``
   * - driver
     - main_p main_n pre_p pre_n post_p post_n pre[3:0] post[4:0] ibias padp padn vdd vss
     - lvt pairs into 47 ohm poly loads. Main 12 mA, post 0 to 9.3 mA in 0.3 mA steps and pre
       0 to 3 mA in 0.2 mA steps, mirrored from ibias. Post pair W 60, as dense as main.
   * - pad_esd
     - pad vdd vss
     - the kit's ESD diodes and a MIM capacitor, 200 fF at the pad (tt)
   * - bias
     - iref en tail_main tail_pre tail_post ibias vdd vss
     - IREF into the reference device (nfet 10/0.625, whose gate is ibias) through a replica
       of the driver's pairs, which holds its drain near the driver's common node, and three
       long-L tails for the multiplexers

Branch windows and lanes
------------------------

Each multiplexer branch conducts while both of its phases are high (the mux-side phases
``ckm0`` to ``ckm270``). The opening device sits at the top of the stack and the closing one at
the bottom.

=======  ===============  =======  =======================  ==========================
Branch   Gated by         Width    Stack (top over bottom)    Main, pre and post lanes
=======  ===============  =======  =======================  ==========================
B0       CK270 and CK0    W1       CK0 over CK270            r1_0, r1_1, r2_3
B1       CK0 and CK90     W2       CK90 over CK0             r1_1, r1_2, r1_0
B2       CK90 and CK180   W1       CK180 over CK90           r2_2, r2_3_early, r2_1
B3       CK180 and CK270  W2       CK270 over CK180          r2_3, l90_0, r2_2
=======  ===============  =======  =======================  ==========================

r1_k are the rank-1 flops on CK180. r2_1, r2_2 and r2_3_early are on CK0, r2_3 is on CK90, and
l90_0 is the latch on lane 0 that closes on CK90 falling. Bits 1 and 3 for the B2 window were
first launched on CK90, as the plan had them, but settled only 21 ps ahead of the window at ss,
so they moved to CK0.

Timeline
--------

Times are from the CKLD edge that launches a half-word H. For the first half-word of a plain
4 Gb/s word that is also the edge at which the logic takes the word (R16), so the lane's latency
counts from it. The clock edges are nominal (each block adds its own delay), and the two measured
times come from the lane bench at tt.

==========  ===================================================================
t (ns)      event
==========  ===================================================================
0           CKLD rises, outreg launches H
1.75        CK270 edge that clocks CK500 up. ser16to8 captures H on that CK500 edge
            (measured 2.005 ns after the CKLD edge), with S250 high before it.
2.75        CK500 falls and ser16to8 sends byte A (hw[7:0]), nibble A0 on the lanes
3.5         rank 1 samples A0 on CK180
4.0         B0 opens with bit 0
4.35        bit 0 crosses zero at the pad (measured 17.39 UI)
==========  ===================================================================

Flop cells
----------

The flops of ser16to8 and the retimer are leaf cells of their own, one for each size class that
the timing was built on, so every device keeps the width it had when the serialiser's blocks were
drawn flat. ``xschem/generate.py`` draws the cells and the three levels placed from them
(ser16to8, ser8to4 and the retimer), and each schematic says so. Inside a cell the stacks are
wired and only supplies and the cell's own pins are labels. On a level, labels are used only for
supplies, clocks (with the serialiser's reset) and bus bits. Each level's netlist holds its own
subcircuit alone, as clkquad's does, and signoff supplies the cells.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Cell
     - Ports
     - Circuit
   * - flop_capture
     - d en en_n ck set clr_n q vdd vss
     - TSPC on ck rising (clock gates 0.6, 0.5, 0.6 and 0.6 um) behind a recirculating enable
       mux, with a weak keeper (L = 1 um) on qb. set pulls qb low and clr_n pulls it high
       (minimum devices), while ck is held low.
   * - flop_output
     - d0 d1 sel sel_n ck set set_n clr q vdd vss
     - 2:1 select (d0 while sel is low) into a TSPC on ck rising with 1.26 and 1.5 um evaluate
       stacks and a 2/4 um output. set forces stage 1 low and stage 2 high, clr forces stage 2
       low, both while ck is held high.
   * - flop_retime
     - d ck qb vdd vss
     - the retimer's TSPC with stage 3 at 2.52 um, for flops that drive two output pairs
   * - flop_retime_half
     - d ck qb vdd vss
     - the same with stage 3 at 1.26 um, for one output pair
   * - latch_pre
     - d ck qb vdd vss
     - the B3 pre-lane latch, open while ck (CK90) is high
   * - retime_driver
     - in_p in_n out_p out_n vdd vss
     - 1.5/3.5 um inverters to the multiplexer and a 0.9/1.8 um cross-coupled pair

``python3 xschem/compare.py OLD NEW`` flattens ser16to8, ser8to4, the retimer and div2 in two
netlist folders and matches them device by device (model, W, L and what hangs on every net, with
the ports fixed by name). Against the flat netlists of ac571de, every block is the same circuit
once the reset devices are set aside: 56 in ser16to8 (28 on rst or rst_n, 28 tied off) and the
six of div2's reset buffer. The clock gate width in div2, ser16to8, ser8to4 and the retimer is
unchanged:

=======  ===========  ==========
Clock    Before (um)  After (um)
=======  ===========  ==========
CK0      28.68        28.68
CK90     15.76        15.76
CK180    38.24        38.24
CK270    25.50        25.50
CK500    78.22        78.22
CK500B   27.00        27.00
=======  ===========  ==========

The flop cells add no gate to any clock, so the clock level's CMOS side carries what it did. The
trim deck (which places div2 and the retimer) gives the same figures as at ac571de to the last
printed digit at tt, ss and ff (early_ps 33.09, 37.66 and 27.84, late_ps 31.34, 35.15 and 26.04,
max_step_ps 1.06, 1.26 and 0.91). ``make tables`` moved the committed skew tables by at most
0.04 ps a code at tt and ff and 0.40 ps at ss.

Pre and post multiplexers
-------------------------

The driver's pairs are W 80 (main), W 60 (post) and W 20 (pre), so the pre and post
multiplexers are mux4 scaled by 1/4 and 3/4: tail current, every width and the inverse of the
load resistance together. The swing and, to first order, every time constant inside the cell stay
those of mux4. ``xschem/scale_mux4.py`` writes ``mux4_pre`` and ``mux4_post`` from
``mux4.sch``, so a change to mux4 reaches them by rerunning it (``make`` does so when mux4.sch
changes). The loads are res_high_po_2p85 with their heads counted: L 15.77 gives 1942 ohm and
L 4.42 gives 646 ohm, against 485 ohm for mux4's L 3 (tt model, 25 C). ``tests/test_scaled_mux.py``
checks both netlists against mux4's device by device at their ratio.

Scaling alone does not line the taps up, because some capacitance does not scale. The lane's
15 fF on each multiplexer output and the driver's own gate wire are the same for every tap, and
mux4 is simulated as extracted with 26 fF of its own output wire and 15.7 fF on each local
clock net. The scaled cells are schematics, so they carry estimated wires: the clock nets get
mux4's extracted figure times the ratio, and the outputs are set as follows.

===========  ==============================================  ======================
Cell         Output                                          Local clock buffers
===========  ==============================================  ======================
mux4_pre     7 fF wire at most and a 4.5 fF MIM capacitor    3/4 of mux4's widths
mux4_post    26 fF wire and an 18 fF MIM capacitor           3/4 of mux4's widths
===========  ==============================================  ======================

The pre cell must be placed next to the driver's pre pair: each extra fF on its output delays the
pre tap by about 1.3 ps at tt. Its buffers are drawn at 3/4 of mux4's widths rather than 1/4,
because the pre tap's delay against the main tap's then moves least between corners (3.6 ps,
against 6.4 ps at 1/2 and 6.2 ps at full width, model bench). A higher load resistance would
delay it as well, but it takes the pre tail's headroom at ss below 0.1 V.

The tap spacing is each tap's pad crossing less the main tap's, each timed from its own lane
change, in step runs where only the tap under test switches. The model bench prints it as
``tap_spacing_pre_ps`` and ``tap_spacing_post_ps``, and the project's rows hold each within
+-3 ps at every corner. In a step run the lane of the branch that closes at the tap's step comes
from a bench inverter 0.6 ns after the step time, midway between that branch's close and its next
opening. We do this because the retimer moves the post tap's B0 lane about 9 ps after B0's
closing switch gate crosses mid-supply at tt. In a 0000 to 1111 step that late lane happens to
carry the new bit and pulls the post step 16 to 18 ps early, while in data it carries an unrelated
bit, so it is a data-dependent error of the retimer and the multiplexer's handoff, not a tap
delay.

Tap spacing from the model bench in sign-off run S4 (schematic, mux4 extracted), with the
driver's post pair at W 60 and 9.3 mA full scale, in ps:

=============  ===========  ==========  ===========
Corner         main         pre         post
=============  ===========  ==========  ===========
tt_25C_1v80    370.2        -2.42       +1.05
ss_105C_1v71   452.4        +1.68       +0.93
ff_n40C_1v89   301.4        -0.98       -1.82
=============  ===========  ==========  ===========

The main column is the main tap's pad crossing after its lane change, and the other two are
spacings. With the post pair at W 40 the post tap crossed 10.7 ps early at tt.

The scaled cells keep mux4's swing at their operating point (within 2 %, set by the bias tails),
but in the driver bench's runs of equal bits they come out lower, because the handoffs ripple
their outputs more than mux4's. The lowest figures are at -40 C (driver bench, this branch's
driver with the post pair at W 40):

=============  ==========  =========  ==========
Corner         main (V)    pre (V)    post (V)
=============  ==========  =========  ==========
tt_25C_1v80    0.926       0.844      0.853
ss_105C_1v71   0.986       0.907      0.903
ff_n40C_1v89   0.844       0.770      0.782
=============  ==========  =========  ==========

Every figure meets the 0.75 V floor of mux_pre_static_swing and mux_post_static_swing, with
20 mV to spare for pre at ff, so the pre load cannot be lowered to speed the pre tap up.

Known start
-----------

While run is low the serialiser holds a DC-balanced state, so the pad idles on 1010 until the
first data. The logic's idle outside data and calibration is 0x5555, the same pattern, so nothing
changes at the pad when the first captures after release load it. The lane bench runs below were
made with a logic that still sent zeros outside data: their pad carries 1010 until the first
capture after release and zeros from there to the data.

div2's last release stage (r3, after the CKLD-falling, CK180 and CK270 stages) drives a buffer of
its own: a minimum inverter (0.84/0.42 um, the only gate added to r3), then 2/1 um inverters for
``rst_n`` and ``rst``. r2 and r2b carry nothing new, so F3's sampling of r2b is as before. While
``rst`` is high, div2 holds CK500 low, CK500B high and S250 low, and:

* the capture flops hold 0x5555 (bit 0 = 1). Their clock is low, so stage 3 is off and only the
  weak keeper resists the reset device on qb.
* the byte flops hold 0x55. Their clock (CK500 inverted) is high, so stage 1's pull-up and
  stage 2's precharge are off, which are the only devices the reset devices would fight.
* ser8to4 passes byte[3:0] = 1, 0, 1, 0 statically to the lanes, and the retimer, whose clocks
  run, carries them to the three multiplexers: B0 and B2 send ones.

``rst`` falls with r3, before CK500's first rise (``reset_lead_ns`` in r4, table below). That
first rise finds S250 low, so the capture flops reload their own reset state, and the byte flops'
first edge (CK500 falling, one nanosecond later) loads capture[15:8] = 0x55. The first captured
half-word follows two nanoseconds later, as before.

r4 (bench/r4_div2.sp, schematic) places outreg, div2, ser16to8 and ser8to4 with the reset wired
and 10 fF on each reset net. Each figure is the worst of CKLD skew -150, 0 and +150 ps at -40 and
105 C. ``f3_margin_ps`` is the time from r2b's fall to the CK270 fall that closes F3's master.

==================================  =============  =============  =============
Figure                              tt             ss             ff
==================================  =============  =============  =============
ck500_lag_ns before (ac571de)       0.244-0.262    0.306-0.319    0.198-0.217
ck500_lag_ns after                  0.244-0.261    0.306-0.319    0.198-0.218
s250_lag_ns before (ac571de)        0.347-0.367    0.438-0.456    0.275-0.304
s250_lag_ns after                   0.344-0.367    0.434-0.452    0.277-0.304
largest change of a lag (ps)        3.1            3.7            2.6
f3_margin_ps                        650-651        591-596        684-689
reset_lead_ns                       0.224-0.231    0.151          0.269-0.275
==================================  =============  =============  =============

The lags move by less than 4 ps at any point, and F3 keeps at least 591 ps for r2b. ``rst``
releases 0.15 ns (ss) to 0.28 ns (ff) ahead of CK500's first rise, 1.15 ns ahead of the byte flops'
first edge and 2.15 ns ahead of the first capture of a half-word.

The reset idle deck (``bench/reset_idle.sp``, run by hand with
``signoff sim bench/reset_idle.toml idle --corner C``) places the whole lane as r1 does, with the
bias enabled from the start, sends 0x5555 until the 12 ns CKLD edge and 0x00FF and 0xFF00 from the
16 ns edge, whose bit 0 starts a run of eight ones. ``bench/idle.py`` reads the pad and gives the
time from which it alternates without a break (``idle_start_ns``, the clocks start at 0) and the
first data bit's crossing after its launch edge (``idle_end_ui``).

=======  =============  ===========  =========  ===============  ===============
Corner   idle_start_ns  idle_end_ui  idle_bits  idle_gap_min_ps  idle_gap_max_ps
=======  =============  ===========  =========  ===============  ===============
tt       3.61           17.04        67         232              272
ss       3.70           17.23        67         228              273
ff       3.55           16.85        67         236              267
=======  =============  ===========  =========  ===============  ===============

In this deck run is already low through div2 at the operating point, so the reset holds from the
start, and the pad alternates as soon as the retimer's first clock edges have carried the lanes to
the multiplexers. From there to the first data bit every bit is one UI wide within 23 ps, and the
first data bit leaves 16.9 to 17.2 UI after its launch edge, about where the lane bench's latency
puts it. A part that powers up with run high holds its power-up pattern until run low has passed
div2's three release stages, about two CKLD periods.

The trim bench
--------------

``bench/trim.sp`` measures the CK90 and CK270 shifts of all 64 trim codes at the multiplexer side
with clkquad's real next stages in place: mux4 (extracted), mux4_pre and mux4_post with the bias,
driver, pads and 100 ohm load, the retimer on static lanes and div2 running. Each trim90 and
trim270 bit is driven as the routed logic drives it, by a sky130_fd_sc_hd__buf_4 (the port buffer
that the flow places) with 10 fF of wire. The code steps inside one transient in Gray order, one
clock period a code, except that the first step of each block of eight, where bit 3, 4 or 5
changes, holds for two periods and is measured in the second. Each buffer's code changes while
its mid is low, so trim270 follows trim90 by half a period. The shift is the mean of the rise and
fall less those of the untrimmed CK0 (CK180 for CK270), and the deck reorders the shifts by code
before it prints ``early_ps``, ``late_ps``, ``max_step_ps``, ``monotonic``, ``inl_ps`` and
``mid_code_ps``, each the worse of the two buffers. ``inl_ps`` is the largest distance of any code
from the straight lines through codes 0 and 32 and through codes 32 and 63, which is what the skew
bench's straight-line table relies on. ``mid_code_ps`` is the shift at code 32, where the trimmed
buffers should match CK0 and CK180. At codes 0, 8, 24, 31, 32, 33, 40, 48, 56 and 63 the stepped
shifts agree with single-code runs from each code's own operating point within 0.13 ps at tt, ss
and ff (runs by hand on the cell of 7a5c30b). A run takes about 140 CPU seconds at tt with a 10 ps
step limit (on the machine of S6).

The lane bench
--------------

``bench/lane.py`` is one script for three signoff command benches, and each computes what it
needs at its corner (and quadrature case and mismatch sample) in its own run folder. Nothing
passes from one bench, point or sample to another: the skew, model and lane benches each run
their own detector and clock-path decks, and each bench's log lists the runs it made with their
CPU seconds. Within a bench the independent decks run side by side on threads: the detector and
the code-32 run (then the far-code run), and later the run at the loaded code with the three tap
steps. Every ngspice run of every bench goes through ``bench/spice.py``, which keeps the log,
reads the CPU seconds of that process alone and fails the run on a non-zero exit, a missing
output, or an error, ``Unable to open``, ``mismatched``, ``FATAL``, timestep or aborted line.

``skew`` calibrates the clock path on the model and measures it on transistors. It runs the
detector and two short runs of the clock path to the pad (``bench/clockpath.py``: clkquad,
div2, the retimer driving the three multiplexers, bias, driver, pads, channel and far-end load) on 1010 then
0101, at code 32 and at code 0 or 63. The retimer's four lanes come from CMOS inverters, which
move them midway between the CK180 edge that takes the old nibble and the CK90 edge that takes
lane 0 as the pre bit of B3, about where ser8to4 moves them, and the deck fails if either margin
falls below 100 ps. The lanes carry 1010 from time zero, so the channel holds no static level.
div2's outputs carry only their wire, because ser16to8 and ser8to4 are not placed, and nothing
there reaches the clock level's CMOS side through div2's own output inverters.
W2-W1 is the mean width of the B1 and B3 bits less that of the B0 and B2 bits, averaged over the
1010 and 0101 parts. The model's table is W2-W1 on the straight line through the code-32 and
far-code runs. The trim is that straight to within ``inl_ps`` (trim bench), a fraction of a ps,
and after code 32 the search only visits codes on the null's side, between those two runs.
dcd_detect gives the detector's offset, settling time and
noise (``bench/detector.py``), and the gain follows from the run's pad swing. The logic's
skew_cal then runs in Icarus on that table (``tb/skew_loop.sv``), and a last clock-path run at
the code it loaded gives ``after_ps``. ``before_ps`` is the code-32 run.

``model`` runs the skew steps at quad 0, then three runs at the code found in which the lanes
step from 0000 to 1111, with FFE off, with post at code 31 and with pre at code 15, each with
12.5 ns of pad record after the step because the far end settles slowly through the channel's
skin loss. The retimer takes all three taps from the same lanes, so in each run the multiplexers
of the other two taps hold the old bits from bench inverters, and only the tap under test moves
the pad. Each step is timed from its own lane change, one UI after the main tap's for post and
one UI before for pre. Each record starts 1.5 ns before B0 opens, once the pad has settled from the retimer's start-up,
and its level is taken from before the lanes move, because the retimer's outputs kick the pad
while the old nibble still leaves. The far-end step of each tap is
computed from its pad step through the channel's ABCD, and the edge offsets of the four branches
come from the last 1010/0101 run. Training then picks the FFE codes that maximise the
statistical eye width at 1e-12 (an estimate with 2 ps rms random jitter and 1 mV rms noise),
at 4 Gb/s and then at 2 and 1 Gb/s (see "The model at 2 and 1 Gb/s" below).

``lane`` runs the model steps and then the whole transistor lane. The deck is
``bench/lane.sp``, a plain ngspice deck that takes everything that changes from run to run from
``lane_setup.spice``, which the bench writes into the run folder: signoff's header (models and
corner) and cell netlist, the lane's top (``build/netlist/tx_lane.spice``, or its copy with
supply ammeters), the channel (``build/channel/channel.spice``, generated by
``model/channel.py``), the logic's plusargs with the codes and the rate, the operating-point
options, and the ``.tran`` line with the stop time. The far end has 200 fF at each pad and a 100 ohm differential termination. The clocks (CK0
to CK270 at 1 GHz, CKLD at 250 MHz rising with CK0 at t = 0) come from 50 ohm sources with 50 ps
20-80 % edges, and IREF is 100 uA through 50 ohm. spindle_logic runs in Icarus through ngspice's
d_cosim (``tb/lane_cosim.sv``), which writes its registers for the bring-up that skips
calibration with the trim and FFE codes the model bench steps found. Every output of the logic
reaches the lane through a bridge, ``bias_en`` included, so the lane's bias starts when the
logic enables it.

The bias block kicks its two diode lines for about 12 ns after ``bias_en`` rises, and on their
own the tails then come within 1 % of their current 15 to 19 ns after ``bias_en``, against 41 to
51 ns with the 100 uA reference alone charging the gates of the driver's mirrors. The bias is
therefore settled before the register writes end, and the deck writes the shortest bias wait,
one CKLD cycle (``+bias_settle=1``). The reset is released at 2 ns, ``bias_en`` rises after the
CONTROL write at 12 ns, SETTLE and CODES follow at 16 and 20 ns, ``run_d`` rises at 24 ns, the
divider captures an idle word (0x5555, 1010 at the pad) that flushes the chain, and the logic
takes the first PRBS7 word at 40 ns, where the output register launches its low half. The bench
checks the codes on the logic's pins at that edge and prints the time each tail takes to come
within 1 % of its final current (``bias_main_settle_ns``, ``bias_pre_settle_ns``,
``bias_post_settle_ns``, read on a running mean over one CKLD period). The FFE codes reach the
driver at 32.5 ns, and ibias steps up by about 35 mV at tt as its unit mirrors switch on. The
reference brings it back with its own time constant of about 6 ns, so the tail settling that the
lane prints ends with that step rather than with the bias start-up.

The bench first checks that outreg launched PRBS7 from the expected edge, with the idle word
0x5555 before. Then it measures:

==================  ==========================================================================
Figure              Definition
==================  ==========================================================================
bit_errors          the 128 bits after the preamble, decided at the far end (differential
                    voltage above zero at the eye centre) against those sent; the start is
                    aligned by correlating the far-end voltage with the NRZ waveform of the
                    bits sent
bits_compared       128
eye_height_mv       smallest one minus largest zero at the eye centre over the same bits
eye_width_ui        width of the open region of the eye around its centre
latency_ui          CKLD rising edge at the output register's clock pin that took the first
                    PRBS7 word to the first data bit's zero crossing at the pad (Latency, below)
preamble_*          residual of the pre-data pattern at the first compared bit and the
                    preamble it needs (Preamble and operating point, below)
energy_pj_bit       mean power of the lane's vdd supply over 32 ns of PRBS7, divided by 4 Gb/s.
                    The logic's output register has its own supply and is left out, the clock
                    buffers are in. IREF comes from a separate bench supply.
margin_*_ps         worst setup and hold of each handoff over the run (table below)
==================  ==========================================================================

It also prints ``model_height_err_pct`` and ``model_width_err_pct``, the model's eye of the same
bits at the same codes, measured by the same code, against the transistors'; and
``lane_cpu_s_per_bit``, the lane transient's CPU seconds over the PRBS bits sent (in 4 Gb/s
bits).

The measurements are in ``bench/measure.py``, with tests on signals of known answer in
``tests/test_measure.py``.

The lane transient writes its pulse times to 12 digits, uses KLU, a 20 ps step limit and
``xtrtol=7``. With five-digit times, edges that coincide landed femtoseconds apart and ngspice
crawled through each pair, which made most of the cost (doc/failures.rst, Lane bench CPU).

Latency
-------

The latency row counts from the CKLD edge at which the logic takes the first data word. The
logic marks that edge with ``data_take``, high through each CKLD cycle whose closing edge takes
a data word, and ``tb/lane_cosim.sv`` brings it out as a third d_cosim port (the first two are
full at 17 and 22 bits, and a port over 32 bits stalls d_cosim) to the deck's ``data_take``
node. ``measure.take_latency`` takes the first CKLD rising edge at the output register's clock
pin that finds the strobe high, and checks that the output register launches the first data
half-word on that edge: outreg holds another word up to the edge, the first data half-word 1 ns
after it, and no output bit moves later in that cycle. A plain 4 Gb/s word must leave on the edge
that takes it, a word on the held path (the modes) one edge later, so a launch one edge late
fails the run.

The pad idles on 1010 up to the first data bit, so the first upward crossing after the take edge
belongs to the idle pattern. The bench therefore aligns the pad's differential voltage with 16
idle bits followed by the data, as it aligns the far end, requires every one of those bits to
read back at the pad's bit centres, and takes the crossing at the start of the first data bit's
slot. PRBS7 starts with a one after the idle's last zero, so this is a rising crossing, and a pad
of the wrong sign fails.

With the word port's direct path the edge that takes the word is the edge that launches its low
half-word, so the figure is close to the one the lane measured from the launch edge before
(17.41 UI at tt). Before the direct path the word was taken one load cycle ahead of its launch,
and counted from that edge the latency was 16 UI longer (R16).

=============  ============  ================================================================
Corner         latency_ui    Run
=============  ============  ================================================================
tt_25C_1v80    17.419        lane bench, schematic with mux4 extracted, sign-off run S2
ss_105C_1v71   17.720        the same
ff_n40C_1v89   17.159        the same
=============  ============  ================================================================

In every run the take strobe found the first data word taken on the CKLD edge at 40.04 ns, and
outreg launched its first half-word on that edge.

Preamble and operating point
----------------------------

Before the divider runs, the pad carries whatever the serialiser holds, and the channel's skin
loss has a long tail: a level held at the pad and then removed still leaves 13 % of itself at the
far end 30 ns later. The lane therefore sends a preamble of data bits ahead of the 128 it
compares. The bench works out how much of each compared bit comes from what went before the data.
It cuts the pad's differential voltage at the first data bit's crossing, takes the part before
through the model's channel from the operating point on, and divides the far-end voltage this
leaves at each bit centre by the cursor, half the far-end peak of one isolated bit at the trained
codes. ``preamble_residual_pct`` is that figure at the first compared bit, and
``preamble_needed_bits`` the fewest data bits after which it stays within 1 % to the end of the
run. This counts the idle pattern, the start-up and the level held at the operating point, not a
single sample of the pulse response's tail.

``make lane-op`` runs the lane bench at ss with ``SPINDLE_LANE_START=1``. After the model steps
it runs three transients: the sign-off lane (direct Newton with 400 steps and no gmin steps, so
ngspice goes on to source stepping where Newton alone fails), the same from ngspice's default
operating point (100 Newton steps, then gmin stepping), and the sign-off lane with a preamble 32
bits longer. The bench reads each log to confirm which method ran, and fails unless both eyes
agree with the first within 1 % in height and width and the longer preamble leaves the latency
unchanged. The target is not part of CI.

The preamble is 48 bits. At ss the pre-data pattern leaves -0.19 % of the cursor (87.6 mV) at
the 49th bit, and 10 bits would bring it within 1 % (at tt -0.46 %, and 25 bits, lane bench on
commit 3d8139f). The preamble is longer for another reason:
the multiplexers' tails run 3 to 4 % above their final current from 40 ns to about 52 ns, after
the FFE codes load, and an isolated bit after a long run barely crosses zero at the far end, so
its crossings move with that small change in swing. With 16 bits the eye width moved by 2.8 %
when the preamble grew by 32 bits (doc/failures.rst). Every run below is of ``make lane-op``,
lane bench at ss_105C_1v71 (schematic, mux4 extracted), codes pre 7, post 31, trim 32: the
first three on commit 95ca83f, before the serialiser reset, the next three on 9ecc635 and the
last two on 3d8139f. ``make lane-op`` run again on 818c810 (the code of sign-off run S2) gave
the last three rows to the printed digit.

==============================  ===============  ===============  ===============  ===========
Run                             eye (mV, UI)     latency (UI)     residual (%)     errors
==============================  ===============  ===============  ===============  ===========
before the serialiser reset
direct, preamble 16             148.02, 0.7630   17.716           -11.23           0
gmin stepping, preamble 16      151.04, 0.7683   17.725                            0
direct, preamble 48             148.39, 0.7902   17.716                            0
with the serialiser reset
direct, preamble 16             149.92, 0.7653   17.720           -0.73            0
gmin stepping, preamble 16      149.92, 0.7653   17.720                            0
direct, preamble 48             149.95, 0.7864   17.720           -0.19            0
gmin stepping, preamble 48      149.95, 0.7864   17.720                            0
direct, preamble 80             151.32, 0.7819   17.720                            0
==============================  ===============  ===============  ===============  ===========

Before the serialiser reset, the pad held -340 mV for 10 ns before the divider ran, and the
residual at the first compared bit was -11 % with any preamble the run could hold. The two
operating points then gave eyes 2.0 % apart and the check failed, as R21 found. With the reset
the two methods give the same eye to the last digit. In the sign-off run of the check (preamble
48), the gmin run's eye is 0.000 % from the direct one's, and the preamble of 80 bits moves the
height by 0.92 % and the width by 0.58 %, with the latency unchanged. At ss the direct method
converges without stepping, and the default one falls back to gmin stepping, whose dynamic
form fails there and whose true form completes. The three transients took 397, 465 and 429 CPU s
with other runs on the machine.

The lane at 2 Gb/s
------------------

``make lane-2g`` runs the lane bench at ss with ``SPINDLE_LANE_RATE=2``. lane_cosim then writes
MODE (address 6) with rate code 1 after the codes, before data mode starts, and the logic repeats
each bit twice in the half-word and takes a word every four CKLD cycles. Words in a mode go
through the held path, so the first half-word leaves one edge after the take edge, which the
latency check expects. The bench compares 128 bits of 500 ps after a preamble of the same
duration as at 4 Gb/s, measures the eye at 2 Gb/s and the energy per 2 Gb/s bit, and leaves out
the model's agreement, whose eye is at 4 Gb/s. The target is not part of CI.

The FFE codes are the model's 2 Gb/s training at the same corner (pre 15, post 31, both at the
top of their ranges). ``make lane-2g`` judges the bench's own checks and the bit errors, not
signoff's verdict, because the latency rows are for 4 Gb/s and miss here by the held path's load
cycle. Figures from ``make lane-2g``, lane bench at ss_105C_1v71 (schematic, mux4 extracted),
commit 98f3088, trim 32. Runs on commit 279e0e4 and on 818c810 (the code of sign-off run S2)
gave the same figures.

========================  ==================================================================
Figure                    2 Gb/s at ss
========================  ==================================================================
bit_errors                0 of 128 bits of 500 ps
eye_height_mv             97.72
eye_width_ui              0.9431 (of 500 ps, 472 ps)
latency_ui                33.742 (4 Gb/s UI, 16.02 UI more than at 4 Gb/s)
preamble                  24 bits, residual -0.21 % of the cursor (79.8 mV), 7 bits needed
energy_pj_bit             27.05 per 2 Gb/s bit
handoff margins           within 4.0 ps of the 4 Gb/s run at ss, smallest 175.5 ps
transient                 135.1 ns, 577 CPU s (1.90 CPU s per 4 Gb/s UI)
========================  ==================================================================

The eye is lower than at 4 Gb/s (149.95 mV) because the training puts width first, and full pre
and post codes sharpen the edges of a two-UI bit at the cost of its centre. The model gives
0.868 UI and 68.0 mV at ss for the same codes (statistical, at 1e-12).

Lane CPU
--------

The lane transient costs about 2.4 CPU s a bit, and the whole lane bench about 3.9, against an
aim of one. Two things set most of it, and neither is in the bench's hands. The start-up takes
40 ns of the 90.75 ns transient (the logic's reset synchroniser, three register writes, the bias
wait, the divider's release and the idle word that flushes the chain), and the calibration and
model runs ahead of the transient (skew decks, tap steps and training) take about 260 CPU s at
tt. Figures are from the lane bench at tt_25C_1v80 (schematic, mux4 extracted), with other runs
on the machine. Runs of the same deck differed by about 3 % in CPU time from one another.

=============================  ==========================  ==========================
Lane bench at tt               before (commit ac571de)     after (commit 3d8139f)
=============================  ==========================  ==========================
bits sent                      144                         176
transient stop (ns)            82.75                       90.75
transient (CPU s)              360.7                       426.1
transient, CPU s a bit         2.505                       2.421
whole bench (CPU s)            609.4                       688.3
=============================  ==========================  ==========================

The 32 bits added to the preamble cost about 8 ns of transient, and the bench now trains the FFE
at its own rate only, where ``model()`` trains at 4, 2 and 1 Gb/s unless told otherwise (25 to
31 CPU s). Two cuts were tried on the deck of the "before" run and not kept:

* A 30 ps step limit in place of 20 ps took 10 % fewer time points (5474 against 6086), and moved
  the eye by -0.5 % in height and -1.7 % in width and the latency by +0.009 UI. The run took 415
  CPU s against 361 with more load on the machine, so no saving showed.
* ``reltol=2e-3`` in place of 1e-3 saved under 1 % of the time points (6039), and moved the eye
  by +0.2 % in height and -0.5 % in width. It took 402 CPU s.

The saved vectors were left as they are, because the bench reads every one of them, and no run
was made without them.

No ideal element inside the IP
------------------------------

Before the deck is written, the bench reads signoff's cell netlist and the top netlist and
counts the devices of every subcircuit. Only the kit's devices (``sky130_fd_pr__*``), the kit's
standard cell inside outreg, subcircuit instances of the blocks and the estimated wire loads
(``CW*`` capacitors) are accepted. Any other element (a source, a controlled source, an ideal
switch, resistor, inductor, transmission line or XSPICE model) stops the bench. The census is
printed at the top of the bench's log, and ``tests/test_lane_bench.py`` plants each kind of
element and checks that it is refused. The sources, the d_cosim logic and its bridges, the
channel and the termination are the bench's, outside ``tx_lane``.

Handoff margins
---------------

Worst over the lane run, from the lane bench (schematic), in ps, before the serialiser's reset and
flop cells (sign-off run S1) and after them (lane bench at ac571de with this change, one run a
corner). Data edges are mid-supply crossings (zero crossings of p minus n for the retimer
outputs), clock edges those of the clkbuf outputs and CK500. No margin may fall below 80 ps.

==========================================  =========  ========  =========  ========  =========  ========
Handoff                                     tt before  tt after  ss before  ss after  ff before  ff after
==========================================  =========  ========  =========  ========  =========  ========
outreg to ser16to8 capture, setup           1641       1642      1597       1598      1653       1653
outreg to ser16to8 capture, hold            2244       2244      2273       2273      2236       2237
ser8to4 lanes to rank 1 (CK180), setup      367        362       257        251       454        450
ser8to4 lanes to rank 1 (CK180), hold       381        382       427        428       347        346
rank 1 to rank 2 (CK0, CK90), setup         342        342       288        288       376        375
rank 1 to rank 2 (CK0, CK90), hold          364        364       395        395       341        342
lane 0 to the B3 pre-lane latch, setup      629        623       520        515       712        706
lane 0 to the B3 pre-lane latch, hold       129        131       177        178       97         98
retimer outputs before their window opens   291        291       190        180       335        335
retimer outputs after their window closes   131        134       170        172       105        107
==========================================  =========  ========  =========  ========  =========  ========

The tightest margins are still at ff, where the fast flops give the least hold: 98 ps on the B3
pre-lane latch and 107 ps after a window closes. The flops keep their sizes and their clock loads,
and the margins move by at most 10 ps against S1 (190 to 180 ps before a window opens, ss). The
lane bench at ac571de without the reset, run at ss for this comparison, gives 184.0 ps before a
window opens, 254.2 ps of rank-1 setup and 518.1 ps of pre-lane setup. The reset itself therefore
moves these by 3.4 to 3.6 ps (the bits ahead of the data now start from 1010), and the rest came
with the changes between S1 (2e4a181) and ac571de. The same pair of ss runs moves the eye height
from 144.2 to 146.8 mV. Every other row of the lane holds at each corner: no bit errors, latency
17.42, 17.71 and 17.16 UI, eye height 138.1, 146.8 and 147.3 mV (tt, ss, ff).

The lane now also times the branch windows at each multiplexer's own switch gates, a local
buffer after the pins, since that is where the switches open and close. In sign-off run S4 the
worst lane changes 109.0, 145.0 and 86.6 ps after its window closes at the pins (tt, ss, ff),
but only -2.7, 3.8 and 2.2 ps after it at the gates: the post tap's B0 lane changes while the
closing switch still conducts. doc/failures.rst gives the fix that was tried and why it was not
kept.

The model at 2 and 1 Gb/s
-------------------------

At 2 and 1 Gb/s the logic repeats every bit 2 or 4 times in the half-word. The serialiser, the
multiplexers and the driver still run at 4 Gb/s, so the pre and post taps stay one 250 ps
window from the main tap, and the lanes change only where one bit ends and the next begins. A
bit starts in B0 or B2 at 2 Gb/s and in B0 at 1 Gb/s.

The statistical eye at these rates is built from the same far-end tap steps and edge offsets as
at 4 Gb/s (``StatisticalEye(steps, offsets, repeat=2)``, or ``repeat=4``, in
``model/stateye.py``). Each bit change moves all three taps, each at its own boundary with that
boundary's edge offset, and the recursion over the bits runs over those changes alone. The
phases scanned cover the whole bit, and the width is given in UI of the data rate (500 ps or
1 ns) and in ps. With ``repeat=1`` the eye is the 4 Gb/s eye of before, and
``tests/test_model_stateye.py`` holds it to the figures it gave then. The same tests check the
eye at 2 and 1 Gb/s against every bit pattern with edge offsets, against closed forms on a
lossless channel and on a linear edge, and on a step three windows long, whose eye is closed
at 4 Gb/s and opens at 2 Gb/s.

The model bench trains the FFE at 4, 2 and 1 Gb/s in one run, on the tap steps it has just
simulated, with the same coordinate ascent and score (width first, widths within 0.25 ps decided
by the height). ``rate_codes(found, gbps)`` in ``bench/lane.py`` returns the codes that a
``model()`` result trained at one rate, as ``{"pre": ..., "post": ...}``, for a lane run at that
rate. The figures at 4 Gb/s keep their names, and the bench adds:

=====================================  =========================================================
Figure                                 Definition
=====================================  =========================================================
stat_width_2g_ui, stat_width_1g_ui     statistical eye width in UI of the data rate (rows
                                       stat_eye_width_2g and stat_eye_width_1g, at least 0.15 UI)
stat_width_2g_ps, stat_width_1g_ps     the same width in ps
stat_height_2g_mv, stat_height_1g_mv   eye height at the eye centre
pre_code_2g, post_code_2g,             FFE codes trained at that rate
pre_code_1g, post_code_1g
=====================================  =========================================================

These figures come from ``signoff sim signoff/spindle_tx.toml model`` at each corner (schematic,
mux4 extracted), run by hand on commit 84ecf42 for tt and ss and on commit d76a328 for ff. The
4 Gb/s figures of these runs equal those of sign-off run S1.

======================================  ==================  ==================  ==================
Model bench                             tt_25C_1v80         ss_105C_1v71        ff_n40C_1v89
======================================  ==================  ==================  ==================
4 Gb/s: width (UI), height (mV)         0.635, 100.9        0.584, 107.8        0.639, 104.3
4 Gb/s: pre / post                      7 / 31              7 / 31              3 / 31
2 Gb/s: width (UI, ps), height (mV)     0.888, 444, 62.4    0.868, 434, 68.0    0.868, 434, 51.7
2 Gb/s: pre / post                      15 / 31             15 / 31             15 / 31
1 Gb/s: width (UI, ps), height (mV)     0.937, 937, 56.6    0.928, 928, 57.0    0.927, 927, 47.5
1 Gb/s: pre / post                      15 / 31             15 / 31             15 / 31
training CPU at 4, 2, 1 Gb/s (s)        31.9, 17.5, 12.0    33.1, 18.5, 12.5    24.7, 15.2, 9.7
======================================  ==================  ==================  ==================

At 2 and 1 Gb/s the width keeps growing up to full pre and post codes, because both taps
sharpen the edges of a long bit, while the height at its centre falls. At tt and 2 Gb/s, post 31
alone gives 0.802 UI and 116.9 mV, and adding pre 15 gives 0.888 UI and 62.4 mV. The score puts
width first, so the training ends at the top of both ranges at every corner. An eye at 2 and
1 Gb/s takes about 0.55 and 0.4 of the CPU time of a 4 Gb/s eye (fewer bit changes and branches
over a longer scan), and every training here took 78 eyes, so the two lower rates add 25 to
31 CPU s to a model run. The lane bench calls the same ``model()``, which trains at all three
rates unless it is given fewer (``rates=(4, 2)``, for example).
