spindle-tx datasheet
====================

spindle-tx is a 4 Gb/s NRZ current-mode transmitter slice on SKY130 at 1.8 V. It takes a
half-word from the logic's output register at 250 MHz and drives a differential pad with a
three-tap FFE (pre, main, post). The logic (spindle_logic, doc/logic.rst) brings the lane up,
calibrates the CK90/CK270 trim against a duty-cycle detector at the pad, and loads FFE codes
trained on the model. The figures below are from transistor-level schematics with junction
areas and estimated wire loads, with the main-tap multiplexer drawn and extracted, or from the
model.

Operating conditions
--------------------

=====================  ==============================================================
Supply (vdd, vddl)     1.8 V +- 5 %
Junction temperature   -40 to 105 C
Corners                tt 25 C 1.8 V, ss 105 C 1.71 V (resistors and capacitors high),
                       ff -40 C 1.89 V (resistors and capacitors low)
Clocks                 CK0, CK90, CK180, CK270 at 1 GHz and CKLD at 250 MHz, 0 to vdd,
                       through 50 ohm with 50 ps 20-80 % edges. CKLD rises with CK0.
Reference              IREF 100 uA sunk by the IP
Load                   the project's channel (14 dB at 2 GHz), 200 fF at each far-end pad,
                       100 ohm differential termination
=====================  ==============================================================

Pins of tx_lane
---------------

==============  ======  ================================================================
Pin             Dir     Function
==============  ======  ================================================================
hw_d[15:0]      in      half-word from the logic, registered in outreg on CKLD; bit 0
                        leaves first
run_d           in      divider release from the logic, registered in outreg
ckld            in      load clock, 250 MHz
ck0 ... ck270   in      quarter-rate phases, 1 GHz
iref            in      100 uA reference, sunk
en              in      bias enable, high to run (the logic's bias_en)
trim90[5:0]     in      CK90 buffer delay code, 0 earliest, 32 nominal, 63 latest
trim270[5:0]    in      CK270 buffer delay code, as trim90
pre[3:0]        in      pre-tap current, 0.2 mA a step (0 to 3 mA)
post[4:0]       in      post-tap current, 0.3 mA a step (0 to 9.3 mA)
padp, padn      out     differential output, 47 ohm to vdd on each side
vdd             supply  lane supply
vddl            supply  supply of the logic's output register
vss             ground
==============  ======  ================================================================

Duty-cycle detector
-------------------

==============  ======  ================================================================
Pin             Dir     Function
==============  ======  ================================================================
padp, padn      in      the lane's pads, through at least 70 kohm a side
clk             in      the logic's cmp_clk, one pulse per decision
out             out     held decision, high when the averaged padp - padn plus the offset is
                        positive; valid one CKLD cycle after the pulse
vdd, vss        supply
==============  ======  ================================================================

Measured figures
----------------

The figures come from sign-off runs of CI on a clean clone (``signoff run
signoff/spindle_tx.toml`` in ``.ci/run``, tt_25C_1v80, ss_105C_1v71 and ff_n40C_1v89):

- S6, on the tree of commit 7a5c30b (run before its message was reworded), with code buffers in
  the clock buffers, so that the trim no longer depends on how its pins are driven, and a trim
  deck that drives each code bit through the logic's port buffer.
- S4, on commit 7965cb6, with the resized main multiplexer (redrawn), the pre and post
  multiplexers as cells of their own scaled to their driver pairs, the driver's tails referred to
  a replica of its pairs, and the post range widened to 9.3 mA.
- S2, on commit 3dd5d3b, with the word's low half-word taken straight into the output register,
  the serialiser's reset and flop cells, the logic's modes and a lane preamble of 48 bits. The
  lane's latency counts from the CKLD edge that takes the word.
- S1, on commit 2e4a181, with every block in a bench driven by the block that drives it in the
  lane, or by CMOS drivers through a real source impedance, and loaded by its real next stages.
- S0, on commit 51bab98, the earlier sign-off, whose driver bench drove the driver's gates from
  ideal sources, whose trim deck loaded the clock level with capacitors, and whose skew bench
  fed the multiplexers from bench inverters.

Lane figures are at the FFE codes trained on the model and the trim code that the logic's
calibration found on the model at the same corner, over 128 bits of PRBS7, which proves no low
error rate. The statistical eye is a model estimate with 2 ps rms random jitter and 1 mV rms
noise. The drawn main-tap multiplexer is simulated as extracted (doc/mux4_layout.rst) wherever a
bench places it, and every other block as a schematic. Every figure below is from S6. Where S4
gave another value, it follows in parentheses, and rows without one are new in S6 or were the
same in S4 to the printed digits.

.. list-table::
   :header-rows: 1
   :widths: 40 13 13 13 11

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - bit errors over 128 bits of PRBS7
     - 0
     - 0
     - 0
     - lane
   * - far-end eye height (mV)
     - 173.3 (174.1)
     - 140.2 (140.6)
     - 166.9 (167.2)
     - lane
   * - far-end eye width (UI)
     - 0.814 (0.816)
     - 0.770 (0.772)
     - 0.839 (0.842)
     - lane
   * - latency, the CKLD edge that takes the word to the first bit at the pad (UI)
     - 17.43
     - 17.71
     - 17.17
     - lane
   * - energy, lane supply (pJ/bit)
     - 13.60
     - 12.46
     - 14.48 (14.47)
     - lane
   * - model against transistors, eye height / width (%)
     - 4.5 / 6.9 (4.0 / 6.6)
     - 13.9 / 12.7 (13.4 / 12.3)
     - 1.5 / 3.7 (1.6 / 3.5)
     - lane
   * - lane margin before / after the branch windows at the switch gates, worst lane (ps)
     - -291.3 / -4.1 (-291.3 / -2.7)
     - 354.4 / 2.0 (354.2 / 3.8)
     - 435.8 / 0.7 (435.9 / 2.2)
     - lane
   * - FFE codes trained on the model, pre / post (post 0.3 mA a step)
     - 0 / 21
     - 0 / 21
     - 0 / 21
     - model
   * - trained post code over full scale (project row at most 0.85)
     - 0.677
     - 0.677
     - 0.677
     - model
   * - statistical eye width at 1e-12, estimate (UI)
     - 0.725
     - 0.714
     - 0.706 (0.707)
     - model
   * - pre and post taps' pad crossings against the main tap's (ps, project rows +-3)
     - -2.13 / +1.59 (-2.42 / +1.05)
     - +2.09 / +1.60 (+1.68 / +0.93)
     - -0.46 / -1.66 (-0.98 / -1.82)
     - model
   * - near-end swing, FFE off, at -40 and 105 C (Vppd)
     - 0.583, 0.597
     - 0.619, 0.634
     - 0.541, 0.556
     - driver
   * - post-tap de-emphasis at code 31, worst of -40 and 105 C (dB)
     - 17.48
     - 16.82
     - 17.52
     - driver
   * - post-tap de-emphasis at code 0, at the corner's temperature (dB, limit +-0.1, unmet)
     - +0.536
     - +0.343
     - +0.281
     - driver
   * - pre-tap de-emphasis at code 15, worst of -40 and 105 C (dB)
     - 4.31
     - 3.47
     - 4.50
     - driver
   * - pre-tap de-emphasis at code 0, at the corner's temperature (dB, limit +-0.1, unmet at tt)
     - +0.214
     - +0.001
     - +0.082
     - driver
   * - return loss to 2 GHz, worst of -40 and 105 C (dB)
     - 12.7
     - 13.1
     - 12.1
     - driver
   * - off-side current at full codes, worst of -40 and 105 C (% of tail)
     - 0.0012
     - 0.0005
     - 0.0054
     - driver
   * - driver tail error at full and mid-scale codes, worst of -40 and 105 C (%, project row at most 3)
     - 1.36
     - 2.52
     - 1.92
     - driver
   * - static single-ended swing of each multiplexer, worst of the three and of -40 and 105 C (V, project row at least 0.75)
     - 0.896
     - 0.949
     - 0.828
     - driver
   * - multiplexer tail headroom over vdsat, main / pre / post (V, project rows at least 0.1)
     - 0.374 / 0.359 / 0.371
     - 0.115 / 0.100 / 0.112
     - 0.616 / 0.599 / 0.605
     - driver
   * - current dip at each multiplexer's itail pin, main / pre / post (%, project rows at most 20)
     - 9.8 / 22.7 / 9.1
     - 9.8 / 20.6 / 9.5
     - 24.8 / 27.0 / 21.3
     - driver
   * - main multiplexer's 1010 swing, worst of -40 and 105 C (V)
     - 0.687
     - 0.672
     - 0.683
     - driver
   * - trim reach early / late from code 32 (ps)
     - 33.1 / 31.5 (33.5 / 31.8)
     - 37.8 / 35.4 (38.2 / 35.6)
     - 27.7 / 26.3 (28.2 / 26.5)
     - trim
   * - largest trim step, every step positive (ps)
     - 1.07 (1.09)
     - 1.23 (1.31)
     - 0.92 (0.94)
     - trim
   * - trim's distance from straight lines through codes 0, 32 and 63 (ps)
     - 0.14 (0.17)
     - 0.30 (0.36)
     - 0.15 (0.19)
     - trim
   * - CK90 and CK270 at code 32 against CK0 and CK180 (ps, project row at most 1)
     - 0.095
     - 0.125
     - 0.055
     - trim
   * - trim code loaded by the calibration, quad -15 / 0 / +15 ps
     - 46 / 31 / 18 (45 / 31 / 18)
     - 44 / 32 / 20
     - 47 / 31 / 16
     - skew
   * - W2-W1 before calibration, quad 0 (ps, project row +-6)
     - -0.52 (-0.51)
     - -0.16
     - -0.63 (-0.67)
     - skew
   * - W2-W1 after calibration, worst of quad -15, 0, +15 (ps)
     - 2.25 (2.28)
     - 1.38 (1.74)
     - 1.99 (1.59)
     - skew
   * - detector time constant (ns)
     - 102
     - 122
     - 83
     - dcd
   * - detector ripple at the comparator input (mV)
     - 0.020
     - 0.012
     - 0.035
     - dcd

With mismatch (five samples at -15 and at +15 ps of quadrature error, tt) W2-W1 after
calibration lies between -2.01 and +1.19 ps (skew bench, S6; -1.13 to +1.54 ps in S4). The
detector's offset is 1.04 mV rms over 20 mismatch samples at tt (dcd_offset bench). The logic
bench runs its cases with no failure, on skew tables that ``make tables`` made from today's clock
path with mux4 extracted, and no output of spindle_logic is unknown after reset (logic bench,
Icarus). The logic through the stock OpenROAD flow (flow bench, doc/flow.rst) routes with no
violation and meets setup and hold at both corners (S6, slow: setup +0.039 ns, hold +0.121 ns;
fast: setup +0.875 ns, hold +0.093 ns), and the half-word reaches the lane 0.954 ns after the
CKLD pin at the slow corner. The user's word meets the output register with +0.298 ns of setup
slack at slow (flow bench, S6). The drawn multiplexer alone gives W2-W1 of -0.23, -0.23 and
-0.19 ps at tt, ss and ff, 0.109 V of tail headroom at ss and a dip of at most 17.7 % at its
itail pin (``signoff run signoff/mux4.toml`` in the same CI run, SIGNOFF PASS, mux4 bench,
extracted, doc/mux4_layout.rst).

The sign-off ends open on five rows, each in signoff/pending with its reason: the specification's
post_tap_off and pre_tap_off (de-emphasis at code 0, worse than in S2 since the post pair grew to
W 60), and the project's rows on the handoff dip at each multiplexer's itail pin in the driver
deck at ff (main 24.8 %, pre 27.0 %, post 21.3 %; pre also 22.7 % at tt and 20.6 % at ss). At ss
the far-end eye (140.2 mV) is below S2's 150.0 mV; doc/failures.rst says why. At the switch gates
the worst lane still changes within 4.1 ps of its window closing at every corner, against the
architecture's 100 ps (doc/failures.rst, lanes changed while the closing switch still
conducted).

The review benches hold at every corner they run: r1 captures every half-word in order 1.907
ns (tt) and 1.875 ns (ff) after the launching CKLD edge, r2 finds no retimer lane wrong inside
its window, and r4's CK500 and S250 come at most 0.32 and 0.452 ns after their planned edges
(ss, 105 C), over CKLD skews of -150, 0 and +150 ps.

Modes
-----

The logic's MODE register (doc/logic.rst) sets the rate, a test pattern, the polarity and a
single-bit error injection. A plain 4 Gb/s word (the user's word, PRBS7 or PRBS31, normal
polarity) goes from the port straight into the output register on the edge that takes it.
Every other mode takes the word into a register on that edge and sends it one load cycle later,
which adds 16 UI at 4 Gb/s (8 UI of 500 ps at 2 Gb/s, 4 UI of 1 ns at 1 Gb/s) to the latency.
Calibration and the margin scan always run at 4 Gb/s with normal polarity.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (tt / ss / ff)
     - 4 Gb/s
     - 2 Gb/s
     - 1 Gb/s
   * - statistical eye width at 1e-12, estimate (UI of the rate)
     - 0.635 / 0.584 / 0.639
     - 0.888 / 0.868 / 0.868
     - 0.937 / 0.928 / 0.927
   * - FFE codes trained at the rate, pre / post
     - 7/31, 7/31, 3/31
     - 15/31 at every corner
     - 15/31 at every corner

The statistical eyes are the model bench's (runs by hand on commits 84ecf42 and d76a328, whose
4 Gb/s figures equal S1's; doc/lane.rst). At 2 Gb/s the transistor lane at ss carried 128 bits of
PRBS7 with no error, with an eye of 97.7 mV and 0.943 UI, 33.74 UI of 250 ps from the take edge
and 27.05 pJ per 2 Gb/s bit (``make lane-2g``, lane bench, ss_105C_1v71, commit 98f3088). A short
run proves no low error rate.

Before and after the real neighbours
------------------------------------

The rows that the benches' new neighbours moved, from S0 and S1. The per-quadrature skew
figures of S0 are not in its report, so they come from the skew bench of the same decks at
commit ee929a7 (``signoff sim signoff/spindle_tx.toml skew`` at the three corners and
quadrature cases, no mismatch), whose quad-0 figures equal S0's.

.. list-table::
   :header-rows: 1
   :widths: 42 19 19 20

   * - Figure, S0 then S1
     - tt
     - ss
     - ff
   * - near-end swing at -40 / 105 C (Vppd)
     - 0.562 / 0.572, 0.566 / 0.577
     - 0.588 / 0.593, 0.593 / 0.599
     - 0.527 / 0.539, 0.531 / 0.542
   * - post-tap de-emphasis at code 31, worst (dB)
     - 9.69, 9.56
     - 9.52, 9.10
     - 9.74, 9.65
   * - pre-tap de-emphasis at code 15, worst (dB)
     - 4.37, 4.64
     - 4.31, 4.36
     - 4.38, 4.48
   * - return loss to 2 GHz, worst (dB)
     - 19.2, 15.1
     - 18.1, 15.1
     - 16.8, 14.4
   * - off-side current, worst (% of tail)
     - 0.085, 0.0002
     - 0.097, 0.0001
     - 0.068, 0.0018
   * - trim reach early / late (ps)
     - 32.8 / 30.9, 33.1 / 31.3
     - 37.1 / 34.6, 37.7 / 35.2
     - 27.7 / 25.7, 27.8 / 26.0
   * - largest trim step (ps)
     - 1.04, 1.06
     - 1.18, 1.26
     - 0.88, 0.91
   * - W2-W1 before calibration, quad -15 / 0 / +15 (ps)
     - 35.2 / -0.46 / -36.1, 34.9 / -0.47 / -35.3
     - 36.0 / -0.61 / -37.0, 36.6 / +0.23 / -36.2
     - 34.3 / -0.21 / -34.7, 33.9 / -0.38 / -34.3
   * - W2-W1 after calibration, quad -15 / 0 / +15 (ps)
     - 2.02 / 2.26 / 0.43, 1.78 / 2.24 / 0.52
     - 1.57 / 2.60 / 1.09, 2.16 / 0.23 / 1.94
     - 0.80 / 2.01 / 1.27, 0.58 / 1.85 / 1.15
   * - trim code loaded, quad -15 / 0 / +15
     - 44 / 31 / 19, 44 / 31 / 19
     - 43 / 31 / 20, 43 / 32 / 20
     - 47 / 31 / 16, 47 / 31 / 16

The gate drive of the multiplexers (0.85 to 1.06 V of static swing instead of the 0.75 V the
old deck assumed) cut the off-side current by two orders, and the multiplexers' output
resistance in front of the driver's gates raised the capacitance that the deck reads at the pad
at 2 GHz to 416 to 558 fF (S1, six points), which costs 3 to 4 dB of return loss. The post tap's range at ss and 105 C
fell by 0.4 dB for the reason that the tap-off rows miss (doc/failures.rst). The trim deck's
real loads moved its figures by under 0.6 ps.

The lane's own figures moved as well: the eye at tt from 154.4 mV and 0.845 UI (S0) to 135.4 mV
and 0.835 UI, at ss from 138.2 mV and 0.809 UI to 144.2 mV and 0.760 UI, and the model now
trains pre 7 at tt and ss (S0: 1), because the clock-path runs that give the model its tap steps
now carry the retimer's kick on the pad (doc/failures.rst).

Energy by block
---------------

Supply energy per bit at tt over 32 ns of PRBS7 at the trained and calibrated codes, from a 0 V
ammeter on each block's supply pin in the lane bench's copy of tx_lane (``make energy``: lane
bench at tt_25C_1v80 with the ammeters, mux4 extracted, at commit 51bab98, the lane of S0; it
was not run again on S1's lane, whose total is 14.13 pJ/bit). The blocks on vdd add up to the lane's
total. The CML blocks draw their tails whatever the data, so the driver and the three
multiplexers take 87 % of the energy.

========================================  ========
Block                                     pJ/bit
========================================  ========
driver (three tap pairs and their loads)  7.89
mux4 main tap                             1.25
mux4 pre tap                              1.25
mux4 post tap                             1.25
clkquad (four clock buffers)              0.94
retimer                                   0.43
div2                                      0.17
ser16to8                                  0.13
bias                                      0.09
ser8to4                                   0.00
pads (ESD)                                0.00
sum on vdd, equal to the lane's total     13.38
outreg, on vddl                           0.05
========================================  ========

Plots
-----

.. figure:: channel_loss.png

   Channel SDD21, scikit-rf model against the ngspice netlist (tests/test_channel.py).

.. figure:: eye_far_end_tt.png

   Far-end eye, 128 bits of PRBS7 (lane bench, tt_25C_1v80, mux4 extracted, sign-off run S6).

.. figure:: eye_far_end_ss.png

   Far-end eye, 128 bits of PRBS7 (lane bench, ss_105C_1v71, mux4 extracted, sign-off run S6).

.. figure:: eye_far_end_ff.png

   Far-end eye, 128 bits of PRBS7 (lane bench, ff_n40C_1v89, mux4 extracted, sign-off run S6).

.. figure:: bathtub_ss.png

   Bathtub at the trained codes, estimate with 2 ps rms random jitter and 1 mV rms noise
   (model bench, ss_105C_1v71, sign-off run S6).

.. figure:: training_ss.png

   FFE training trace (model bench, ss_105C_1v71, sign-off run S6).

.. figure:: mux4_layout.png
   :width: 400

   The drawn main-tap multiplexer (layout/mux4.tcl, rendered by layout/render.py).
