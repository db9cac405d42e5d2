# spindle-tx

spindle-tx is a 4 Gb/s NRZ current-mode transmitter slice on SKY130 at 1.8 V, the
accelerator-to-accelerator port of an inference card. A 32-bit word at 125 MHz is cut into
half-words by the logic, serialised by a CMOS flop chain to four 1 Gb/s lanes, retimed on four
quarter-rate phases and multiplexed to full rate by three CML 4:1 multiplexers (pre, main and
post taps, the pre and post cells scaled to their driver pairs), whose currents are summed in a resistively loaded driver at a differential pad. It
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
   hw -->[ser16to8]-->[ser8to4]-->[retimer: main, pre, post lanes]-->[mux4 drawn, mux4_pre, mux4_post]-->[driver]-->[pad_esd x2]--> channel --> 100 ohm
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

The figures below come from one sign-off run, called S6 in the datasheet:
`signoff run signoff/spindle_tx.toml` in `.ci/run` on a clean clone of the tree of commit 7a5c30b, at
tt_25C_1v80, ss_105C_1v71 and ff_n40C_1v89. The main-tap multiplexer is drawn in Magic
(doc/mux4_layout.rst) and simulated as extracted wherever it is placed; the other blocks are
schematic netlists with junction areas and estimated wire loads. Every block in a bench is
driven by the block that drives it in the lane, or by CMOS drivers through a real source
impedance, and loaded by its real next stages. The lane runs at the FFE codes trained on the
model and the trim code that the logic's calibration found on the model at that corner, and
compares 128 bits of PRBS7 a corner after a preamble of 48 bits. They show that the lane works and
prove no low error rate, and rates from the model are estimates with 2 ps rms random jitter and
1 mV rms noise. The previous sign-off's figures (S4) follow in parentheses.

| row (limit) | tt | ss | ff | bench |
|---|---|---|---|---|
| PRBS7 bit errors (0 over at least 127 bits) | 0 of 128 | 0 of 128 | 0 of 128 | lane |
| far-end eye height (at least 50 mV) | 173.3 mV (174.1) | 140.2 mV (140.6) | 166.9 mV (167.2) | lane |
| far-end eye width (at least 0.45 UI) | 0.814 UI (0.816) | 0.770 UI (0.772) | 0.839 UI (0.842) | lane |
| latency from the edge that takes the word (at most 24 UI, stretch 18 UI) | 17.43 UI | 17.71 UI | 17.17 UI | lane |
| energy (at most 45 pJ/bit at tt) | 13.60 pJ/bit | 12.46 pJ/bit | 14.48 pJ/bit (14.47) | lane |
| W2-W1 after calibration, worst of quad -15, 0, +15 ps (at most 10 ps, stretch 5) | 2.25 ps (2.28) | 1.38 ps (1.74) | 1.99 ps (1.59) | skew |
| statistical eye width at 1e-12 (at least 0.15 UI, estimate) | 0.725 UI | 0.714 UI | 0.706 UI (0.707) | model |
| near-end swing, FFE off, worst of -40 and 105 C (at least 0.48 Vppd) | 0.583 Vppd | 0.619 Vppd | 0.541 Vppd | driver |

Every other figure, the figures of the earlier sign-off runs, and the modes (2 and 1 Gb/s, test
patterns, polarity, error injection) are in [doc/datasheet.rst](doc/datasheet.rst). The main-tap
multiplexer's own sign-off (`signoff run signoff/mux4.toml`) ends `SIGNOFF PASS`. The lane's
ends `SIGNOFF OPEN` on five rows that stand in `signoff/pending`, which CI prints, each with its
reason and the design attempts recorded in doc/failures.rst: two of the specification's rows,
the de-emphasis with a tap at code 0 (post_tap_off and pre_tap_off, limit +-0.1 dB), and three
of the project's own, the current dip at each multiplexer's tail pin at ff in the driver deck
(limit 20 %). Everything else that the specification asks for is built and met. The far-end eye
at ss is below that of S2 (doc/datasheet.rst), and doc/failures.rst says why.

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
(tests/cases/skew_table_*.csv) from the skew bench at each corner with mux4 extracted; each
table records a digest of the clock-path netlists it was made from, and a test fails when
today's build differs. `make crossed` runs each
block's shortest bench at the crossed corners and writes [doc/crossed_corners.rst](doc/crossed_corners.rst).
`make prbs31` runs the model bench at tt, ss and ff and then sends 10^6 bits of PRBS31 through
the link model at each (doc/prbs31_long_run.rst). `make lane-op` runs the lane at ss under two
operating-point methods and a longer preamble, and `make lane-2g` runs it at ss at 2 Gb/s, with
the logic's rate mode (doc/lane.rst); neither is part of CI.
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
| doc/logic.rst | spindle_logic: modules, ports, the word port's timing, registers and modes, bring-up, calibration and the margin scan, the logic bench |
| doc/prbs31_long_run.rst | 10^6 bits of PRBS31 on the link model at each corner (`make prbs31`) |
| doc/mux4_layout.rst, doc/mux4_layout.png | the drawn main-tap multiplexer: floorplan, extracted capacitance, its bench and fault |
| doc/crossed_corners.rst | every block's shortest bench at the crossed corners (generated by `make crossed`, last run on the decks before they placed their real neighbours, and not run since) |
| doc/flow.rst | the logic through the stock OpenROAD flow: constraints and results |
| doc/failures.rst | design failures met, with cause and fix |
| doc/channel_loss.png | channel SDD21, scikit-rf model against the ngspice netlist |
| doc/eye_far_end_tt.png, doc/bathtub_ss.png, doc/training_ss.png | far-end eye (lane bench, tt), bathtub and training trace (model bench, ss) |
