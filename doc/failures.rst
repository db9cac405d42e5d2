Design failures
===============

Each entry is a failure met while building spindle-tx, with its cause and the fix that was kept.

Channel
-------

Scaled ladder lost too little
   Scaling the ladder's L and C down to a tenth of the line's delay, with R and G kept, gave
   11.1 dB of loss at 2 GHz instead of 14.0 dB. This line's R is comparable to its wL, and the
   more so once L is cut to a tenth, so the loss no longer follows R/2Z0. Fix: the scaled values
   are only the starting point, and every ladder element is refined by least squares against
   the line's S21.

Fitting S21 alone spoiled the input match
   The first fit matched insertion loss but left the netlist's S11 near -9 dB, where the line's
   own S11 is -16 to -27 dB, which would change what the driver sees. Fix: the fit also matches
   S11 at the near end. S22's phase can't be matched with the T line at the far end, so it is
   left out. The insertion-loss error rose from 0.15 to 0.16 dB.

Logic and co-simulation
-----------------------

Unknown-bit check in Icarus
   Icarus 13's ``$isunknown`` reported unknown bits on some fully known concatenations. Fix: the
   testbench compares an XOR reduction with ``1'bx``.

Bracketed names on XSPICE vector ports
   ``hw_d[15]`` on a d_cosim or bridge vector port stops ngspice with "Arrays of arrays not
   allowed". Fix: the logic side of the lane deck uses plain names (``hw_d15``).

Missing .vvp passed silently
   With the compiled logic missing, ngspice still exits 0 and the logic outputs stay at zero.
   Its only signs are "Unable to open input file" and "mismatched XSPICE/co-simulator input
   counts". Fix: the lane bench and the co-simulation test treat both messages as a failed run.

Reset held from time zero
   The first testbench held reset low from t = 0, so the PRBS7 generator, clocked by
   ``word_clk``, never saw a reset edge and stayed unknown. Fix: reset is asserted at 0.5 ns in
   the testbench and the lane deck releases it at 6 ns, after one CKLD edge.

Wide co-simulation port stalled
   An Icarus port wider than 32 bits stops d_cosim at its first time step with no message. Fix:
   the lane's wrapper splits its outputs over a 17-bit and a 22-bit port.

A fatal stop in Icarus passed quietly
   When the co-simulated logic stops with ``$fatal`` (a missing plusarg), ngspice exits 0 and the
   outputs stay at zero. Fix: the lane bench treats ``FATAL`` in the log as a failed run.

String case and string ternary in Icarus
   A ``case`` on a string fails at run time and never matches, and a ternary of two
   ``$sformatf`` results gives an empty string. Fix: if/else chains.

Bit-serial PRBS was slow
   A bit-by-bit loop made the logic bench's data mode about five times slower. Fix: vector XORs
   of 6 bits (PRBS7) or 28 bits (PRBS31) a pass.

Short-wait case blind at the nominal null
   With the null at code 32, the first SAR trial is already right, so a detector wait of one
   time constant still gave the right code. Fix: the case runs at +15 ps of quadrature error.

Bias enable from the logic in the lane
   The bias block takes about 40 ns to reach its current after ``bias_en``, and the lane then
   gave 48 errors over 128 bits at tt. Fix: the lane deck holds ``en`` high from the start and
   only loads the logic's ``bias_en``, because the lane cannot afford the settling.

Driver and pad
--------------

Plain ESD diode models stalled the transient
   With ``diode_pd2nw_05v5`` and ``diode_pw2nd_05v5`` at micrometre areas, the model's series
   resistance scales down to picoohms. ngspice then stopped with "timestep too small" at
   unrelated nodes, even with DC inputs, and branch currents came out in 30 uA steps. Fix: the
   kit's ``_esd`` variants, which add 1.1 ohm in series.

Fixed-width resistor symbols ignore the multiplier
   The ``res_high_po_5p73`` subcircuit ignores ``m`` and ``mult`` in ngspice, so three in
   parallel still simulated as one (140 ohm). Fix: the generic ``res_high_po`` symbol with
   W = 5.73 and ``mult``, which multiplies as expected.

Off-side current from a reversed pair
   Comparing the grounded-gate state with the whole pair reversed read the main off current 3 %
   low against device probes, because the tail moves when the off device is removed. Fix: the
   off current is solved from both pad shifts through a 2x2 pad response taken with 100 uA draws.

Tap tails read low with the code switched off
   Taking a tap's tail as the drop in supply current with its code off read 1 to 1.5 % low,
   because the on-side pad rises and the other tails grow. Fix: the nominal tail is drawn from
   the pad while the code is off.

Six digits in ngspice's vector substitution
   ``$&vec`` keeps only six digits, and ``let`` vectors stay in the plot of the analysis that made
   them. Fix: ``$curplot`` is saved after each operating point and values are read as
   ``{$plot}.v(node)``.

Clock buffers and divider
-------------------------

TSPC flops glitched
   The first div2 used nine-transistor TSPC flops. With the output held high they put a 60 ps
   glitch on it at every clock edge, because the third stage raced the second stage's
   precharge. Fix: C2MOS master-slave flops.

Cross-fed twin flops locked up
   CK500 and CK500B come from twin flops on the same edge. Fed crosswise (one from ck500b, the
   other from ck500), the state with both outputs low is stable, and at ss one flop missed the
   first toggle so CK500 stopped. Fix: both flops take ck500, the second through a local
   inverter.

First toggle late at ss
   The gated master of the toggle flop, a three-PMOS stack, could not settle in the 0.25 ns left
   after the last release flop. Fix: the release flop delivers its complement directly and the
   pull-up stack is widened to 6 um.

Four-stage clock buffer too slow
   With 0.30 ns of buffer delay at ss, the first CK500 edge came 0.55 ns after its nominal
   point, past the 0.5 ns the R4 row allows. Fix: two stages (about 0.16 ns at ss), with the
   trim unit cells scaled to keep about 1.1 ps a code.

Condition in an ngspice control block skipped a check
   An ``if`` whose condition held ``{$plot}.vector`` references was not expanded and evaluated
   as false with only a warning, so the trim deck's first failure check never fired. Fix: the
   values are copied into the bookkeeping plot first, and figures are printed only when every
   check succeeds, so a failed evaluation voids the run.

Equal output stages made the CMOS clocks early
   With the CMOS-side stage of clkbuf the same size as the multiplexer side, ck0i to ck270i rose
   4 to 10 ps earlier than before, and the lane's margin after the branch window fell to 98.7 ps
   at ff. Fix: an 11.5 um PMOS on the CMOS side, which keeps its delay within 5 ps of the old
   buffer.

Three multiplexers in the trim deck
   Loading clkquad with three mux4 cost about 6 s a code. Fix: 16 fF a phase, which moves the
   CK90 shift by 0.1 ps against the three mux4 at tt, ss and ff.

Static start level in the clock-path deck
   The first W2-W1 runs read -6.7 ps with 12 ps between rising and falling crossings, because the
   channel held the start-up level and left 45 to 60 mV of offset that differed between the 1010
   and 0101 parts. Fix: B3's pair starts with both sides on so the pad starts at zero, and
   crossings are taken about each period's mid level.

Pattern change in the clock-path deck
   The double zero where 1010 turns into 0101, and the lane changes around it, moved nearby
   crossings by up to 13 ps. Fix: only grid points 0 to 6 and 12 to 16 are read.

Fixed pad latency
   A grid fixed 300 ps after the CK0 edge missed B0 at ss. Fix: the grid starts at the first
   rising pad crossing 150 to 600 ps after the edge.

Model checks at -40 C
   At ff and -40 C private decks stopped on a kit model check of nfet_01v8. Fix: they run with
   signoff's ``.spiceinit`` (``set ng_nomodcheck``), as signoff's own runs do.

Multiplexer and bias
--------------------

Slow clocks at the switch gates
   The first local clock buffers (0.84/1.26 um, then 3.36/5.04 um) gave about 200 ps edges at
   the clock switches, which load each phase with about 90 fF of gate. Fix: 18 um switches and
   larger buffers (1.5/3 um, then 6/12 um).

Short tail current
   An 8/1 pfet mirror needed 1.57 V at 100 uA, which pushed its copy into triode and left the
   tails at 1.61 mA. Fix: a 20/0.5 mirror and a ratio of 22.

Tail kick at start-up
   With every clock low at the operating point, the tail node sits at 0 V. Once switching
   starts it kicks the tail gate by 26 mV, which takes more than 20 ns to decay. Fix in the
   block benches: clocks start inside the B3 window. The lane starts its data well after the
   clocks, so it does not depend on this.

IREF headroom
   A 2/2 enable switch dropped 0.45 V through body effect, leaving 0.3 V for IREF at ss. Fix:
   a 4/8 switch.

Tail current dipped at every handoff
   With 18 um switches the tail node sat at the tail's vdsat at ss, and the current into the
   multiplexer's itail pin fell 30 % below its mean at every corner (schematic mux4 on the
   driver deck). Each branch dumps the charge of its pair node into the tail node as it opens,
   and the tail node must fall back while the closing branch turns off. Wider switches alone
   (W 30 or 36) gave the headroom but left the dip at 25 to 27 %. Fix: W 36 switches, W 20
   pairs with less charge on their common node, and tails built from a short unit (6.5/0.35,
   nf 2, so that each drain is shared) with about a third of the old drain capacitance.

Slow closing edge at the switch gates
   A second stage of 20/10 behind the old 3/1.5 first stage slowed both edges, so the closing
   gate fell 43 ps later at ss and the ss dip grew to 30 %. Equal rise and fall delays went
   the other way and left a gap at ff (47 % dip, gates crossing at 1.41 V). Fix: both stages
   larger (6/3, then 24/14), so the rise leads the fall by 5 to 11 ps and the fall comes no
   later than with the old buffers at every corner. The pin load doubles (9 um of gate, from
   4.5 um).

Larger tail unit for headroom
   A 18/0.5 tail unit gave 15 mV more headroom at ss but raised the ff dip to 19.4 %, and a
   6.5/0.35 unit with one finger raised the ss dip from 13.3 to 15.7 %. Fix: the 6.5/0.35 unit
   with two fingers, which still leaves 0.13 V of headroom at ss.

The drawn multiplexer's bench on the bias block
   The mux4 bench first placed the bias block itself as a schematic cell of the mux4
   configuration. signoff refuses every row of a drawn block's bench that simulates a cell with no
   layout ("bias has no layout yet; met on the schematic"), so the configuration could not sign
   off. Fix: the bench copies the bias block's main leg device for device (MR6 and MN6 to MN11),
   and tests/test_mux4_bench.py fails when the copy no longer matches the bias netlist. The driver
   deck still places the bias block itself and prints the same figures on its three tails.

Tail kick spiked the smaller tail gates
   With the tail units at 6.5/0.35 the tail gate line carries about 2 pF instead of 19 pF, and the
   tail kick's switch dumped its charge on it as the window closed: the tails overshot by 12, 18
   and 22 % (ss, tt, ff) for a few ns after en (bias block alone, tail drains held at 0.35 V).
   Halving the switch left 5 to 16 %. Fix: the tail kick is gone. The MN8 diode alone settles
   the tails to 1 % in 10 to 18 ns, and what overshoot is left (3 to 10 %) comes through the
   mirror from the ibias line.

Driver deck stopped under the HSPICE-compatible mode
   The driver deck's mid-scale codes first came from a zero-volt source in series with each
   MSB's source. Run by hand the deck passed, but signoff starts ngspice with ngbehavior=hsa, and
   there the first transient stopped at 5 fs ("trouble with node vpost_low#branch") at six of
   nine points. Fix: each group of low bits has a source of its own to ground.

Handoff dip of the extracted multiplexer in the driver deck (not fixed)
   In the driver deck the current at the main multiplexer's itail pin dips 25.9 % at
   ff_n40C_1v89 (pre 20.0 %), against 20 %, while the mux4 bench on the same extraction reads
   18.8 %. Three attempts:

   1. The sizing above (switches, pairs, tail unit, buffers), which brought the schematic cell
      to 13 % at ff.
   2. A higher clock crossing at ff, on the schematic cell in the ff driver deck: a second stage
      of 32/14 gave 15.5 %, 36/12 gave 18.8 % and a first-stage NMOS of 4 um with 32/14 gave
      24.2 %, all worse than the 13.4 % of the drawn sizes, and each pushed the closing edge later.
   3. The same deck with the schematic cell in place of the extraction: 13.4 % against 26.0 %.
      The extraction puts 6.0 fF between the itail rail and each branch's middle node and 0.87 fF
      to each buffered clock. A middle node moves about 1 V within some 20 ps as its closing switch
      turns off, which is about 0.3 mA through 6 fF, and the ammeter reads it with the switches'
      current.

   What is left lies in the drawing of the tail rail under the middle nodes. The rows
   mux_main_tail_dip and mux_pre_tail_dip stay open in signoff/pending.

Lane start at ff with the new bias
   In sign-off run S3 the lane at ff_n40C_1v89 stopped with "the pad does not carry the
   pattern: 16 of 80 bits differ", and the pre tap's step at ff drifted so that the model's far
   end missed the run's by 40 % of the swing (tap spacing -4.06 ps). Both decks' operating points
   had failed every stepping method, and ngspice's transient op started them from a state that
   had not settled. With the bias disabled at the start, the operating point needs more than
   Newton's steps. Fix: the clock-path decks keep gmin stepping ahead of source stepping, and the
   lane puts a 10 Gohm shunt on every node (0.2 nA at 1.8 V), with which dynamic gmin stepping
   converges. The pre step at ff then gives -0.98 ps of spacing and a far-end match of 0.14 %.

Far-end eye at ss below the word-path figure
   At ss the lane's far-end eye is 140.6 mV and 0.772 UI (S3), against 150.0 mV and 0.786 UI in S2.
   The trained codes changed from pre 7 and post 31 of 0.2 mA steps to pre 0 and post 21 of
   0.3 mA steps, and the model now expects a more open eye (126.0 mV at 1e-12 against 107.8 mV in
   S2), so the model's height is 13.4 % above the transistors' against 6.8 % in S2. The tap steps
   that the model trains on are now taken with the closing branch's lane held away from the
   handoff, which keeps the retimer's late lane change out of them, while the transistor lane
   still carries it: at the switch gates the worst lane changes 3.7 ps after its window closes
   at ss (lane bench), so part of the next bit leaks into the end of every B0 window of the post
   tap. This is the fault that a later retimer launch would repair (lanes changed while the
   closing switch still conducted, below). The tt eye rose from 141.0 to 174.1 mV.

Handoff dip of the scaled multiplexers (not fixed)
   The scaled cells' dip at ff follows the same settings that align their taps at the pad, and no
   setting tried met both (driver deck at ff_n40C_1v89, model bench for the spacing):

   1. Pre buffers at 1/2 of mux4's widths and a 5 % higher load: pre dip 20.05 %, but the pre tap
      5.7 ps late at ss.
   2. Pre buffers at 3/4 with a 4.5 fF MIM on each output: spacing within 2 ps at every corner,
      pre dip 29.0 % at ff and 21.5 % at tt. At full width the pre tap drifted 6.2 ps between
      corners.
   3. Post with a 24 fF MIM on each output: dip 19.2 %, then 18 fF to realign on the resized
      mux4: 23.5 %.

   The rows mux_pre_tail_dip and mux_post_tail_dip stay open in signoff/pending.

Lanes changed while the closing switch still conducted (not fixed)
   The lane bench timed the branch windows at mux4's clock pins, where the lanes changed 171.9
   (ss) and 107.4 ps (ff) after each window closed. The switches close a local buffer later
   (158 to 161 ps at ss and 103 ps at ff with the old buffers, 133 and 82 ps with the new), so at
   the switch gates the worst lane changed within a few ps of its window closing. The lane now
   prints the margins at each multiplexer's own gates beside the pin ones. A retime_driver with
   an inverter, a 4 um xhigh poly resistor and a second inverter ahead of its output stage moved
   every lane about 190 (ss) and 119 ps (ff) later and gave at least 112 ps on both sides of every
   window at the gates (copies of the r2 deck, old mux4 buffers). It was not kept: it adds about
   0.5 to 0.75 UI of latency, which takes ss over the 18 UI stretch, the r2 bench's B3 pre-lane
   row (windows from the retimer's own clocks) missed at ss with 2 errors, and at tt ngspice's
   operating point stopped on the resistor's body model ("out of range for ^"). A delay that
   tracks the local buffer without a resistor, and an r2 reference at the gates, are still to do.

Serialiser chain and retimer
----------------------------

First retimer output splitter latched up
   Each retimer output pair was first split from one flop's dynamic node with an inverter and
   an always-on pass gate, with a cross-coupled pair between the two split nodes. The pair
   overpowered the flop's last stage through the pass gate, so one side stuck (38 main-lane
   errors at tt), and the load pushed clock-to-Q to 250 ps. Fix: twin flops, one on each
   polarity, with the cross-coupled pair only at the outputs.

Bits 1 and 3 launched on CK90 were late for the B2 window
   Launched on CK90, bit 1 (post lane of B2) and bit 3 (pre lane of B2) settled only 21 ps
   before the B2 window opened at ss, and the r2 bench counted 13 pre-lane errors. Fix: r2_1
   and an early copy of bit 3 (r2_3_early) run on CK0. r2_3 stays on CK90 for main lane 3 and
   the post lane of B0.

Skew of the twin B3 pre-lane latches
   Data arriving while the CK90 latch was open went through an inverter on one side only,
   which gave 40 ps of p/n skew at ss. Fix: a matching always-on pass gate on the other side
   (23 ps).

Nibble A0 late at ss
   With a clocked-inverter ser8to4 and a 1.5/3 um CK500 inverter, nibble A0 started at 3.49 ns
   at ss, about 130 ps before CK180 samples it. Fix: a pass-gate ser8to4 and a 3/6 um inverter
   (A0 from 3.41 ns).

Benches
-------

R1 data sources drifted
   The PWL data sources of the r1 bench repeated from 1.95 ns, so their period was 8.1 ns and
   every repeat began with a 50 ps glitch. The figures were not affected up to 42 ns, but
   tests/test_decks.py caught it with a transparent output register: the capture setup read
   3.75 ns and the hold 0.05 ns. Fix: the repeat starts at 2.05 ns.

Duty-cycle detector
-------------------

Large StrongARM pair on the RC node
   A 24 to 40 um^2 input pair clocked straight off the averaging node pushed its drains above
   vdd on channel charge, and reset and latch mismatch still gave 2.3 to 3.2 mV of offset sigma.
   Fix: a static preamplifier (80/0.5 pair, 38 kohm loads) ahead of a small StrongARM, 0.90 mV
   sigma over 20 samples at tt.

SR latch load set the decision
   The NAND inputs on the StrongARM's outputs loaded them differently with the latch state, so
   the last decision moved the trip point by up to 20 mV. Fix: each output drives two inverters,
   the first tripping near 0.55 V, below the latch's metastable level.

No noise from the kit's poly resistors in .noise
   ngspice turns the xhigh_po body into a B source with no thermal noise, so ``.noise`` gave
   2.8 uV where kT/C is 64 uV. Fix: the RC network's noise is 4kT Re(Z) at the comparator input,
   integrated from an AC sweep.

Pattern start-up error
   A 1010 pattern started at an edge left 0.2 mV at the comparator input, decaying with the
   100 ns pole, which a short run reads as offset. Fix: the operating point is taken at the
   pattern's mean and the pattern starts where the slow average is already on its steady state.

Detector read before the logic reads it
   The first bench read ``out`` 3 ns after the cmp_clk edge, while the clock was still high, so at
   the crossed corners ss -40 C and ff 105 C 1.71 V it caught the SR latch mid-flip (1.17 V and
   1.07 V). Fix: ``out`` is read over the last nanosecond before the CKLD edge one cycle after the
   pulse, where the logic registers it, and must hold one logic level there.

Slow SR latch at ss and -40 C
   The kit nand2_1 latch left its metastable point with a 0.47 ns time constant at ss, -40 C and
   1.71 V, so a set cut short by the clock's reset (1.97 uV at the pads) left ``out`` at 0.69 to
   0.86 V through the logic's read. Fix: NAND gates of lvt devices, which resolve the same race
   within 1.2 ns of the reset.

Model
-----

Far-end tail wrapped
   A 64k-point transform wrapped the channel's microsecond skin-loss tail onto the start of the
   far-end record. Fix: the pad-to-far impulse response comes from a 2.1 us transform and is
   convolved with the pad's increments.

Far end through the scikit-rf line
   The far end through the scikit-rf line missed the netlist's far end in ngspice by up to 2.5 %
   of the peak on the cursors, the ladder fit's own error. Fix: the model uses the netlist's
   ladder and T line as its ABCD (0.02 % from ngspice), because that is what the transistors see.

Width moved with rounding noise
   On a 10 ps phase grid the error rate fell from 1e-6 to the rounding floor between neighbouring
   phases, so the width at 1e-12 moved by about 0.001 UI. Fix: phases are added where the rate
   leaves the resolved range.

Jitter interpolation too coarse
   With 4 ps of jitter the width came out 1.3 ps wider than the closed form on a linear edge.
   Fix: monotone cubic interpolation in Q, with extra phases wherever Q moves by more than 1.

Phase scan off a flat-topped pulse
   The phase scan was centred on the first sample at the main pulse's maximum. On a pulse with
   a flat top (a channel with no loss) that is the top's first sample, so half the eye fell
   outside the scan, and the width read 0.63 UI where 0.89 UI is right. Fix: the scan is centred
   on the middle of the samples at the maximum. The pulses of the real channel have a single
   maximum, so their eyes did not move.

Lane bench CPU
--------------

Clock edges a few femtoseconds apart
   The lane deck wrote its pulse times to five digits, so edges that coincide (CKLD, CK0, CK180)
   landed femtoseconds apart. After each breakpoint ngspice cut its step to a tenth of the gap and
   took about 17 steps to grow back, and 42 % of all steps were under 1 ps. Together with the
   Sparse solver and the trtol of 1 that ngspice forces with XSPICE devices, the lane took 8.7 to
   10.4 CPU s a bit. Fix: times to 12 digits, ``.option klu``, a 10 ps step limit and
   ``xtrtol=7``: 1.9 to 2.4 CPU s a bit, with the far-end eye height 0.30 % lower and no other
   figure moved by more than 0.9 ps or 0.01 %.

Detector offset search crashed ngspice
--------------------------------------

The offset search of dcd_detect crashed ngspice 45 with a segmentation fault in some runs
and not in others, depending only on the length of the environment (HOME) and of the include
paths. The search saved the StrongARM's gm as a device vector and cleared each probe's plot
with ``destroy all``. The gm is now saved only for the last run, which is never destroyed, and
the detector tests pass with 24 lengths of HOME.

Gate contacts of the clock switches on both sides
-------------------------------------------------

The kit's transistor generator puts the gate contacts of alternate fingers on the top and the
bottom when L is under 0.26 um. The clock switches then had gate contacts on the side away
from the clock channel, and a clock would have had to reach round the device. The generator's
alternation is turned off (``min_allc 0``) and the gaps between its poly and li pads are
filled, so each switch has one gate row facing the channel.

ck270 heavier than the other clocks
-----------------------------------

In the first drawing ck270_buf carried 0.24 fF more than the other buffered clocks, because its
wrap-round run to B0 and B3's riser passed closer to the right-hand supply spines than any
other clock wire came to a spine. The right-hand spines were moved 1.9 um out, which cut the
excess to 0.1 fF.

Multiplexer outputs five times heavier than estimated
-----------------------------------------------------

The schematic carried 5 fF of wire on each output. The extraction gives 25.9 fF, because the
drain fingers of the data pairs lie beside their source fingers (4 fF from each output to each
pair node). On the mux4 bench the clock-to-output delay grew by 24 to 30 ps and the swing of the
alternating pattern at ff fell from 0.775 V to 0.748 V, just under the architecture's 0.75 V.
W2-W1 did not move (under 0.1 ps), and the static swing, which keeps the driver's off devices
off, is unchanged. Not fixed: the lane's rows are judged on this extraction.

Supply ammeters stopped the lane at ss
--------------------------------------

To break the lane's energy down by block, the lane bench put a 0 V source between each block's
supply pin and vdd. At ss the transient then stopped at its first step ("timestep too small"
on a flop node of div2), while the same deck without the sources ran. The operating point of
the lane needs gmin and source stepping and ends in ngspice's transient operating point, and
the extra branches moved where it landed. The sign-off lane runs without the sources, and the
breakdown is a run of its own at tt (``make energy``).

CI time
-------

CI must fit in 30 minutes, reckoned as the sign-off run's CPU minutes over eight, plus its
longest run, plus build and tests. The sign-off run with the extracted multiplexer took about
180 CPU minutes, its longest run (the lane at ff) about 15, and build and tests 6, which
reckons to about 43 minutes. Three cuts were tried:

1. Tests run file by file in parallel (``make -j8 test``): 2.1 minutes of wall time in place
   of 5. Kept.
2. A 20 ps step limit on the clock-path tap-step runs: 36 CPU s less a lane or model run, with
   the tap steps within 0.1 mV and the statistical eye within 0.3 mV. Kept. The same limit on
   the alternating runs moved W2-W1 after calibration by 1 ps at tt, so they keep 10 ps.
3. A shorter bring-up in the lane (the first five CKLD edges 1 ns apart): the tt lane
   transient fell from 623 to 386 CPU s, but the eye moved by 7 % (155.2 to 165.7 mV at tt),
   because the channel's tail and the multiplexers' settling supply current carry the start-up
   into the measured bits. Not kept. Measuring the trim on the first clock edges instead of the
   second moved delays by up to 6 ps and was not kept either.

That left CI at 44 minutes of wall time (2645 s on a clean clone), so the runs were looked at
again, one deck at a time:

4. ngspice's operating point. With the default 100 Newton steps, the clock-path deck's
   operating point fell back to gmin stepping and took 2345 iterations, a third of the run.
   The lane's took 36 s. With ``itl1=400`` both converge directly (133 and 377 iterations).
   The clock-path figures come out identical, W2-W1 and every branch offset. At ff the
   direct solution never converges, even with 3000 steps, and ``gminsteps=0`` sends it to
   source stepping, which takes 4 s in place of gmin stepping's 16 s (45 s in the lane) with
   the same W2-W1. Kept.

   The lane's latches settle in other states, which the bring-up overwrites, and its eye at
   tt moved from 155.16 to 154.88 mV. At ss it moved from 129.0 to 138.2 mV and 0.791 to
   0.809 UI, with the latency 0.05 UI later. Step limits of 10 and 5 ps on the new start gave
   138.5 and 138.8 mV, so the step limit is not the cause. Before the divider is released the
   multiplexers cycle through whatever the serialiser latches powered up with, the pad
   carries that four-bit pattern for 24 ns, and the channel's long tail carries it into the
   first measured bits. The model's eye at ss is 143.4 mV, 3.7 % from the new figure and 10 %
   from the old one. The lane's eye therefore depends by a few percent on the power-up state
   at ss, which a longer bring-up would reduce at the cost of CPU time.
5. The r1, r2 and r4 decks had no step limit, so ngspice took the 2 ps print step as its
   limit (22,000 points for r1). A 10 ps limit with KLU took r1 from 862 to 165 s, r2 from
   86 to 40 s and r4 from 24 to 7 s, and moved every figure by 0.3 ps or less. Kept.
6. A 20 ps step limit on the lane transient: 6188 points in place of 10,445, and 359 CPU s in
   place of 456 at tt. The eye moved by 0.3 % (154.36 mV, 0.8449 UI), the latency by 0.01 UI
   and the energy by 0.02 %. Kept.
7. An 8 ps step limit on the trim deck saved 30 % of its time and moved no code of the
   transistor clkquad by more than 0.08 ps, but the deck's test with the behavioural clkbuf
   (a 20 ps jump at code 45) then read two codes 0.55 ps off, outside its 0.5 ps tolerance.
   Not kept.
8. Three ns of start-up in the clock-path deck cut to 2 ns gave 11 % fewer points with W2-W1
   within 0.06 ps; 1.5 ns broke the search for the B0 crossing. Not kept, for a small gain.
9. The tests spread test by test over eight cores with pytest-xdist: 2.6 minutes of wall time,
   most of it the lane co-simulation that one test module sets up. Kept.
10. The flow on four threads, and a floorplan that keeps the power grid's last met4 stripe
    off the pins. At 40 % utilization one stripe fell on the die's right edge, its via pads a
    track from the word pins, and detailed routing spent 4.5 minutes on its last 15
    violations. 42 % moved the stripe inside and the flow's wall time fell from 1117 to 583 s
    on the same netlist, but the margin scan's extra cells brought the stripe back. A 4 um
    margin between core and die holds for any cell area and is kept (doc/flow.rst). A
    placement density of 0.45 in place of 0.55 left 1620 violations after the first pass but
    cleared them in five passes in place of seven, 1603 CPU s in place of 1931. Kept. A core
    at 35 % utilization took 2326 CPU s and needed the stubborn-tile pass. Not kept.
11. The model bench runs its independent decks side by side: the trim deck with the code-32
    clock-path run, and the three tap-step runs together. Every deck is still one ngspice
    process on one thread, and its CPU time is read from its own rusage. Kept.

With these, ``.ci/run`` on a clean clone took 26.8 minutes of wall time (1605 s: build, tests
and the multiplexer's sign-off 2.9 minutes, the specification's runs 18.2, the faults 5.6),
and 156 CPU minutes for the whole run. The longest runs were the lane at ff (758 s) and the
flow (744 s). Reckoned the other way, about 136 sign-off CPU minutes over eight (17.0), plus
the longest run (12.6), plus build and tests (2.9), it comes to about 32 minutes. Two other
runs of the same benches, with the same figures, took 25.0 minutes (1499 s, 144 CPU minutes)
and 28.8 minutes (1728 s, 167 CPU minutes), so the wall time moves by a few minutes with how
the runs share the cores. The 30-minute aim holds on the measured wall time in all three runs
and only just, while the reckoning above lands between 29 and 34 minutes, so it is not met
with margin. The lane at ff and the flow finish last in every run.

The sign-off queues its runs in the order of the specification's rows, so the 19 skew runs
(three quadrature cases at each corner, and five mismatch samples at -15 and +15 ps at tt) come
before the model, lane and flow runs, and the lane runs started about five minutes in. Two more
cuts went to the three benches that calibrate before they measure:

12. The calibration's independent decks side by side: the trim deck, the detector and the
    code-32 run together, the far-code run as soon as the code-32 run has ended, and at the end
    the run at the loaded code together with the three tap steps. The decks are the same, and
    so is every figure. The detector's CPU time is now read from each ngspice process's own
    rusage, since the children's totals would count the runs beside it. Kept.
13. Runs kept within a sign-off run and shared by the skew, model and lane benches under a
    hash of all that decided them (65.6 CPU minutes against 106.5). Removed again: a bench must
    compute every figure it reports from its own runs, and the ff statistical eye of the model
    bench had come from the lane bench's process. The CPU is now cut in the decks instead
    (doc/lane.rst).

Reckoned as before from that run: 65.6 sign-off CPU minutes for spindle_tx and 0.9 for mux4
(20 s of wall time), over eight, is 8.3 minutes; the longest run 5.5; ``make -j8 all`` on a
fresh clone a few seconds and ``make -j8 test`` (452 tests) 66 s. That comes to about 15
minutes, against 29 to 34 before these two cuts.

``.ci/run`` on a clean clone with an empty HOME then took 11.6 minutes of wall time (696 s)
and 68.0 CPU minutes for the whole run (``time``, user and system), of which the 452 tests
take about 8. Both sign-off runs ended SIGNOFF PASS, with every value the same as in the
working-tree run above. The specification's
runs took 485 s and the faults 125 s; the longest runs were the flow (324 s) and the lane at ff
(272 s). Reckoned: about 60 sign-off CPU minutes over eight (7.5), plus the longest run (5.4),
plus build and tests (1.1), is about 14 minutes.

xschem under make -j
--------------------

Two clean-clone runs of ``.ci/run`` printed ``create_tmpdir(): failed to create
/tmp/xschem_web_...`` while ``make -j8 all`` netlisted the schematics. At start-up xschem makes a
download folder under a random name in its temporary folder, /tmp by default, and runs started
together picked the same name. The netlists were unaffected (the same as in the working tree
apart from their path comments), but a start-up step that fails is not left to chance: the
Makefile now gives each schematic its own ``XSCHEM_TMP_DIR`` under build/xschem_tmp, and the
one test that netlists a schematic its own. Three ``make -j8 netlist`` runs before the change
printed the line 3, 5 and 5 times; two after it, and the next ``.ci/run``, printed it none.

Logic setup at the slow corner, then hold
-----------------------------------------

The first flow run missed setup at the slow corner by 3.58 ns, with 162 failing endpoints: the
bring-up's wait compares (``count + 1 >= settle + settle/4 + 4``), the watchdog and the
calibration's state and code arithmetic were 12-bit adds and compares in one cycle, about 7 ns
at ss_100C_1v60, where one flop alone takes 1.2 ns from clock to output. Resizing, the
faster-adder swap and synthesis against the slow Liberty gained nothing. The waits and the
watchdog now count down with zero flags, the calibration's mean and range checks run one bit a
cycle, and the codes, status and read data come straight from flops. The lane's bring-up is
unchanged cycle for cycle at the logic's ports. The
second run missed setup by 0.106 ns, and the third met setup (+0.069 ns) but missed hold by
0.156 ns at the slow corner and 0.031 ns at the fast one. After further restructuring of the
same paths (doc/logic.rst gives the result), the fourth met every row (slow: setup +0.178 ns, hold +0.264 ns).

Benches on their real neighbours
--------------------------------

Every deck now drives its blocks from the blocks that drive them in the lane, or from CMOS
drivers through a real source impedance, and loads them with their real next stages. These
failures were met on the way.

Tap-off rows behind the multiplexers
   With the three extracted mux4 and the bias block's tails driving the driver (driver bench),
   post_tap_off read +0.110 dB at ss_105C_1v71 -40 C and -0.338 dB at 105 C, and pre_tap_off
   +0.110 and +0.114 dB at tt_25C_1v80 and +0.135 dB at ss -40 C, against +-0.1 dB. Before, with
   ideal gate drive, every figure was within 0.007 dB. Three things set the first bit of a run.
   While the common node climbs back after its crossing dip, its capacitance adds current. The
   same dip pulls the shared tail gate line 17 mV low through M7's drain-gate capacitance at ss
   105 C, where the tail also leaves saturation because the main multiplexer's rising output
   reaches only 1.48 of 1.71 V by the middle of the bit. The last bits of a run move because the
   lanes change at mid-bit and kick the on gate, and the common node follows. Three driver
   changes were tried, each at all six points, and none was kept:

   1. A wider main pair (W = 120 um) gave the tail its headroom and brought ss 105 C to -0.002
      dB, but lifted ss -40 C to 0.171 dB, sent pre_tap_off to -0.193 dB at ss 105 C and cut
      the main multiplexer's 1010 swing to 0.655 V.
   2. A 20 pF MOS capacitor on the tail gate line removed the dip and brought ss 105 C to -0.053
      dB. The recharge overshoot then set post_tap_off at 0.22 to 0.49 dB at four points.
   3. Pairing M7's fingers on shared drains halved the common node's junction and brought
      pre_tap_off to 0.087 dB at tt, but left 0.109 dB at ss -40 C, and post_tap_off fell to
      between -0.045 and -0.443 dB.

   Both rows stay in signoff/pending. What remains is the multiplexer's slow rise at ss and its
   mid-bit kicks, which belong to the multiplexer's tail and handoff (R17).

Weak trim drivers in the stepped trim deck
   The trim deck first drove each trim bit from a bench inverter of W = 1/0.5 um behind 1 kohm,
   and bit 5 fans out to 64 switch gates, so trim5 reached 1.6 V only 850 ps after a step at
   tt. A step from code 0 to 63 read 4.7 and 29.35 ps in its first two periods against 31.34 ps,
   and with three periods a code the deck ran 195 ns and over 1690 CPU s, past the 30-minute
   time-out. Fix: two-stage drivers about as strong as the logic's outputs through their bridge,
   the code changed while CK90's buffer holds mid low, one period a code in Gray order, and a
   second period for code 48, because bit 5's gate edge kicks mid by 0.15 V and at ss mid has not
   recovered by the CK90 fall (0.22 ps). The run is 68 ns and about 230 CPU s, and single-code
   runs agree within 0.08 ps. Against a 4 ps step limit, the 10 ps limit reads early_ps 0.15 ps
   and late_ps 0.08 ps low at tt, for 0.6 times the CPU. Kept.

A trim shape in every skew point
   The skew bench first built its table from a 7-code run of the same trim deck (code 32 and its
   one-bit neighbours, the rest by bit weights), which cost 179 to 212 CPU s a point at 25
   points in CI. The trim's shift lies within 0.15 to 0.34 ps of the straight lines through codes
   0, 32 and 63 (trim bench, inl_ps), so the skew bench now takes W2-W1 on the straight line
   through its own code-32 and far-code clock-path runs and runs no trim deck.

Retimer kick in the clock-path deck
   With the retimer driving the multiplexers, rank 1's update on CK180 kicks the pad by 45 to
   60 mV while B2 of the old nibble conducts (model bench, tt and ff). It moved the alternating
   crossings at grid points 6 to 11 by 2 to 15 ps, so W2-W1 is now read on points 0 to 5 and 12
   to 16. It also puts a precursor on the main tap's step, which the model now trains against:
   the pre code moved from 1 to 6 at tt and 8 at ss, and the statistical eye width from 0.71 to
   0.64 UI at tt. The retimer's rank-2 flops start part-way at the operating point, so the step
   records start 1.5 ns before B0 opens. At ff the far end was still creeping from that start
   when the lanes moved and crossed its midpoint twice, which stopped the model and lane benches.
   The run's far-end step is now a difference of levels, and the model takes the far end from the
   pad through the channel as before.

Bias enable from the logic in the lane
   With en driven by the logic's bias_en, the bias tails took 112 to 127 ns to come within 1 %
   of their current. In the lane the driver was still off at the first PRBS edge at 40 ns, and the
   latency read a noise crossing at 1.45 UI. MP5 and MN8 eight times larger brought the tails to
   37 to 45 ns, which made the lane wait 9 CKLD cycles and cost 3.8 CPU s a bit at tt. The rest
   was the 100 uA reference charging the 4 pF of the driver's mirror gates. For about 12 ns after
   en, each diode of the bias block now sits behind a switch, and the reference's shortfall is
   amplified into its gate line by a diode and follower pair. The tails settle in 15 to 19 ns
   with under 1 % overshoot at unchanged DC (supply current 12.6697 mA before and after), and the
   first half-word leaves at 40 ns again.

Review decks on the whole lane
   r1 and r4 first placed tx_lane whole behind inverter pairs of a logic flop's strength, which
   cost 248 to 377 CPU s a run for r1 and 56 to 166 s for r4 (1575 s for its 18 runs). r4 now
   places outreg, div2, ser16to8 and ser8to4, with inverter chains matched to clkquad's CMOS-side
   edges in place of clkquad, at 35 to 58 CPU s a run. Its lags agree with the whole-lane deck
   within 2 ps at tt and ss 105 C, read up to 7 ps higher at ss -40 C and up to 8 ps lower at ff,
   and keep at least 44 ps of margin in either deck. With real loads the ss S250 lag rose by 13 ps
   to 0.455 ns and the retimer's B3 pre-lane setup at ss fell from 248 to 178 ps (r2).

Beyond-reach cases on today's tables
   The logic bench's two beyond-reach cases moved the skew by a fixed +-80 ps. The tables remade
   from today's clock path (``make tables``, mux4 extracted) reach 88 to 96 ps, so +-80 ps fell
   inside the trim's reach and both cases failed. The cases now place the skew 10 ps past the
   table's own end on their side (+98 and -100 ps on the tt table).

CI time with the real neighbours
   ``.ci/run`` on a clean clone of 2e4a181 with an empty HOME (sign-off run S1 of the datasheet)
   took 32.0 minutes of wall time (1921 s) and 198.8 CPU minutes (``time``: user 195.7, system
   3.1), over the 150-minute budget and over the 180-minute ceiling that a two-core machine
   allows. The specification's runs took 1280 s, the faults 414 s and the 504 tests 168 s. The
   command benches report their own CPU: the lane 1867 s at three corners (its transient 455 s
   at ff), the skew bench 1726 s over 19 points, the flow 1629 s, the model bench 748 s, the
   detector 345 s and its offset samples 159 s. The decks print no CPU of their own. Measured
   alone while they were built, the trim deck takes about 230 s a run (six in CI with its
   fault), r4 about 43 s (18 runs), r1 250 to 380 s (two), r2 120 to 150 s (three) and the
   driver deck 52 to 71 s (six), about 59 CPU minutes together, against about 11 before. The
   flow's 1629 s was twice its 739 s of the earlier sign-off: OpenROAD's idle threads spin, and
   under CI's full load they spun against the ngspice runs.

   A second run on 85f6e25 set ``OMP_WAIT_POLICY=PASSIVE`` for the flow: the same figures, 1607
   CPU s for the flow against 1629, and 33.4 minutes (2006 s) and 204.7 CPU minutes for the whole
   run, so it was not kept. Both runs ended SIGNOFF PASS for mux4 and SIGNOFF OPEN for
   spindle_tx with only the two pending rows open. The CPU is still to be brought down; the
   largest shares are the lane and skew benches, the flow and the decks that now place the lane's
   blocks.

CI time cut in the flow, the driver deck and the calibrating benches
--------------------------------------------------------------------

S1 took 198.8 CPU minutes, and the 150-minute budget must also hold the FFE training at two
more rates, flop cells and a longer lane preamble. We looked at each run that the flow, the
driver deck, the detector and the three calibrating benches (skew, model, lane) make, measured
one bench at a time on a machine that other jobs were loading (load average 8 to 22), and kept
only what leaves the figures where they were.

Kept:

1. The flow's detailed route takes the pin access points that global routing found and stored
   (``-no_pin_access``). Rerun on S1's netlist from the same global route, it gave the same
   violations after every pass (1620, 714, 652, 97, 0), the same wire length (86,819 um) and
   via count (20,407) in 767 CPU s in place of 1077. The whole flow then gave every figure of
   the flow bench as before (setup +0.132 and +0.871 ns, hold +0.126 and +0.103 ns, hw_arrival
   0.980 ns, no route violation) in 1434 CPU s against 1673 for the unchanged flow, both
   measured here (S1: 1607).
2. ``.option klu`` in the driver deck. At tt_25C_1v80 and -40 C it took 55.3 CPU s against
   65.8 with Sparse, run side by side. Every printed figure is the same to ten digits except the
   off-side currents, which moved in their fifth digit (off_worst_pct 1.5528167e-7 to
   1.5528072e-7 %).
3. A run at a code that the skew step has already run is not run again. When the logic loads
   code 32 or the far code, the deck is exactly the one run before, so that run is the after
   run. In S1 this happened at ss_105C_1v71 with no quadrature error in the skew, model and lane
   benches (30.1, 26.6 and 25.3 CPU s) and in the fault run of the model bench.
4. The detector's trip-point deck keeps v(out) alone. Its 124 probes read exactly as before,
   in 115.4 CPU s against 121.7 at tt_25C_1v80 (dcd bench), within the noise of a loaded
   machine. The detector bench now lists each deck's CPU seconds in its log.

Tried and not kept:

5. One ngspice process for all clock-path runs of a bench, driven through ``ngspice -p``, with
   the trim sources altered between transients. The waveforms came out identical to separate
   runs, but with signoff's ``.spiceinit`` (``ngbehavior=hsa``) the deck is read in 3 s of a
   25 to 30 s run, so there was little to save. Without it the read takes 18 s, growing with
   the square of the device count.
6. ``bypass=1`` on the clock-path deck: 4110 Newton iterations in 27.4 CPU s against 4053 in
   31.8, but W2-W1 at code 32 (tt, quad +15 ps) moved from -35.334 to -35.200 ps, which can
   move the loaded code. ``abstol=1e-10``, ``abstol=1e-9`` and ``vntol=1e-5`` saved under 3 %.
7. A 2 ns start-up in place of 3 ns in the alternating runs: 956 points in place of 1078 and
   W2-W1 -35.301 ps in place of -35.334 ps at the same point. It was not run at ss or ff,
   where 1.5 ns had broken the B0 search before (item 8 of CI time), so it stays at 3 ns.
8. One placement site of padding each side of every cell: pin access fell from 329 to 194 CPU s,
   but the router left an antenna repair that needed a second detailed route, and the flow took
   1701 CPU s against 1673 with the slacks moved, so it was not kept.
9. Fewer flow threads: pin access took 285 CPU s on one thread and 280 on four, so the thread
   count does not set the flow's CPU time.
10. A global-route adjustment of 0.6 on met1 (0.2 on the other layers, as the platform sets),
    with item 1: met1 shorts after the first pass fell from 793 to 317, the passes read 1000,
    356, 305, 53 and 0 violations, and the flow took 1282 CPU s against 1434 with item 1 alone.
    Every flow row is still met (setup +0.172 and +0.873 ns, hold +0.240 and +0.125 ns,
    hw_arrival 0.958 ns), but the route and so the slacks are new, which is more than a
    numerical change, so it is left for a change of its own.

The model's training (78 eyes, 32.5 CPU s at tt) is already vectorised, and the lane
transient, the trim deck and the review decks are outside this change.

Together the kept items take about 8 CPU minutes off S1's total: about 290 s in the flow,
90 s in the driver deck's six runs, 110 s where S1 repeated a run at ss, and a few seconds in
the detector. That is well short of the 60 minutes the budget needs, because the calibrating
benches spend their time in transients whose length, step limit and tolerances set their
figures.

Serialiser reset and flop cells
-------------------------------

The clock path stopped on div2's new ports
   div2 gained ``rst`` and ``rst_n`` after ``s250``, and the first lane run stopped in its clock
   path run with ngspice's "incomplete or empty netlist": ``bench/clockpath.py`` writes div2's
   instance line itself, with the old nine nodes. Fix: that line names ``rst rst_n`` after
   ``s250``, as tx_lane, r2, r4 and the trim deck now do. The lane, skew and table runs of this
   change were made with that one line changed in place.

A deck's cell list names only what the deck places
   With the flop cells added to r4's cell list, signoff refused the bench ("the deck of bench r4
   does not instantiate flop_capture, flop_output"). The cells reach a deck through the library
   all the same. Fix: only the command benches, which place tx_lane through their own decks, list
   the flop cells.

Two devices of one name in the drawn retimer
   The first drawing of the retimer named the Q inverter of the CK90 latch ML90P/ML90N, the names
   of the latch's input inverter, and the netlist held both pairs under one name. The
   device-by-device comparison with the flat retimer did not see it, because it matches devices by
   what they connect. Fix: the Q inverters are named M...QP and M...QN, and a test reads every
   drawn netlist for a repeated device name.

Detector wait case on the idle 1010
   Once the logic idled on 1010 in place of zeros, the detector's average had settled on
   calibration's first pattern before the bring-up began. The logic bench's case with a detector
   wait of one tau then loaded the right code (21 against a null of 21.22) and failed, because it
   no longer showed that the bench models settling. The case now starts the detector's average
   from a pad that was held low, and the short waits spoil the code again (c1 32, code 27).

Lane start and latency
----------------------

The serialiser's power-up state reached the compared bits
   On the circuits before the serialiser reset, the lane's pad sat at -340 mV from 24 to 34 ns at
   tt, once the driver's tails were up and before the divider ran, because the serialiser's
   latches powered up holding zeros. The channel's skin-loss tail carried that level on: at ss
   the pre-data pattern left -11.2 % of the cursor at the first compared bit (preamble 16 bits)
   and never came within 1 % in the 144 bits of the run. The ss eye then moved by 2.0 % in
   height between the direct operating point and gmin stepping (148.02 against 151.04 mV), and by
   3.6 % in width with a preamble 32 bits longer (lane bench, ss, make lane-op). Changing only the
   idle word from zero to 0x5555 moved the tt eye from 135.42 to 139.47 mV. Fix: the serialiser
   resets to 0x5555/0x55, so the pad carries 1010 from the start, and the lane measures the
   residual of what went before the data at every run (doc/lane.rst, Preamble and operating
   point).

A 16-bit preamble met the residual but not the eye
   With the serialiser reset, the pre-data pattern left -0.73 % of the cursor at the first
   compared bit at ss with the 16-bit preamble, and 10 bits would have done. The two operating
   points then gave the same eye to 0.01 mV, but a preamble of 48 bits widened the eye from
   0.7653 to 0.7864 UI (2.8 %, lane bench, ss, make lane-op). The channel was not the cause:
   taking the residual out of the far end moved the width by 0.0003 UI. The multiplexers' tails
   run 3 to 4 % above their final current from 40 to about 52 ns at ss, after the FFE codes
   load, and an isolated bit after a long run barely crosses zero at the far end, so its
   crossings move by up to 20 ps with that small change in swing. Fix: a 48-bit preamble, which starts
   the compared bits after the tails have settled to within 0.5 %.

The flow after the word port and the modes
------------------------------------------

The word port and the modes took the logic from 3616 to 4772 cells, and the die, sized from 40 %
utilization, from 65,626 to 84,521 um^2. The flow then took 3127 CPU s (1335 s of wall time),
2469 of them in detailed routing, whose first pass left 2350 violations.

1. Detailed routing with the pin access that global routing stored (``-no_pin_access``, kept in
   the CPU cut above) aborted on the new netlist: an access point index out of range in
   ``GuideProcessor::coverPins``, once the repairs after global routing had resized cells. Fix:
   detailed routing searches pin access again, as the stock flow does.
2. A global-route adjustment of 0.6 on met1 (0.2 on the other layers): the first passes left
   1304, 625 and 617 violations in place of 2350, 1312 and 1274, but an antenna repair then
   needed a second detailed route, and the flow took 3112 CPU s against 3127 with every row met
   (setup +0.081 and +0.880 ns, hold +0.213 and +0.106 ns, word setup +0.316 ns at slow). Not
   kept.

The flow's CPU time is now the largest share of CI after the benches that simulate the lane
(doc/failures.rst, CI time, and the closing CPU figures in doc/datasheet.rst).

CI time in S2
-------------

Sign-off run S2 (``.ci/run`` on a clean clone of 3dd5d3b, empty HOME) took 2684 s of wall time
and 243.0 CPU minutes (``time``: user 239.2, system 3.8), against 1921 s and 198.8 CPU minutes
in S1. **The 150-minute budget is not met**, and neither is the 30-minute aim for the wall time.
The command benches' own CPU in S2, from their logs:

=====================  ==========  ==========  =====================================================
Bench                  S1 (s)      S2 (s)      What changed
=====================  ==========  ==========  =====================================================
flow                   1607        2583        1148 more cells for the word port and the modes
lane, three corners    1867        1966        48-bit preamble, 8 ns more transient a corner
skew, 19 points        1726        1983        the same runs less one repeated run (not timed alone)
model, three corners   748         833         training at 2 and 1 Gb/s as well
dcd and dcd_offset     504         364         v(out) alone saved in the trip-point deck
=====================  ==========  ==========  =====================================================

The decks (driver, trim, r1, r2, r4) took about 3530 s of wall time between their first and last
files in S2, against about 3430 s in S1, the faults 605 s of wall time (474 s in S1), because the
model bench that driver_main_crossed reruns at every corner now trains at three rates, and the
tests 278 s of wall time on eight workers. The largest shares are now the flow (43 CPU minutes),
the skew and lane benches (33 each) and the decks. Getting under 150 CPU minutes needs cuts in
what these run, for example a smaller logic for the same modes (the three new PRBS generators and
the held path are about 1150 cells), which was not attempted here.

CI time after S2
----------------

We measured the tests and the short decks of S2 again, one piece at a time on a machine that
other jobs were loading (load average 5 to 10), so CPU seconds below are only comparable within
one item, where both sides ran side by side or in the same hour.

1. The logic bench clocked the lane's wrapper, a second spindle_logic, for the whole run, though
   only its timeline case reads it. Its clock now stops when that case ends. tb_logic printed
   exactly the same lines before and after on both table sets, and took 38.3 against 49.2 CPU s
   on tests/cases and 42.6 against 57.0 on the synthetic tables (run side by side). The bench
   runs once in sign-off and in every planted-slip test, so test_rtl's 50 tests took 763 s of
   summed duration against 1049 s. Kept.
2. The lane co-simulation test deck (tests/cases/lane_cosim.sp) ran 68 ns at a 10 ps step limit,
   7042 points and 95 s of analysis at tt. At 25 ps it takes 2978 points and 56 s. Every decoded
   half-word, take strobe and code reads the same, outreg's edges move by 1 ps and the bridges'
   output edges by 17.5 ps, inside the tests' windows of 0.5 to 0.9 ns. The deck runs twice in
   make test. Kept.
3. pytest-xdist hands out single tests, so a module fixture is set up again on every worker that
   receives one of its tests. In S2's tests the stand-in training of test_model_training.py was
   set up on two workers (52.7 and 49.0 s), and with two workers the lane co-simulation ran twice
   as well. make test now uses ``--dist loadgroup``, and the tests on one costly fixture share an
   xdist group, so each fixture is set up once (checked with four workers). Kept.
4. The flow's detailed route repeats its violations of S2 exactly (2350, 1312, 1274, 151, 14 and
   0, then three diodes for the antennas and a second route of 50, 58, 24 and 0). Pin access runs
   three times, in global routing and in each detailed route, at 330 to 410 CPU s each, and a
   profile of it showed about 45 % of its time in glibc's malloc and free. With jemalloc preloaded
   (``LD_PRELOAD``), pin access alone on the CTS database on one thread took 246 against 371 CPU s
   side by side, with the same access points (7150 generated, 5118 valid). The whole flow then
   gave a bit-identical 5_2_route.odb and final DEF and every figure of the flow bench as before
   (setup +0.0386 and +0.8754 ns, hold +0.1210 and +0.0934 ns, hw_arrival 0.9540 ns, word setup
   +0.2982 and +2.3522 ns, word hold +0.6816 and +0.2022 ns, word arrival 1.8419 ns, no route
   violation), in 2453 CPU s against 3259 for the unchanged flow run an hour earlier under a
   heavier load (global placement 54 against 164 s, global routing 308 against 516 s, detailed
   routing 1851 against 2359 s). The detailed route's passes gained less than pin access did.
   flow/run_flow.sh preloads jemalloc where the loader knows libjemalloc.so.2, and .ci/run
   installs libjemalloc2 when it is missing. Kept.
5. An antenna repair with a 30 % ratio margin after global routing (a hook after the stock
   repair), to spare the second detailed route: it added eight jumpers and a diode, the passes
   read 2306, 1256, 1231, 239, 48, 10 and 10, and the router then spent minutes on the last 10
   violations in its stubborn-tile pass, so the run was stopped. Not kept.
6. r4's operating point falls back to gmin stepping and takes 11.8 of its 47.8 s of analysis at
   tt, -40 C, skew 0. ``itl1=400`` still fell back (62.9 s of analysis) and ``gminsteps=0`` went
   to source stepping and then the transient operating point (74.2 s), both with the same lags.
   Not kept. The trim, r1 and r2 decks also start from gmin stepping.
7. ngspice spends part of its time in malloc and free as well. With jemalloc preloaded, r4 at tt
   (-40 C, skew 0) took 46.1 against 55.7 CPU s side by side with the same log to the digit, and
   the dcd bench at tt 119.0 against 127.5 CPU s with every figure and every table it writes the
   same to the byte. bench/spice.py, the runner of the lane, skew, model, dcd and idle benches,
   now preloads jemalloc where the loader knows it. The decks that signoff runs itself (driver,
   trim, r1, r2, r4) are outside the project's runner and keep glibc's malloc. Kept.

With items 1, 2, 3 and 7, ``make test`` (633 tests, eight workers) took 1065 CPU s and 227 s of
wall time, against 1474 CPU s for the 631 tests of S2's code on six workers earlier the same
day. The skew bench at tt with no quadrature error, run through the new runner, printed the
same figures as in S2 (91.8 CPU s against 100.3 in S2). From these runs we expect about 21 to 32
CPU minutes less for the whole of ``.ci/run`` (about 8 to 11 in the flow, 7 in the tests and 6
to 14 in the benches that use bench/spice.py). That leaves it near 211 to 222 CPU minutes, so
**the 150-minute budget is still not met**. No whole ``.ci/run`` has been made with these items.
CI time after the analog margins
--------------------------------

Sign-off run S4 (``.ci/run`` on a clean clone of 7965cb6, empty HOME) took 1916 s of wall time and
181.1 CPU minutes (``time``: user 176.9, system 4.2), against 2684 s and 243.0 CPU minutes in S2.
**The 150-minute budget is still not met.** The command benches' own CPU in S4, from their logs:
flow 2187 s (2583 in S2, most of the saving from jemalloc), lane 1485 s (1966), skew 1087 s
(1983), model 658 s (833), dcd and dcd_offset 501 s (364 with fewer samples logged). The decks
(driver, trim, r1, r2, r4) do not log their CPU. The command benches run ngspice with jemalloc
through bench/spice.py, which was not measured apart from the other changes of this run. The
tests took 124 s of wall time on eight workers. What is left is above all the flow's detailed
route, the decks and the faults (414 s of wall time, most of it the model bench that
driver_main_crossed reruns at every corner).

S6 (``.ci/run`` on a clean clone of the tree of 7a5c30b, empty HOME) ran on another machine of the
same kind and took 1284 s of wall time and 119.2 CPU minutes (user 115.5, system 3.7). Its command
benches logged flow 1227 s, lane 1058 s, skew 869 s, model 406 s and dcd with dcd_offset 277 s of
CPU, against 2187, 1485, 1087, 658 and 501 s in S4. Outside the trim deck the code is nearly that
of S4, so most of the drop is the machine, and on S4's machine the run would likely still take
more than 150 CPU minutes.

Pre and post multiplexers
-------------------------

Narrow fingers in a wide lvt device
   The first scaled cells kept mux4's finger counts, so the pre switches became W 4.5 in three
   fingers, and ngspice stopped at tt with "Pclm = -0.089 is not positive" for model bin 24. ngspice
   picks the bin from the total width but evaluates it at the finger width, which lay outside it.
   Fix: ``xschem/scale_mux4.py`` keeps each finger as near mux4's as the scaled width allows.

Tap steps by difference
   The pre and post steps were their runs less the main-tap run. The post code moves the driver's
   common node and with it the main tail, so the difference carried part of the main step, timed a
   UI earlier, and the post step crossed 8 ps early at tt. Fix: in each step run the multiplexers
   of the other taps hold the old bits, and the run's own pad is the tap's step.

The post step rode on the retimer's B0 lane
   With only the post tap switching, its step still crossed 16 to 18 ps early at tt. The retimer
   moves the post tap's B0 lane about 9 ps after B0's closing switch gate crosses mid-supply, so in
   a 0000 to 1111 step the closing branch turns to the new bit while it still conducts. Fix in the
   bench: the lane of the branch that closes at the step comes from a bench inverter 0.6 ns after
   the step time. The lane timing itself is not fixed here. In data that branch takes an unrelated
   bit at the end of every B0 window, which is the overlap problem of the handoff review.

Scaled cells with mux4's wire
   With mux4's 26 fF of output wire on both scaled cells (driver's post pair at W 60), pre crossed
   40 ps after the main tap and post 12 ps before it at tt. The lane's 15 fF does not scale, so the
   pre cell's output is relatively heavy, and the extracted mux4 is slower than its schematic by
   another 12 ps (20 ps in all against the schematic without wire). Fix: the pre cell keeps mux4's
   resistance and no more than 7 fF of output wire, and post takes a 24 fF MIM capacitor on each
   output. Lowering the pre load instead was not kept, because the pre swing in the driver bench is
   already only 0.770 V at ff_n40C_1v89 with mux4's resistance, against the 0.75 V floor.

Pre buffers at a quarter drifted with the corner
   With the pre cell's local buffers at 1/4 of mux4, the pre tap was 10.6 ps late at ss and 2.4 ps
   early at ff, because its opening clock moved 9 ps against mux4's between the corners. Fix: the
   buffers are drawn at half of mux4's widths, which brings the pre tap to within 2.1 ps of the
   main tap at every corner.

Driver tails and the post range
-------------------------------

The driver's tails are units of the bias block's reference device, and at full codes they fell
short of nominal by up to 5.5 % (main), 7.9 % (post) and 7.6 % (pre) at ss_105C_1v71, and by
1.0 to 2.3 % at ff (driver bench, S2). These failures were met on the way to the reference leg
that is kept.

Tails at a lower drain voltage than their reference
   The reference diode MN6 sat at ibias (0.97 V at ss), while the tails' drain is the driver's
   common node, vdd less the on pair's Vgs (0.45 V at ss, 0.83 V at ff), and the tap units sit
   one code switch lower. At L 0.5 that difference cost 1 to 2 % per 100 mV. Fix: MN6's drain
   is held by MR6, an lvt device with its gate at vdd like an on pair device, so the reference
   drain follows the common node over corners. MR6 is narrower than the pairs' density (W 0.8
   at 100 uA), which puts its source in the middle of the tails' drain range at ss. At ff MR6
   runs out of headroom under ibias and sits low, and the tails there read 1 to 2 % high.

Code-dependent drain voltage
   At ss the post units' drain moves from about 0.33 V at post 31 to 0.53 V at post 16, because
   the post pair's Vgs falls with its current, and a unit of L 0.5 and W 4 close to its knee moves
   6 to 7 % over that range. Fix: units of W 10 and L 0.625 (W/L 16, 2.5 times the landed unit's
   area), whose knee is lower. The deck now checks mid-scale codes (post 16, pre 8) as well as
   full codes. The start-up kick's follower MN27 went from 6 to 10 units for the larger gate
   line. In a run of the bias block and the driver alone at full codes, the driver's supply
   current comes within 1 % of 24.3 mA 13 to 16 ns after en (tt 25 C, ss 105 C, ff -40 C).

A replica at the pairs' density held the reference too low
   With MR6 at W 0.67 (the pairs' 150 uA/um) and a copy of the code switch, MN6's drain sat at
   0.30 V at ss and the tails ran 6 % high, which pulled the common node further down. Fix: the
   narrower replica without a switch copy.

Units and reference of different finger counts
   Units of two fingers against a reference of one read 4.0 to 7.6 % off at tt, because the
   models are binned by finger width. Fix: MN6, MN7 and every unit have nf = 2.

Return loss with the wider post range
   With 24.3 mA on one unterminated pad at full codes, padn sits near 0.9 V at ff and the on
   pairs run in triode, so the common nodes' capacitance shows at the pad. With code switches of
   W 4 (two fingers) the deck read 11.80 dB at ff_n40C_1v89 and 105 C, and 12.12 dB at tt and
   -40 C, against 12 dB. Fix: lvt code switches of W 2, with less channel capacitance. Their
   larger drop lowers the post units' drain at ss, where the tails now read 2.5 % at worst, and
   the lowest return loss is 12.21 dB at ff and -40 C.

Tap-off rows with the wider post range (not fixed)
   post_tap_off, already open, moved from -0.346, +0.036 and -0.075 dB (ss, tt and ff in S2) to
   +0.203, +0.475 and +0.216 dB, and pre_tap_off from +0.035, +0.108 and +0.038 dB to +0.094,
   +0.181 and +0.072 dB (driver bench on this design). At ss and -40 C, which is not a point of
   the row, post code 0 reads +0.718 dB. The likely cause is the extra capacitance of the larger
   main tail and post pair on the common nodes, which adds current to the first bit of a run (see
   the tap-off rows above), but this was not tested. Both rows stay in signoff/pending.

Trim code lines behind the logic's port buffers
-----------------------------------------------

Every switch of the CK90 and CK270 trims has its gate on the code line, and while a switch is on
its gate sees the channel, which follows the buffer's mid on each clock edge. The trim deck drove
each bit from a two-stage driver of W = 16/8 um, about four times the sky130_fd_sc_hd__buf_4 that
the flow puts on every output port of the logic, and the lane and skew benches drive the codes
through ideal bridges, so no bench saw the code lines move. Behind a buf_4 with 10 fF the trim[5]
line follows mid on each clock edge, its 32 switches partly open, and code 32 adds less delay
than codes 1 to 31. The trim deck with a buf_4 and 10 fF on every bit read (``signoff sim`` of
the deck of 5771d0e on the old clkbuf, schematic, tt / ss / ff) a largest step of 1.745 / 1.335 / 2.355 ps, from code 31 to 32 and
backwards, and code 32 4.18 / 3.68 / 5.07 ps ahead of CK0, whose code is tied and does not bounce.
Fix: code buffers inside clkbuf, whose last inverter is one 1.0/0.5 um unit per switch. The deck
now reads 1.065 / 1.23 / 0.92 ps, and code 32 within 0.125 ps of CK0 (S6). The buffers and the
deck took three tries, each run with ``signoff sim`` at the three corners (schematic).

Weak code buffers at ss
   With units of 0.5/0.42 um behind input stages of 1/0.5 um (2/1 on bit 5), the trim was
   straight at tt, but at ss the deck's first period after bit 4 turned on read code 24 5.6 ps
   early and code 40 3.4 ps late against single-code runs, and the largest step was 6.8 ps. The
   new switch gates were still settling when mid rose. Input stages of 2/1 (bit 4) and 4/2 (bit 5)
   cut the error at code 24 to 1.2 ps and the step to 2.4 ps.

The first period after a large bit
   Held two periods at ss (the deck run by hand, schematic), code 24 then read 1.2 ps shorter in the first than in the second, all
   of it on the fall of mid, the first edge after the new switches close. The old cell on the
   same drive read 0.3 ps short. With 1.0/0.5 um units and input stages of 2/1, 4/2 (bit 4) and
   8/4 (bit 5) the gap fell to 0.5 ps. With the earlier buffers, moving the code change 50 ps
   earlier took it from 1.2 to 0.4 ps.
   Fix: the deck holds the step after every change of bit 3, 4 or 5 for two periods and measures
   the second, which costs 7 of 72 periods. Single-code runs at ten codes, run by hand on the
   cell of 7a5c30b, agree with the stepped deck within 0.13 ps at every corner.
