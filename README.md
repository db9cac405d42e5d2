# spindle-tx

spindle-tx is a 4 Gb/s NRZ current-mode transmitter slice on SKY130 at 1.8 V, the
accelerator-to-accelerator port of an inference card. A 32-bit word at 125 MHz is cut into
half-words by the logic, serialised by a CMOS flop chain to four 1 Gb/s lanes, retimed on four
quarter-rate phases and multiplexed to full rate by three CML 4:1 multiplexers (pre, main and
post taps), whose currents are summed in a resistively loaded driver at a differential pad. It
drives a board trace and short twinax with 14 dB of loss at 2 GHz.

What sets the design apart is the quarter-rate 4:1 multiplexer with clock-up/clock-down
stacking. Each branch is gated by two overlapping phases (B0 by CK270 and CK0, B1 by CK0 and
CK90, and so on), with the opening clock device of every branch at the top of the stack and
the closing one at the bottom. Every transition is then one top device turning on and one
bottom device turning off, so the two clock-to-output delays T1 and T2 are equal by symmetry
and no 2 GHz clock or latch stage is needed. The residual W2-W1 is nulled by a 6-bit trim on the
CK90 and CK270 buffers.

## Block diagram

```
 word[31:0] @125M  +-- spindle_logic (SystemVerilog, CKLD 250 MHz): ser32to16, prbs_gen, tap_regs, --+
 ----------------->|   skew_cal, bringup_seq                                                         |
                   +--hw_d[15:0], run_d --> [outreg: 17 x sky130_fd_sc_hd__dfxtp_1, own supply]       |
                          pre, post, trim90, trim270, bias_en, cmp_clk       | hw[15:0], run   cmp_out |
 CK0..CK270 -->[clkquad: clkbuf x4, trim on CK90/CK270]                       v                   ^     |
                 | ckm0..270 (mux side)   | ck0i..270i (CMOS side)                                |     |
 CKLD -------->[div2: CK500, S250, staged release]                                         [dcd_detect]
   hw -->[ser16to8]-->[ser8to4]-->[retimer: main, pre, post lanes]-->[mux4 x3, drawn]-->[driver]-->[pad_esd x2]--> channel --> 100 ohm
                                                                         ^           ^
                                                        [bias: IREF mirrors, mux tails, driver reference]
```

Each block is one xschem schematic in `xschem/`, netlisted into `build/netlist/`. The lane's
top is `xschem/tx_lane.sch`. The block ports, the timeline and the benches are in
[doc/lane.rst](doc/lane.rst), the logic in [doc/logic.rst](doc/logic.rst).

The logic brings the lane up. After reset it enables the bias, releases the divider, runs the
skew calibration with FFE off (1010, then 0101 with the comparator's decision inverted, and the
rounded mean of the two codes on both trims, which cancels the comparator's offset) and loads
the FFE codes. The FFE codes come from training on the model: a statistical eye at 1e-12, built
from each tap's transistor step response at the pad and the channel, with the W1 and W2 bit
widths carried as data-dependent edge offsets. A register selects a bring-up that skips the
calibration and loads codes from the registers. The transistor lane uses it, because it has
no detector and cannot afford microseconds of settling, and it loads the codes that the logic
found on the model at the same corner. Once the lane is up, a margin scan reads the detector's
comparator at every trim code on 1010 or 0101, so a part can report its own skew curve
(doc/logic.rst).

## Results

Every figure comes from transistors or from the model, and names its bench. The main-tap
multiplexer is drawn in Magic (doc/mux4_layout.rst), and every lane, skew and model run
simulates its extraction for all three taps. The other blocks are schematic netlists with
junction areas and estimated wire loads. All come from
one `signoff run signoff/spindle_tx.toml` of CI on a clean clone (tt_25C_1v80, ss_105C_1v71,
ff_n40C_1v89). The lane runs at the FFE codes trained on the model and the trim code that the
logic's calibration found on the model at that corner. Each lane run compares 128 bits of
PRBS7, which shows the lane works but proves no low error rate. Rates from the model are
estimates with 2 ps rms random jitter and 1 mV rms noise.

| row (limit) | tt | ss | ff | run |
|---|---|---|---|---|
| PRBS7 bit errors (0 over at least 127 bits) | 0 of 128 | 0 of 128 | 0 of 128 | lane bench, mux4 extracted |
| far-end eye height (at least 50 mV) | 154.4 mV | 138.2 mV | 147.3 mV | lane bench, mux4 extracted |
| far-end eye width (at least 0.45 UI) | 0.845 UI | 0.809 UI | 0.854 UI | lane bench, mux4 extracted |
| latency (at most 24 UI, stretch 18 UI) | 17.37 UI | 17.69 UI | 17.14 UI | lane bench, mux4 extracted |
| energy (at most 45 pJ/bit at tt) | 13.4 pJ/bit | 11.8 pJ/bit | 14.4 pJ/bit | lane bench, mux4 extracted |
| FFE codes trained on the model (pre, post) | 1, 31 | 1, 31 | 1, 31 | model bench, mux4 extracted |
| trim code loaded by the calibration, quad -15 / 0 / +15 ps | 44 / 31 / 19 | 43 / 31 / 20 | 47 / 31 / 16 | skew bench, logic on the model's table |
| statistical eye width at 1e-12 (at least 0.15 UI) | 0.714 UI | 0.688 UI | 0.723 UI | model bench (estimate, 2 ps rms jitter, 1 mV rms noise) |
| model against transistors, eye height (at most 20 %) | 5.3 % | 3.7 % | 4.5 % | lane bench with the model |
| model against transistors, eye width (at most 20 %) | 1.4 % | 4.8 % | 1.0 % | lane bench with the model |
| W2-W1 of the drawn mux4 alone (at most +-3 ps) | -0.08 ps | -0.07 ps | -0.08 ps | mux4 bench, extracted |
| W2-W1 before calibration, quad 0 (project row, +-6 ps) | -0.46 ps | -0.61 ps | -0.21 ps | skew bench, mux4 extracted |
| W2-W1 before calibration, quad -15 / +15 ps | 35.2 / -36.1 ps | 36.0 / -37.0 ps | 34.3 / -34.7 ps | skew bench, mux4 extracted |
| W2-W1 after calibration, worst of quad -15, 0, +15 (at most 10 ps, stretch 5) | 2.26 ps | 2.60 ps | 2.01 ps | skew bench, mux4 extracted |
| W2-W1 after calibration with mismatch, 5 samples at -15 and +15 ps (at most 10 ps) | -1.42 to 1.96 ps | | | skew bench, mux4 extracted |
| near-end swing, FFE off, worst of -40 and 105 C (at least 0.48 Vppd) | 0.562 Vppd | 0.588 Vppd | 0.527 Vppd | driver bench, schematic |
| post-tap de-emphasis at code 31 (at least 8 dB) | 9.69 dB | 9.52 dB | 9.74 dB | driver bench, schematic |
| pre-tap de-emphasis at code 15 (at least 3 dB) | 4.37 dB | 4.31 dB | 4.38 dB | driver bench, schematic |
| return loss to 2 GHz (at least 12 dB) | 19.2 dB | 18.1 dB | 16.8 dB | driver bench, schematic |
| off-side current at full codes (project row, under 2 %) | 0.085 % | 0.097 % | 0.068 % | driver bench, schematic |
| trim reach early / late (at least 20 ps) | 32.8 / 30.9 ps | 37.1 / 34.6 ps | 27.7 / 25.7 ps | trim bench, schematic |
| largest trim step (at most 1.5 ps) | 1.04 ps | 1.18 ps | 0.88 ps | trim bench, schematic |
| detector offset sigma (project row, at most 1.5 mV) | 0.90 mV, 20 samples | | | dcd_offset bench, schematic |
| detector ripple at the comparator (project row, under 0.3 mV) | 0.020 mV | 0.012 mV | 0.035 mV | dcd bench, schematic |
| detector time constant (project row, 50 to 150 ns) | 102 ns | 122 ns | 83 ns | dcd bench, schematic |
| logic bench failures (34 cases) and unknown bits after reset (0) | 0 and 0 | | | logic bench (Icarus, model tables) |
| flow: route violations (0) | 0 | | | flow bench (stock OpenROAD flow) |
| flow: setup / hold slack, slow corner (at least 0 ns) | +0.132 / +0.126 ns | | | flow bench, ss_100C_1v60, 5 % derate |
| flow: setup / hold slack, fast corner (at least 0 ns) | +0.871 / +0.103 ns | | | flow bench, ff_n40C_1v95, 5 % derate |
| half-word arrival after the CKLD pin (project row, at most 1.2 ns) | 0.980 / 0.329 ns | | | flow bench, slow / fast corner |
| channel SDD21 at 2 GHz (-14.0 +- 0.2 dB) | -14.00 dB (model), -14.01 dB (netlist) | | | tests/test_channel.py |

The specification judges the far-end eye and the latency at the slow corner on the extracted
main-tap multiplexer, and they stand on it at every corner. Everything that is unmet or not
built is listed, with its reason, in `signoff/pending`, which CI prints.

With the trim at mid code and no quadrature error, W2-W1 at the pad is within 0.61 ps at every
corner, because clkquad gives the multiplexers their own output stage and equal loads on all
four phases, and the drawn multiplexer's four clocks carry the same wire. The extraction moved
it by 0.18 ps at tt, 0.11 ps at ss and 0.01 ps at ff (skew bench, quad 0):

| W2-W1 before calibration, quad 0 | tt | ss | ff |
|---|---|---|---|
| mux4 schematic | -0.28 ps | -0.50 ps | -0.20 ps |
| mux4 extracted | -0.46 ps | -0.61 ps | -0.21 ps |

With +15 or -15 ps of quadrature error W2-W1 is about -36 or +36 ps before calibration, and
after it at most 2.6 ps, one trim code: both passes land on the last code below the null, and
their mean rounds to it.

The drawn multiplexer's outputs carry 26 fF where the schematic estimated 5 fF, which slows
its output by 24 to 30 ps. At ss the far-end eye fell from 156 mV and 0.845 UI on the schematic
multiplexer to 138 mV and 0.809 UI. At every corner the weakest bits at the far end are
isolated ones after a run of zeros (lane bench). The lane's eye at ss also depends by a few
percent on the serialiser latches' power-up states, because the pad carries their pattern
until the divider is released and the channel's tail reaches the first measured bits: an
earlier operating point gave 129 mV at ss (doc/failures.rst).

The output register is clocked from the CKLD pin's net in the routed logic, as outreg is in
the lane, so its routed insertion is 0.001 ns at both corners (flow bench) and the lane needs
no added clock delay for it.

![far-end eye at tt](doc/eye_far_end_tt.png)

![bathtub at ss](doc/bathtub_ss.png)

![training trace at ss](doc/training_ss.png)

## Using it

On a fresh machine, from the project's root:

```
make setup lane-tt     # installs the Python packages, builds, runs the lane at tt, writes doc/eye_far_end_tt.png
make -j8 test          # builds and runs the tests, spread over eight cores by pytest-xdist
```

`make flow` runs the logic through the stock OpenROAD flow into build/flow (doc/flow.rst), and
`make energy` runs the lane at tt with an ammeter on each block's supply for the datasheet's
energy breakdown. `make layout` draws the main-tap multiplexer with Magic into build/layout/mux4.gds, and
`signoff run signoff/mux4.toml` checks its DRC, LVS and W2-W1 on the extraction. `make signoff`
runs the whole sign-off. `make tables` regenerates the logic bench's skew tables
(tests/cases/skew_table_*.csv) from the skew bench at each corner, and `make crossed` runs each
block's shortest bench at the crossed corners and writes [doc/crossed_corners.rst](doc/crossed_corners.rst).
`make prbs31` runs the model bench at tt, ss and ff and then sends 10^6 bits of PRBS31 through
the link model at each (doc/prbs31_long_run.rst).
CI (`.ci/run`) installs what it uses (Debian packages where a tool is absent, pip for
requirements.txt), builds everything from source, runs `pytest` and then `signoff run` on every
configuration in `signoff/`.

The project needs `signoff`, the sign-off command installed on the machine, which runs every
bench at the typical, slow and fast corners and judges each figure against the specification.
Its last line is its verdict, and only `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` the verdict is at best `SIGNOFF OPEN`. Other tools: ngspice (with d_cosim
and Icarus for the logic), xschem, Icarus Verilog, Magic, Netgen and KLayout (for the drawn
multiplexer), patch, Python with NumPy, SciPy, matplotlib and scikit-rf, OpenROAD-flow-scripts in `$FLOW_HOME`
with OpenROAD and Yosys (for the logic's flow), and the SKY130 kit in `$PDK_ROOT`.

## Documents

| file | contents |
|---|---|
| doc/lane.rst | blocks, ports, timeline, the lane bench and how its measurements are made |
| doc/datasheet.rst | ports, operating conditions and measured figures |
| doc/design_review.rst | review cases, fixes and the runs that cover them |
| doc/logic.rst | spindle_logic: modules, ports, registers, bring-up, calibration and the margin scan, the logic bench |
| doc/prbs31_long_run.rst | 10^6 bits of PRBS31 on the link model at each corner (`make prbs31`) |
| doc/mux4_layout.rst, doc/mux4_layout.png | the drawn main-tap multiplexer: floorplan, extracted capacitance, its bench and fault |
| doc/crossed_corners.rst | every block's shortest bench at the crossed corners (generated by `make crossed`) |
| doc/flow.rst | the logic through the stock OpenROAD flow: constraints and results |
| doc/failures.rst | design failures met, with cause and fix |
| doc/channel_loss.png | channel SDD21, scikit-rf model against the ngspice netlist |
| doc/eye_far_end_tt.png, doc/bathtub_ss.png, doc/training_ss.png | far-end eye (lane bench, tt), bathtub and training trace (model bench, ss) |
