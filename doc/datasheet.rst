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
post[4:0]       in      post-tap current, 0.2 mA a step (0 to 6.2 mA)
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

Each figure names the bench that made it, from one sign-off run of CI on a clean clone. Lane
figures are at the FFE codes trained on the model and the trim code that the logic's calibration
found on the model at the same corner, over 128 bits of PRBS7, which proves no low error rate.
The statistical eye is a model estimate with 2 ps rms random jitter and 1 mV rms noise. Lane,
skew and model runs simulate the drawn main-tap multiplexer's extraction (doc/mux4_layout.rst)
and the other blocks' schematics. Driver, trim and dcd figures are from schematics.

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
     - 154.4
     - 138.2
     - 147.3
     - lane
   * - far-end eye width (UI)
     - 0.845
     - 0.809
     - 0.854
     - lane
   * - latency, CKLD edge to the first bit at the pad (UI)
     - 17.37
     - 17.69
     - 17.14
     - lane
   * - energy, lane supply (pJ/bit)
     - 13.38
     - 11.85
     - 14.40
     - lane
   * - FFE codes trained on the model, pre / post
     - 1 / 31
     - 1 / 31
     - 1 / 31
     - model
   * - statistical eye width at 1e-12, estimate (UI)
     - 0.714
     - 0.688
     - 0.723
     - model
   * - trim code loaded at quad 0
     - 31
     - 31
     - 31
     - skew
   * - W2-W1 before calibration, quad 0 (ps)
     - -0.46
     - -0.61
     - -0.21
     - skew
   * - W2-W1 after calibration, worst of quad -15, 0, +15 (ps)
     - 2.26
     - 2.60
     - 2.01
     - skew
   * - near-end swing, FFE off (Vppd), at -40 and 105 C
     - 0.562, 0.572
     - 0.588, 0.593
     - 0.527, 0.539
     - driver
   * - post-tap de-emphasis at code 31 (dB), worst of -40 and 105 C
     - 9.69
     - 9.52
     - 9.74
     - driver
   * - pre-tap de-emphasis at code 15 (dB), worst of -40 and 105 C
     - 4.37
     - 4.31
     - 4.38
     - driver
   * - return loss to 2 GHz (dB), worst of -40 and 105 C
     - 19.2
     - 18.1
     - 16.8
     - driver
   * - off-side current at full codes, worst of -40 and 105 C (% of tail)
     - 0.085
     - 0.097
     - 0.068
     - driver
   * - trim reach early / late from code 32 (ps)
     - 32.8 / 30.9
     - 37.1 / 34.6
     - 27.7 / 25.7
     - trim
   * - largest trim step (ps)
     - 1.04
     - 1.18
     - 0.88
     - trim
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

The detector's offset is 0.90 mV rms over 20 mismatch samples at tt (dcd_offset bench). The
logic bench runs 34 cases with no failure, and no output of spindle_logic is unknown after
reset (logic bench, Icarus). The drawn multiplexer alone gives W2-W1 of -0.08 ps at every
corner (mux4 bench, extracted). The logic through the stock OpenROAD flow (flow bench,
doc/flow.rst) routes with no violation and meets setup and hold at both corners (slow: setup
+0.132 ns, hold +0.126 ns; fast: setup +0.871 ns, hold +0.103 ns), and the half-word
reaches the lane 0.980 ns after the CKLD pin at the slow corner.

A long run of 10^6 bits of PRBS31 on the link model, at the codes that the model bench found,
gave no error at tt, ss or ff, with the closest sample 66.0, 54.7 and 64.7 mV from the
threshold (``make prbs31``, doc/prbs31_long_run.rst). The count bounds the error rate below
3e-6 at 95 % confidence and proves no lower rate. The Gaussian estimate there, with 2 ps rms
random jitter and 1 mV rms noise, is a model figure and leaves out everything the model does
not hold.

A margin scan reads the detector's comparator at every trim code on 1010 or 0101 (SCAN
register, doc/logic.rst), so a part can report its own skew curve. It runs only after the
bring-up, takes 78 us at the reset settle and interrupts the data while it runs.

Energy by block
---------------

Supply energy per bit at tt over 32 ns of PRBS7 at the trained and calibrated codes, from a 0 V
ammeter on each block's supply pin in the lane bench's copy of tx_lane (``make energy``: lane
bench at tt_25C_1v80 with the ammeters, mux4 extracted). The blocks on vdd add up to the lane's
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

   Far-end eye, 128 bits of PRBS7 (lane bench, tt_25C_1v80, mux4 extracted).

.. figure:: eye_far_end_ss.png

   Far-end eye, 128 bits of PRBS7 (lane bench, ss_105C_1v71, mux4 extracted).

.. figure:: eye_far_end_ff.png

   Far-end eye, 128 bits of PRBS7 (lane bench, ff_n40C_1v89, mux4 extracted).

.. figure:: bathtub_ss.png

   Bathtub at the trained codes, estimate with 2 ps rms random jitter and 1 mV rms noise
   (model bench, ss_105C_1v71).

.. figure:: training_ss.png

   FFE training trace (model bench, ss_105C_1v71).

.. figure:: mux4_layout.png
   :width: 400

   The drawn main-tap multiplexer (layout/mux4.tcl, rendered by layout/render.py).
