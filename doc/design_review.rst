Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the specification and
the plan, and who reported faults they could show with a worked case. The plan was then fixed.
A second reading of the plan and the specification added cases C1 to C3. The first lane was then
read as netlists and waveforms (R9), and the plan for the logic, the drawn multiplexer and the
flow was read against the specification and the landed project (R10 to R14). Before the clock
level, the detector, the logic and the model were designed, their design was read once more for
faults between the parts (D1 to D4), and every block's shortest bench was run at the crossed
corners (X1). The plan of the drawn multiplexer was read for faults before it was drawn (L1 to
L5), and so was the plan of the margin scan and the PRBS31 long run (M1 to M5). The signed-off
lane was then read again as netlists, decks, logs and waveforms (R15 to R24), and so was the plan
of its repairs (R25 to R29); the rows here are those that the benches now cover. The design of
the word's path to the pad, the serialiser's known start, the flop cells and the logic's modes
was read for faults between the parts before it was built (W1 to W5), and so was the design of
the multiplexer's tail and handoff, the scaled tap multiplexers and the driver's tails (A1 to
A5). The table gives
each case, its severity, the fix and the test or run that covers it, with the result as it stands. Results name their run (bench, corner,
schematic or model). "Not run yet" means the part that runs the case is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - S250 rose on the edge it was meant to enable, so H was captured one CK500 edge late,
       racing the launch of H+1, and bytes came out swapped at ff.
     - fatal
     - S250 rises one CK500 period before the capture edge and falls on it. The capture flops
       take S250 through a recirculating mux, so the capture edge carries no gate delay.
     - ``r1`` bench (0x00FF and 0xFF00 alternating, kit output flops, div2, ser16to8), rows
       r1_byte_order and r1_capture_time at tt and ff. Block runs: no order error over five
       half-words, capture 1.918 ns (tt), 1.882 ns (ff), 1.962 ns (ss) after the nominal
       CKLD edge. The lane's bit errors cover it at every corner.
   * - R2
     - With div2 on CK0 the retimer had no room at ss, and each handoff that slips past a
       window costs a nibble (4 UI).
     - serious
     - div2 on CK270, custom lvt flops, latency in 1 ns slots, B3's pre lane taken from the
       lanes. Bits 1 and 3 for the B2 window are launched on CK0, because on CK90 they
       settled only 21 ps before the window at ss.
     - The lane bench prints the setup and hold margin of every handoff. ``r2`` bench (nibble
       pairs whose bit 0 and bit 4 differ): no error at tt, ss and ff in block runs. Lane
       bench at tt, ss and ff: no bit error over 128 bits, latency 17.05 to 17.56 UI (no
       slip), smallest margin 97 ps (hold of the B3 pre-lane latch at ff).
   * - R3
     - At ff with +15 ps of quadrature and a 9 mV comparator offset, one calibration pass ran
       out of trim reach, and the part was flagged although it could be calibrated.
     - serious
     - Comparator offset sigma at most 1.5 mV, reach per pass at least 22 ps at ff, flag from
       the averaged code only, mismatch row with quadrature error.
     - ``trim`` bench: 27.7 ps early and 25.7 ps late at ff. ``dcd_offset`` bench: offset sigma
       0.90 mV over 20 samples at tt. ``logic`` bench on
       the ff table with +15 ps and +-4.5 mV: no flag, loaded code within one code of the
       offset-free null, also on the table scaled to 22 ps of reach. ``skew`` bench, row
       skew_after_cal_mismatch (5 samples at +-15 ps, tt): -0.53 to 2.94 ps.
   * - R4
     - CKLD falls as CK0 rises, so a release flop on those coincident edges could start CK500
       a nanosecond early or late.
     - serious
     - Release sampled on CKLD falling, then CK180 rising, then CK270 falling. The last stage
       uses CK270's falling edge, which gives each flop at least 0.5 ns.
     - ``r4`` bench, CKLD skewed by -150, 0 and +150 ps at -40 and 105 C on every corner, rows
       r4_ck500_phase and r4_s250_phase. Block runs: CK500 lag 0.20 to 0.32 ns and S250 lag
       0.28 to 0.45 ns, with no change from the skew.
   * - R5
     - A single 20 ns RC left 3.75 mV of ripple, sampled at a fixed phase, which survives the
       complement average as about 3 ps of W2-W1.
     - moderate
     - A 2 to 5 ns pole ahead of a tau of at least 50 ns, ripple under 0.3 mV.
     - dcd_detect: 20 kohm and 200 fF (4 ns), then 50 kohm and 1 pF, into a preamplifier and a
       StrongARM. ``dcd`` bench, rows dcd_ripple and dcd_trip_spread: ripple at most 0.035 mV,
       trip-point spread over five cmp_clk phases on 1010 and 0101 at most 0.008 mV (tt, ss,
       ff, schematic).
   * - R6
     - With full taps at 105 C the driver's off devices carried 0.7 to 3.4 mA of the main
       tail.
     - serious
     - mux4 swing at least 0.75 V at every corner, 47 ohm loads, corrected common-mode line.
     - ``driver`` bench, row driver_off_side at -40 and 105 C on every corner, gates at a 0.75 V
       swing: largest off-side current 0.097 % of its tail (post pair, ss, 105 C). The post
       de-emphasis from the measured tails is 9.63 dB at ss and 105 C against 9.52 dB measured.
   * - R7
     - With the post tap reversed, training picks post 0 and pre-only FFE still passes the
       statistical eye row, so the planted fault could escape.
     - serious
     - The circuit fault that must move a model row is the main pair's outputs crossed.
     - Fault driver_main_crossed (tests/faults/driver_main_crossed.patch) on the ``model``
       bench: training keeps FFE off and stat_eye_width reads 0 UI at tt (run by hand on a
       patched copy); the sign-off run checks it at every corner. The clean model bench gives
       0.72 UI at tt.
   * - R8
     - With loads at 62 ohm and 750 fF at the pad, return loss fell to 11.3 dB.
     - moderate
     - 47 ohm loads (39 to 58 ohm over corners) and at most 450 fF at each pad.
     - ``driver`` bench, row return_loss at -40 and 105 C. Block runs: 16.8 dB worst (ff,
       -40 C, full codes), pad node at most 375 fF.
   * - C1
     - At ss the B3 pre lane was sampled on CK90 50 ps before its data was valid, so one bit
       in eight got a wrong pre-tap value while the PRBS rows still passed.
     - serious
     - A latch transparent while CK90 is high, closing on CK90 falling.
     - ``r2`` bench, row r2_pre_lane_b3: no error at tt, ss and ff in block runs. The lane
       prints the latch's setup and hold.
   * - C2
     - No row checks that the routed logic delivers the half-word by 1.2 ns. With 0.8 ns of
       clock insertion, a 0.61 ns flop and a 0.3 ns buffer at ss, H arrives at 1.71 ns.
     - serious
     - The flow must constrain hw[15:0] to arrive within 1.2 ns of the CKLD pin with
       propagated clocks, and the lane's output register must be clocked through the routed
       insertion delay.
     - ``flow`` bench (row hw_arrival, at most 1.2 ns): 0.980 ns at the slow corner and 0.329 ns at the fast one. The output
       register is clocked from the CKLD pin's net, as outreg is in the lane, so the lane's
       handoff margins need no insertion delay added.
   * - C3
     - The logic had no word clock, so the user's word and ser32to16's half-select could
       differ in phase and every word could be torn.
     - serious
     - ser32to16 outputs word_clk from its own divider and takes the whole word on one CKLD
       edge of it. Since R25 that is the edge at which word_clk falls.
     - ``logic`` bench, case "32:16 order with word_clk" (tb/tb_logic.sv): a word changed just
       after the other edge still arrives whole.
   * - R9
     - The four phases were loaded unequally (retimer ranks and div2 on some phases only), so
       W2-W1 before calibration was +22 ps at tt, +31 ps at ss and +16 ps at ff, which left
       under 5 ps of trim reach at ff with +15 ps of quadrature error.
     - serious
     - clkbuf drives the multiplexers and the CMOS side from separate output stages, so the
       mux-side phases carry equal loads. The four buffers, their trim wiring and the wire
       loads form the level clkquad.
     - ``skew`` bench at quad 0, before_ps (code 32): -0.33 ps at tt, -0.50 ps at ss, -0.20 ps
       at ff; project row skew_before_quad0 at +-6 ps. The lane's handoff margins moved by under
       10 ps (lane bench, every corner).
   * - R10
     - The trim deck placed its own clkbuf copies, so a slip in tx_lane's phase wiring could
       not reach the trim rows.
     - serious
     - tx_lane, the trim deck and the skew bench's clock path all place clkquad.
     - Moving trim90 from the CK90 buffer to the CK0 buffer in clkquad, on a copy: early -32.8 ps
       and late -30.9 ps at tt, so both trim rows fail. Fault trim_on_ck0
       (tests/faults/trim_on_ck0.patch) fails trim_range_early at every corner in the sign-off
       run.
   * - R11
     - A 3 sigma offset at the measured sigma leaves one pass inside the trim's reach, so the
       offset case could not catch a single pass, and a stuck comparator never timed out.
     - serious
     - The offset case uses 4.5 mV and checks the loaded code within one code of the
       offset-free null. A stuck comparator sets the flag and its own status bit.
     - ``logic`` bench, 30 cases pass. Fault cal_single_pass on a patched copy: the R3 cases
       load codes 14 and 21 for a null of 17.6 (ff table), so logic_bench fails.
   * - R12
     - With skew_cal in the bring-up the lane would wait microseconds for its first bit, and
       the lane has no detector.
     - serious
     - A register selects a bring-up that skips skew_cal and loads the codes found on the model.
     - ``logic`` bench cases "skip_cal bring-up" and "lane_cosim timeline". The lane bench runs
       spindle_logic in d_cosim on that path with the trained and calibrated codes, and checks
       the codes the logic drives at the first data edge.
   * - R13
     - One lane run took 22 CPU minutes, so CI would not fit in 30 minutes with the new runs.
     - serious
     - The lane's cost was profiled and cut; every bench prints its CPU seconds.
     - Lane bench: clock edges written to 12 digits, KLU, a 10 ps step limit and xtrtol 7 cut a
       65.5 ns lane from 1252 to 1503 CPU s to 275 to 345 CPU s, with the eye height 0.30 % lower.
       The lane prints lane_cpu_s_per_bit. With the later cuts (doc/failures.rst, CI time),
       ``.ci/run`` on a clean clone took 25.0, 26.8 and 28.8 minutes in three runs, and 11.6
       minutes (68.0 CPU minutes) once the calibration runs were shared within a sign-off run,
       which R15 removed again.
   * - R14
     - The clock path and the drawn multiplexer could each use the whole 6 ps residual.
     - serious
     - The clock path closes within +-3 ps on the schematic multiplexer; the +-6 ps row on the
       whole path must hold after extraction.
     - Schematic: before_ps at quad 0 within +-0.50 ps at every corner (``skew`` bench). With the
       multiplexer extracted: -0.46 ps at tt, -0.61 ps at ss, -0.21 ps at ff (``skew`` bench,
       mux4 extracted), and the mux4 bench alone -0.08 ps at every corner.
   * - D1
     - The detector's slow pole is (R1 + R2) C2, so a 100-cycle wait was only 3.3 time
       constants, and the first decision after the static bias wait was 10 mV short of settled.
     - serious
     - Detector settle reset value of 300 CKLD cycles (eight time constants at the slowest
       corner), a wait after every code or pattern change, ten time constants of pattern before
       the first decision, and a detector model with memory in the logic bench.
     - ``dcd`` bench: tau 83 to 122 ns over corners (row dcd_tau, 50 to 150 ns). ``logic``
       bench case "detector wait of 1 tau" loads a wrong code (24 for a null of 18.9), so the
       bench sees settling.
   * - D2
     - An abs(c1 - c2) limit of 12 flagged a part that could be calibrated at the trim's reach
       floor (13 codes apart at ff with 4.5 mV).
     - serious
     - Limit reset value 20.
     - ``logic`` bench, R3 case on the ff table scaled to 22 ps of reach: no flag.
   * - D3
     - Nine trim codes of pad runs for each skew point would have taken 200 to 440 CPU minutes
       in CI.
     - serious
     - The skew bench takes the trim's shape from the trim deck and only three short pad runs
       (code 32, one far code, the code found); the comparator offset comes from DC inputs.
     - ``skew`` bench: about 150 CPU s a run at tt (command log of each run).
   * - D4
     - The channel's ABCD is per side, and a per-side frame with a 100 ohm load put the far-end
       peak 38 % high.
     - moderate
     - The model works in the differential frame (B doubled, C halved, 100 ohm with 100 fF).
     - tests/test_model_link.py: the model's far end from a recorded near end matches ngspice
       within 0.02 % of the peak; the per-side frame is off by more than 20 %. In the model
       bench, each tap-step run's far end agrees with the model's within 0.01 % of the swing.
   * - X1
     - At the crossed corners (slow and cold, fast and hot at low supply, passives against
       transistors), dcd_detect missed its rows at ss -40 C 1.71 V and ff 105 C 1.71 V: its
       bench read the output 3 ns after the clock edge, and the kit's NAND latch was too slow
       to hold the decision there.
     - serious
     - The bench reads the output where the logic reads it, one CKLD cycle after the pulse,
       and the latch is built from lvt NAND gates.
     - ``make crossed`` (doc/crossed_corners.rst): every block's shortest bench meets its rows
       at ss_n40C_1v71, ff_105C_1v71, ss_105C_1v71_rclow and ff_n40C_1v89_rchigh.
   * - L1
     - Capacitance-only extraction sees a slipped clock wire only by its capacitance, and a
       detour of 15 to 25 fF moves W2-W1 by only about 4 ps at ff: a fault that small could
       pass unseen if the clean cell sat near a limit.
     - serious
     - The fault's detour adds 18 fF to ck90_buf. The clean cell's W2-W1 is recorded, and
       the fault rebuilds the layout from the patched script (``build = "make layout"``).
     - ``mux4`` bench, extracted: clean -0.08 ps at every corner; fault mux_clock_wire
       -9.3 ps at tt, -14.0 ps at ss, -7.1 ps at ff, caught by mux4_width_mismatch.
   * - L2
     - The block bench drives the clock pins through 50 ohm, so it cannot see a difference
       in pin load that the lane's clkquad would turn into skew.
     - serious
     - Each clock input is drawn the same way, and the pin nets are compared on the
       extraction. The lane's skew bench runs with the extracted multiplexer.
     - Extraction: clock pins 2.04 to 2.07 fF. ``skew`` bench with the extracted multiplexer:
       before_ps at quad 0 in the README, next to the schematic figures.
   * - L3
     - The clock channel balances the four clocks only for some orders of the tracks; with
       complementary clocks side by side, their coupling would add 2.5 fF to one pair.
     - moderate
     - Tracks ck0, ck90, ck180, ck270 from the bottom, each between vss shields.
     - Extraction: ck0_buf to ck270_buf 15.62 to 15.72 fF; ck0 plus ck180 less ck90 plus
       ck270 is -0.016 fF.
   * - L4
     - The generator's width is that of one finger, and its resistor length is the body's;
       a slip in either changes the swing with no DRC error.
     - moderate
     - Widths per finger in the script; LVS compares W, L and the finger count.
     - ``signoff run signoff/mux4.toml``: LVS match, 34 devices, both resistors l = 3.
   * - L5
     - The block bench holds 1010 only, while the lane's skew bench averages 1010 and 0101,
       so a difference between rising and falling crossings would count twice on the block.
     - minor
     - Kept. For a linear output stage the rising and falling differential crossings meet at
       the same time, whatever the imbalance between out_p and out_n.
     - ``mux4`` bench: the four clock-to-output delays, two rising and two falling crossings,
       agree within 0.25 ps on the extraction.
   * - M1
     - The scan's status bits were planned at STATUS[7:6], which c1 already holds, so a
       normal bring-up (c1 = 31) would read as a scan running and done. A scan time-out
       written into the bring-up's timeout field would look like a failed calibration.
     - serious
     - scanning, scan_done and scan_timeout sit in STATUS[26:24]. The bring-up's timeout
       field and the status[5:0] port are left alone.
     - Logic bench, time-out case: the scan stops after 6 decisions with scan_timeout and
       scan_done set and the bring-up time-out at 0 (34 cases, 0 failures).
   * - M2
     - In data mode the pattern would be ORed into PRBS7 (the comparator then reads 1 at
       every code), override would hold the trims at one code, FFE would stay on, a scan
       after a bias time-out would see no pattern at all, and a scan strobe in CONTROL would
       rewrite the data mode.
     - serious
     - SCAN has its own address (5). During a scan the data source is dropped, override is
       ignored and pre = post = 0. A scan is taken only when the bring-up is done with run_d
       high and no scan runs.
     - Logic bench: scans before the start, during calibration and after a bias time-out are
       ignored; a scan with override set and FFE codes non-zero steps the trims with FFE off
       and the pattern alone, then PRBS7 resumes with no error. Planted slips in
       tests/test_rtl.py (override in force, data source kept, scan during calibration, scan
       after a bias time-out) are each caught.
   * - M3
     - A shift register puts code 0 at bit 0 only after all 64 shifts, so a scan cut short
       leaves the bits misplaced; a bench that excuses one code either side of the flip cannot
       see a one-code shift or a swapped pattern sense.
     - serious
     - Each curve bit has its own enable decoded from the code. The bench builds a zero-noise
       table with codes 3 and 50 of the opposite sign, which calibration never visits, and
       checks every bit against the sign worked out for the pattern asked for.
     - Logic bench: 1010 reads 0xfffbffff_fff80008 and 0101 reads 0x00040000_007ffff7, all 64
       bits as worked out from the table. Slips "scan curve stored in reverse" and "0101 scan
       stores the inverted decision" are caught.
   * - M4
     - The read port was already the worst path at the slow corner (reg_addr to reg_rdata,
       +0.178 ns). Two more 32-bit sources in its multiplexer would cost an extra gate level.
     - serious
     - One source in the read multiplexer, a 2:1 selection of the curve on a register bit
       that the last SCAN write set.
     - ``flow`` bench on the logic with the scan: every flow row met (the datasheet and
       doc/flow.rst give the figures of the sign-off run).
   * - M5
     - The model bench printed only the codes and the eye, so the long run had no edge
       offsets or eye centre to read. One ``signoff sim`` call per corner would empty the
       folder of the one before, and a Gaussian tail at Q above 38 underflows to a rate of 0.
     - serious
     - The model bench writes model_found.json. ``make prbs31`` runs the three corners in
       one call, and the rate is printed as log10 from ``log_ndtr``.
     - tests/test_long_run.py (known answers, a Q whose rate underflows, missing and garbled
       input). ``make prbs31``: 0 errors in 10^6 bits at tt, ss and ff (doc/prbs31_long_run.rst).
   * - R15
     - The skew, model and lane benches kept calibration runs under a hash and copied them to
       each other within a sign-off run (64 runs, 23.6 CPU minutes), so the ff statistical eye
       of the model bench came from the lane bench's process.
     - serious
     - bench/shared_runs.py and its tests are gone. Each bench runs every deck it needs in its
       own folder, side by side on threads within the bench, through the one runner
       ``bench/spice.py``, and logs each run with its CPU seconds. The skew bench's table comes
       from its own two clock-path runs, so it runs no trim deck.
     - Sign-off run S1 (doc/datasheet.rst): every command log of the skew, model and lane
       benches lists only runs of its own folder. CI's CPU is in doc/failures.rst, CI time.
   * - R20
     - The driver bench drove the driver's gates from PULSE sources at assumed levels, r1 and
       r2 put PWL sources on IP inputs, the skew bench fed mux4 from bench inverters with the
       retimer's outputs on 25 fF, and the lane held the bias enable with an ideal source.
     - serious
     - The driver deck places the three extracted mux4 on the bias block's tails, fed by copies
       of the retimer's output stage and of clkquad's multiplexer-side buffers. r1 places the
       whole lane and r4 div2 with outreg, ser16to8 and ser8to4, behind inverter pairs of a logic
       flop's strength; r2 places the retimer's mux4, bias, driver and pads. The clock-path deck
       drives the multiplexers from the real retimer. The lane drives en from the logic's bias_en,
       and the bias block got a start-up kick so that the first half-word still leaves at 40 ns.
     - Sign-off run S1: driver, r1, r2, r4, skew and lane rows at every corner (doc/datasheet.rst,
       earlier figures beside today's). post_tap_off and pre_tap_off miss with the real drive and
       stand in signoff/pending after three recorded attempts (doc/failures.rst).
   * - R22
     - The logic bench ran on skew tables made before the multiplexer was drawn, whose headers
       said schematic, and the skew step fell back to no quadrature error.
     - moderate
     - ``make tables`` remakes the tables from today's netlists with mux4 extracted; each header
       names its corner, netlist and make target and holds a digest of clkquad, clkbuf, mux4 as
       extracted, driver, pad_esd and dcd_detect. The skew step refuses a missing
       SIGNOFF_QUAD_PS.
     - tests/test_skew_tables.py (a stale digest and a missing one fail; the committed tables
       match today's build) and tests/test_lane_bench.py (missing or garbled quadrature error).
       Logic bench: 34 cases, no failure, on the remade tables.
   * - R23
     - The README's "mux4 schematic" W2-W1 row came from no sign-off run.
     - minor
     - The row is gone. The README keeps a headline table and the datasheet the rest, each
       figure once and naming its run.
     - README and doc/datasheet.rst, figures of sign-off run S1.
   * - R24
     - bench/lane.py held two ngspice runners and the lane's deck as Python strings, and
       clockpath.py and detector.py held their own runners with other error checks.
     - style
     - One runner (``bench/spice.py``) for every bench. The lane's deck is ``bench/lane.sp``,
       whose codes, stop time and top come from ``lane_setup.spice``, which the bench writes. A
       co-simulation that reports it never started ends the run at once, because d_cosim can
       leave ngspice waiting for ever.
     - tests/test_spice.py: a clean deck, a missing include, an unknown model, each failure
       line, a non-zero exit, a hung co-simulation and two runs side by side each counting their
       own CPU.
   * - R16
     - The word waited one load cycle that the latency figure did not count: the logic took the
       word on one CKLD edge and launched its low half on the next, and the lane measured from
       the launch, so from the take the latency was 33.4 UI at tt and 33.7 UI at ss.
     - serious
     - On the edge that takes a plain 4 Gb/s word (user word, PRBS7 or PRBS31, no mode), its
       low half goes from the port or the generator's register through the half-word select
       straight into the output register, and only the high half is held. Every mode goes
       through the held path and costs one load cycle (16 UI at 4 Gb/s), which doc/logic.rst
       states.
     - Lane bench: the co-simulation brings out the logic's take strobe, and the bench measures
       from the CKLD edge that took the first data word and fails unless outreg launched the
       first half-word on that edge. Sign-off run S2: 17.42, 17.72 and 17.16 UI at tt, ss and ff from the take edge (S1 gave 17.41, 17.71 and 17.15 UI from the launch, then one load cycle after the take). Logic bench: every
       mode's half-words checked on the edge they are due.
   * - R21
     - The serialiser had no reset, so the pad carried the latches' power-up pattern until the
       divider ran, and the ss eye moved from 129.0 to 138.2 mV with the operating-point
       method alone.
     - moderate
     - ser16to8's flops are reset to 0x5555 and 0x55 from a buffer on div2's last release
       stage, so with CK500 stopped the lanes read 1, 0, 1, 0 and the pad idles on 1010. The
       logic sends 0x5555 outside data and calibration. The lane compares its bits after a
       preamble of 48 bits.
     - ``make lane-op`` (lane at ss_105C_1v71, three runs): 149.95 mV and 0.7864 UI under
       direct Newton with source stepping and under ngspice's gmin stepping (0.000 % apart),
       and within 0.92 % (height) and 0.58 % (width) with an 80-bit preamble, latency 17.720 UI
       in both. Residual of the pre-data record at the first compared bit -0.19 % of the
       cursor. ``bench/reset_idle.sp``: 1010 at the pad from the clocks' start to the first
       data at tt, ss and ff. Handoff margins in S2: smallest 98.2 ps, the hold of the B3 pre-lane latch at ff, as in S1.
   * - R24 (cells)
     - retimer and ser16to8 were flops drawn as loose devices with 1,126 and 1,606 labels and
       no wire.
     - style
     - The flops are leaf cells (flop_capture, flop_output, flop_retime, flop_retime_half,
       latch_pre, retime_driver), one per size class, because one or two cells would have
       changed device widths and with them the balance of the clock phases' loads (W4).
       ``xschem/generate.py`` draws the cells, ser16to8, ser8to4 and the retimer with wires
       along the signal path. div2 keeps its drawing, because its gated flops fit no cell.
     - ``xschem/compare.py`` against the flat netlists of ac571de: the same circuit device by
       device apart from the reset devices, clock gate width per phase unchanged.
       tests/test_flop_cells.py (no net on one pin only, no repeated name). r1, r2, r4, trim
       and lane rows in S2 at every corner; ``make tables`` remade the skew tables (moved by
       at most 0.40 ps a code).
   * - R25
     - The word port had three launch models (ser32to16's header, the logic bench, the SDC),
       and gates on the direct path would have broken setup.
     - serious
     - The user launches on word_clk rising and the IP takes the word on the next CKLD edge,
       where word_clk falls. word_clk's flop sits on the CKLD pin's net beside the output
       register and is a generated clock in the SDC, and the word's input delay (0.8 ns of the
       user's clock-to-out and wire) is set against it. One AND-OR and the error-injection XOR
       on bit 0 are all that sit between the port and the output register.
     - Flow bench, rows flow_word_setup/hold_slow/fast: setup +0.298 and +2.352 ns, hold +0.682 and +0.202 ns at slow and fast, the word at its port 1.842 ns after the CKLD edge at slow. With 1 ns added to word_clk's
       port net by hand, the word's setup slack at slow fell from +0.298 to -0.751 ns.
   * - R26
     - At 2 Gb/s the 1010 pattern would become 1100, whose detector gain is zero, and inverted
       polarity would reverse the loop's sign.
     - serious
     - Modes act on data sources only. skew_cal's 1010 and 0101 and the margin scan bypass
       rate, polarity, pattern and error injection.
     - Logic bench: bring-ups with calibration at 2 Gb/s, at 1 Gb/s and with polarity inverted
       each end in data mode with no flag (59 cases, no failure, in S2).
   * - W1
     - An error-injection write or a rate change while data ran would have moved a word from
       the direct to the held path mid-stream, dropping or colliding a half-word, so one
       injection would show as 16 errors or a slip.
     - serious
     - The path is chosen only when data starts. A mode write while data runs stops data at the
       next take edge and restarts it one word later in the new mode. An injection inverts bit
       0 of the next word taken and never changes the path.
     - Logic bench: 36 strobes in 1000 words for PRBS31 and for the user word, on both cycles of
       a word, give exactly 36 errors, all on bit 0, and no slip. Restart cases for rate,
       polarity and data_mode.
   * - W2
     - With a 1010 idle the first upward crossing after the take edge is an idle bit, so the
       latency would read about 0.6 UI, and a zero run before the data leaves a tail the
       single-sample preamble rule cannot see.
     - serious
     - The lane finds bit 0 by aligning the pad to the idle followed by the data, and sizes the
       preamble from the residual that the whole pre-data record leaves at the first compared
       bit.
     - tests/test_measure.py (1010 before the data, a launch one edge late or early, a swapped
       pad or clock, missing input). ``make lane-op`` as in R21.
   * - W3
     - The word was timed against CKLD while the user launches it on word_clk, which left the
       clock tree 1.85 ns after the edge at the slow corner, so no user could meet 2.0 ns.
     - serious
     - As R25: word_clk's flop on the CKLD pin's net and a generated clock.
     - Flow bench: word_clk reaches its port 1.042 ns (slow) and 0.373 ns (fast) after the CKLD pin in S2.
   * - W4
     - One flop cell could not keep the flops' widths (clock gates 2.3 to 5.6 um), and a reset
       hung on div2's r2 stage would have eaten F3's sampling margin at ss and started CK500
       a nanosecond late.
     - serious
     - One cell per size class, and the reset from a buffer on the last release stage (r3).
     - r4 deck with the reset wired (tt, ss, ff, -40 and 105 C, CKLD skew -150, 0 and +150 ps):
       lags within 3.7 ps of ac571de, F2 to F3 margin at least 591 ps, reset released 0.15 ns
       (ss) to 0.28 ns (ff) ahead of CK500's first rise.
   * - W5
     - The plan added runs to a CI already over its CPU budget and named no cut.
     - serious
     - The operating-point comparison and the 2 Gb/s lane are make targets, never in CI, and
       the cuts that leave every figure where it was are kept (doc/failures.rst).
     - CI's CPU in S2: 243.0 CPU minutes (user 239.2, system 3.8) and 2684 s of wall time for the whole of ``.ci/run``, over the 150-minute budget (doc/failures.rst, CI time in S2).
   * - R29
     - The trim deck loaded the clock level with capacitors fitted once to the lane.
     - serious
     - The trim deck places the three extracted mux4 with the bias, driver and pads, the
       retimer and div2, and steps the code in one transient from drivers as strong as the
       logic's outputs. It also prints inl_ps, the distance of the shift from the straight lines
       that the skew bench's table uses.
     - Trim bench in sign-off run S1: every trim row met at every corner (doc/datasheet.rst);
       fault trim_on_ck0 caught at every corner.
   * - R17
     - The multiplexer's tail left saturation at ss and the current through the switches dipped
       at every handoff.
     - serious
     - W 36 switches, W 20 pairs and larger local buffers whose rising edge leads the falling one;
       tails from a short unit (6.5/0.35, nf 2) with a third of the old drain capacitance, the
       post tail one unit short; no capacitance added on the tail. mux4 redrawn at the new
       sizes.
     - mux4 configuration: DRC, LVS and mux4_width_mismatch on the extraction, rows
       mux4_tail_headroom (at least 0.1 V), mux4_tail_dip (ammeter at the itail pin, at most 20 %)
       and mux4_static_swing (at least 0.75 V) at every corner; driver deck rows on the bias
       block's own three tails. Results in doc/datasheet.rst (sign-off run S4). The driver deck's
       dip at ff on the extraction is open (doc/failures.rst, handoff dip of the extracted
       multiplexer).
   * - R18
     - The FFE's post tap ended at its range, partly because the driver's tails ran up to 7.9 %
       under nominal at ss.
     - serious
     - The reference device sits under a replica of an on pair device (MR6), so its drain follows
       the driver's common node; units and reference at 10/0.625; lvt code switches. Post LSB
       0.3 mA (9.3 mA full scale) with a W 60 pair. Training flags a code at a range end.
     - Driver deck row driver_tail_error (at most 3 % at full and mid-scale codes, every corner,
       -40 and 105 C). Model bench row trained_post_fraction (at most 0.85) and the flag lines.
       post_tap_range, pre_tap_range, return_loss and driver_off_side stay met.
       driver_main_crossed remade and caught. Sign-off run S4: tail error at most 2.52 % (ss,
       105 C), trained post 21 of 31 (0.677) at every corner, return loss at least 12.15 dB (ff).
   * - R19
     - The three taps reached the pad up to 20 ps apart.
     - moderate
     - mux4_pre and mux4_post, generated from mux4 at 1/4 and 3/4 of its tail and widths with
       their loads scaled, aligned by their load resistance, an added MIM load on post and the
       pre cell's local buffers.
     - Model bench rows tap_spacing_pre and tap_spacing_post (at most 3 ps), tap steps in which
       only the tap under test switches. S4: pre -2.42, +1.68, -0.98 ps and post +1.05, +0.93,
       -1.82 ps (tt, ss, ff); energy at tt 13.60 pJ/bit against 14.23 in S2.
   * - R27
     - The multiplexer's new rows would have measured a copy of its tail behind an ammeter that a
       tail capacitance could hide.
     - serious
     - No capacitance on the tail inside the cell. The mux4 bench copies the bias block's main leg
       device for device (a drawn block's bench may hold only drawn cells) and a test fails when
       the copy differs from the bias netlist. The driver deck prints headroom and dip on the bias
       block's own tails, each behind an ammeter at its multiplexer's itail pin, and the output
       common mode beside it.
     - mux4 bench and driver deck rows at every corner (see R17). S4: headroom met on every
       tail; the driver deck's dip open at ff on all three tails (signoff/pending).
   * - R28
     - One parameterised multiplexer could not scale the taps.
     - serious
     - Two cells of their own, with no parameters, written by xschem/scale_mux4.py from mux4.sch.
     - tests/test_scaled_mux.py (device by device at the ratio); the lane's census fails unless
       tx_lane places exactly one each of mux4, mux4_pre and mux4_post. Both pass in S4's tests
       and lane bench.
   * - A1
     - A slower closing edge for a gapless handoff would let the lanes change while the closing
       branch still conducts: the lanes changed only 12 ps (ss) and 4 ps (ff) after the closing
       gate crossed mid-supply.
     - serious
     - The closing edge is no later than before at any corner. The lane times its windows at each
       multiplexer's own gates and prints the pin margins beside them. A retimer delay that gave
       at least 112 ps on both sides was built and not kept (latency, r2 reference).
     - mux4 bench stretch rows mux4_gate_rise and mux4_gate_fall; lane margins
       margin_window_before_ps and margin_window_after_ps at the gates. The 100 ps of the
       architecture's budget is not met at the gates: S4 after-margins -2.7, 3.8 and 2.2 ps (tt,
       ss, ff) (doc/failures.rst).
   * - A2
     - A reference held at ibias less an lvt device's Vgs cannot follow the driver's common node
       (0.45 to 0.83 V over corners).
     - serious
     - The reference drain is set by a replica of an on pair device with its gate at vdd.
     - driver_tail_error at every corner and both temperature ends (see R18). S4: at most 2.52 %.
   * - A3
     - The output common mode reads about half of the real dip, because the outputs' RC filters it.
     - serious
     - The rows gate on the ammeter at each multiplexer's itail pin. The common-mode dip is
       printed beside it.
     - mux4_tail_dip, mux_main_tail_dip, mux_pre_tail_dip, mux_post_tail_dip; mux4_cm_dip as a
       stretch row. S4: mux4 bench at most 17.7 %; driver deck open at ff (24.8, 27.0, 21.3 %).
   * - A4
     - With the wider post range the driver's common node moves with the post code, so a tail
       matched only at full code leaves the trained code off.
     - moderate
     - Tail errors printed at full and at mid-scale codes, and the row takes the worst.
     - driver_tail_error (see R18), at full and mid-scale codes in S4.
   * - A5
     - Scaling alone could not align the taps within 3 ps with a fixed output wire, and the post
       step by difference carried part of the main step.
     - moderate
     - The pre cell keeps no more than 7 fF of output wire and takes its own buffer ratio, post
       takes a MIM load, and each tap step switches only the tap under test.
     - tap_spacing_pre and tap_spacing_post (see R19), met in S4.
   * - T1
     - Behind a logic port buffer, trim[5] follows mid on each clock edge, so code 32 adds less
       delay than code 31.
     - serious
     - Code buffers in clkbuf, one unit per switch.
     - Trim deck rows trim_step, trim_monotonic, trim_mid_code, met in S6.
