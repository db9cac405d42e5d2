The logic
=========

``spindle_logic`` is the synthesised logic in front of the lane. It runs on the one clock CKLD
(250 MHz), cuts the user's 32-bit word, a PRBS or a test pattern into half-words for the lane's
output register at 4, 2 or 1 Gb/s, and brings the analog side up: bias enable, divider release,
skew calibration of the CK90/CK270 trim, and the FFE codes. Once the lane is up, it can also read
the skew detector at every trim code (the margin scan). The host talks to it through a small
register block.
``rst_n`` is asserted asynchronously and released through a two-flop synchroniser, so the
logic acts from the second CKLD edge after the release.

The sources are listed in ``rtl/spindle_logic.f`` in compile order (the package first).

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Module
     - File
     - Function
   * - spindle_logic
     - rtl/spindle_logic.sv
     - top, reset synchroniser, word mux and the override of the codes
   * - tap_regs
     - rtl/tap_regs.sv
     - register block
   * - bringup_seq
     - rtl/bringup_seq.sv
     - bring-up sequence and watchdog
   * - skew_cal
     - rtl/skew_cal.sv
     - successive approximation of the trim code on 1010 and 0101, and the margin scan
   * - prbs_gen
     - rtl/prbs_gen.sv
     - PRBS7, PRBS9, PRBS15, PRBS23 and PRBS31, 32 bits a word
   * - ser32to16
     - rtl/ser32to16.sv
     - word to half-words, ``word_clk``, the data modes and the calibration patterns
   * - spindle_pkg
     - rtl/spindle_pkg.sv
     - addresses, codes and reset values

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir
     - Meaning
   * - ckld, rst_n
     - in
     - clock and reset
   * - word[31:0]
     - in
     - user word, launched on ``word_clk`` rising and taken on the next CKLD edge, where
       ``word_clk`` falls
   * - word_clk
     - out
     - the clock on which the user launches words, 125, 62.5 or 31.25 MHz
   * - hw_d[15:0], run_d
     - out
     - half-word (bit 0 leaves first) and divider release, into the lane's output register
   * - bias_en
     - out
     - bias enable
   * - pre[3:0], post[4:0]
     - out
     - FFE codes to the driver
   * - trim90[5:0], trim270[5:0]
     - out
     - trim codes of the CK90 and CK270 buffers (mid code 32)
   * - cmp_clk, cmp_out
     - out, in
     - one detector decision per ``cmp_clk`` pulse
   * - reg_addr[2:0], reg_wdata[31:0], reg_we, reg_rdata[31:0]
     - in, in, in, out
     - register port. A write lands on the CKLD edge with ``reg_we`` high. ``reg_rdata`` is
       registered, so after each CKLD edge it holds the register that ``reg_addr`` selected
       before that edge.
   * - status[5:0]
     - out
     - {cmp_stuck, timeout[2:0], out_of_range, done}, the same bits as STATUS

Word port
---------

The user's logic launches each word on the rising edge of ``word_clk``, and the logic takes it
on the next CKLD edge, at which ``word_clk`` falls. We call that edge the take edge. At 4 Gb/s
with CONTROL's source (PRBS7, PRBS31, the user's word or zeros) and normal polarity, the low
half-word goes from the word port, or from the generator's register, through the half-word
select straight into the output register on the take edge. The high half is held for one cycle
and leaves on the next edge. Only one AND-OR, the select itself, lies between the port and the
output register, with the XOR of an injected error on bit 0. Every other mode takes the word
into a register on the take edge and sends its first half-word one load cycle later (see Data
modes). At 4 Gb/s, with the edges counted from a take edge k:

.. list-table::
   :header-rows: 1
   :widths: 14 14 34 38

   * - CKLD edge
     - word_clk
     - Word port
     - Output register launches
   * - k - 1
     - rises
     - the user launches word A
     - the high half of the word before
   * - k
     - falls
     - A is taken
     - A[15:0]
   * - k + 1
     - rises
     - the user launches word B
     - A[31:16]
   * - k + 2
     - falls
     - B is taken
     - B[15:0]

The lane's latency is counted from the take edge of the first data word. ``data_take``, a signal
inside spindle_logic, is high through every CKLD cycle whose ending edge takes a data word in
data mode, at every rate, so a bench can find that edge.

``word_clk`` comes from a flop on the CKLD pin net beside the output register, which the flow
moves there with the output register's 17 flops (``flow/post_cts.tcl``). The SDC declares
``word_clk`` a clock generated from ckld at its port, so its latency holds that flop and the
port buffer, and times the word against it. The user's logic must change the word between
0.1 and 0.8 ns after ``word_clk`` rises at the port. That budget covers the user's clock tree,
its flop and the wire to the port. With ``word_clk`` within 1.2 ns of the CKLD pin, as hw is,
the word reaches the port within 2.0 ns of the CKLD edge that launched it, and the flow checks
that total. Note that the low half has the rest of the cycle for the port buffer, the select and
the output register's setup, because the output register sits on the CKLD pin.

A run of the flow bench (``flow/run_flow.sh``) on the netlist with the modes, 4764 cells, routed
and timed at each Liberty corner alone with propagated clocks and a 5 % derate, gives:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - Slow
     - Fast
     - Row
   * - ``word_clk`` at its port after the CKLD pin (ns)
     - 1.042
     - 0.373
     -
   * - latest arrival of the word at the port (ns)
     - 1.842
     - 1.173
     - <= 2.0
   * - worst setup slack from ``word`` (ns)
     - +0.298
     - +2.352
     - >= 0
   * - worst hold slack from ``word`` (ns)
     - +0.682
     - +0.202
     - >= 0
   * - setup slack, ``word`` to the output register (ns)
     - +0.315
     - +2.352
     -
   * - hold slack, ``word`` to the output register (ns)
     - +1.715
     - +0.677
     -

The last two rows come from ``report_checks`` on the same routed design. With 1 ns added by hand
to the net from ``word_clk``'s port buffer to its port (``set_assigned_delay`` before the SDC is
read), the worst setup slack from ``word`` at the slow corner falls from +0.298 to -0.751 ns, so
the constraint follows ``word_clk``'s own path.

Bring-up
--------

Writing CONTROL with ``start`` set starts the bring-up. It runs once after each reset, and
a start in any other state is ignored. With calibration the steps are:

1. ``bias_en`` rises and the logic waits the bias settle.
2. ``run_d`` rises. FFE stays off (pre = post = 0) and the half-words stay on the idle 1010.
3. skew_cal runs and the averaged code goes to both trim outputs.
4. pre and post are loaded from CODES and data mode starts (PRBS7, PRBS31, the user's word or
   zeros, as CONTROL selects, or a pattern from MODE). ``done`` is set.

With ``skip_cal`` the bias wait is followed at once by ``run_d`` together with the trim codes
from CODES. pre and post are loaded one word later and data mode starts with them. This is the
lane's path, with codes found on the model.

Data mode only starts on a word boundary, an edge at which ``word_clk`` falls, and its first
word is taken on the next one. Data mode starts one word after ``run_d``, so the divider
captures an idle half-word first and flushes the serialiser chain's power-up state. Outside data
mode and calibration the logic sends the idle 1010 (0x5555, bit 0 = 1), so the pad stays DC
balanced from the serialiser's reset up to the first data bit.

With the reset values (bias settle 100, detector settle 300) a bring-up with calibration
takes about 3900 CKLD cycles (15.6 us), almost all of it in the detector waits.

Waits and SETTLE
----------------

Every wait is a down-counter that takes its length when the wait starts and ends the wait
when it runs out, and the watchdog is another one. The bias wait lasts the bias settle from
the CONTROL write, and a settle of 0 or 1 lasts one cycle. A SETTLE write during the bias wait
restarts it, so the wait then ends the new bias settle after the write, while the watchdog
keeps counting from the start. This lets the host start the bias first and shorten its wait
with the next write, as the lane's bring-up does.

The detector waits load their lengths when they start, from registers that follow SETTLE one
cycle after a write, so a SETTLE write acts on detector waits that start two or more cycles
later. The watchdog takes CAL when a wait starts, so a CAL write acts on waits that start one or
more cycles later. A write while a detector wait runs therefore acts from the next wait on. A
detector settle of 0 is taken as 1.

Skew calibration
----------------

The detector averages the pad and its comparator says whether the mean of (p - n) is
positive. On 1010 (ones in B0 and B2, bit 0 of each half-word is 1) a high ``cmp_out`` means
the W1 bits are wider than the W2 bits, so W2-W1 is negative and the trial code is too high.
W2-W1 falls as the code rises, by about 2.7 ps a code at tt, 3.1 at ss and 2.1 at ff (the skew
bench's tables at quad 0, ``make tables``).

skew_cal sends 1010 and finds the trim code by successive approximation from the MSB, with
trim90 and trim270 moved together. Each trial bit is kept unless the comparator says the code
is too high. The result is c1. It then sends 0101, inverts each decision and finds c2. The
comparator offset shifts c1 and c2 by the same amount in opposite directions, so we load
(c1 + c2 + 1) / 2. For example, at ff with +15 ps of quadrature error and a 4.5 mV offset, c1
and c2 land about 5 codes either side of the null (10 and 20 for a null at 15.8), and the
loaded code is 15.

Every decision waits the detector settle (SETTLE, counted in CKLD cycles) after a code
change at the trim outputs. The first decision of each pass also follows a pattern change, so
it waits 1.25 times the settle plus 4 cycles. With the settle set to 8 tau this is 10 tau of
the pattern at the pad, the 4 cycles covering the capture and the output register. ``cmp_clk``
is high for one cycle and ``cmp_out`` is read one cycle after the pulse ends.

A new trial code reaches the trim outputs through the sequencer's register one cycle after
skew_cal sets it, and the wait for its decision is one cycle longer to match. After the second
pass the mean and the range checks below are worked out one bit a cycle, which takes 8 more
cycles before the code is loaded.

A pass that ends at 0 or 63 is clipped, not failed. The calibration is flagged out of range
when the averaged code lies within ``margin`` of 0 or 63, or when ``|c1 - c2|`` exceeds
``limit``. When c1 and c2 sit at opposite ends (0 and 63) the comparator did not change its
mind once in twelve decisions, and ``cmp_stuck`` is set as well. A flagged or stuck
calibration ends in the safe state.

The reset value of ``limit`` is 20. A 4.5 mV offset (three times the 1.5 mV ceiling) at the
smallest trim reach of 22 ps over 32 codes (1.375 ps a code of W2-W1) and a gain of
0.52 mV/ps gives ``|c1 - c2|`` of about 2 x 4.5 / (0.52 x 1.375) + 2 = 15.

Watchdog and safe state
-----------------------

Every wait (the bias settle, the pattern wait and each detector settle) runs under the
watchdog in CAL, which restarts at each wait. A wait longer than the watchdog ends the
bring-up in the safe state with a time-out code. The wait itself never depends on an
analog handshake, so in practice the watchdog trips when the settle registers are set beyond
it. Its reset value of 1000 cycles covers the 379-cycle pattern wait at the reset settle. The
pattern wait is the longest wait, so a watchdog that covers it covers the others.

In the safe state FFE is off, both trims are at 32, the half-words are the idle 1010, ``cmp_clk``
stays low and ``done`` is set. ``bias_en`` and ``run_d`` keep their values.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Time-out
     - Wait that ran past the watchdog
   * - 0
     - none
   * - 1
     - bias settle
   * - 2
     - detector (pattern wait or decision settle)

Margin scan
-----------

The margin scan lets a part report its own skew curve. skew_cal sends one calibration pattern,
steps trim90 and trim270 together from code 0 to 63 and keeps the comparator's decision at every
code, so the host can see where the decisions change and how cleanly. Writing SCAN with
``start`` set starts a scan on the pattern in the same write. It is taken only when the bring-up
is done with ``run_d`` high and no scan runs. That is data mode, or the safe state after the
divider release. A start at any other time is ignored, as ``start`` in CONTROL is.

The scan begins with the pattern wait of a calibration pass (1.25 times the detector settle plus
4 cycles). Each code then gets one decision, with ``cmp_clk`` high for one cycle and ``cmp_out``
read one cycle after the pulse ends, followed by the code wait before the next code. The decision
at code k goes straight into bit k of a 64-bit curve, which is cleared when the scan starts. The
raw comparator is stored on both patterns. At the reset settle (300) a scan takes about 19,500
CKLD cycles (78 us), nearly all of it in the 63 code waits.

While the scan runs the pad carries the pattern alone, because the data source is paused rather
than ORed with it. FFE is off and the trims come from the scan even with ``override`` set. CONTROL
is left alone, so ``data_mode`` and ``override`` hold their values. When the scan ends the FFE
and trim codes return at once (CODES under override, the loaded codes otherwise) and the data
source resumes at the next word boundary. Note that the PRBS generator restarts from its seed,
so a checker at the far end has to lock again. In the safe state the half-words go back to the
idle 1010.

Every wait of the scan runs under the watchdog in CAL, as in calibration. A wait that runs past
it ends the scan early with ``scan_timeout`` and ``scan_done`` set. The codes and the data source
are restored and the lane stays in data mode, because the scan is only a diagnostic. The bits
read so far keep their codes and the rest read as zero. The bring-up's ``timeout`` field and
``done`` are not touched.

The curve is read through SCAN, one half at a time. A write with ``half`` set (and ``start``
clear) selects codes 32 to 63 for the reads that follow. On 1010 a high ``cmp_out`` means W2-W1
is negative, so the 1010 curve reads 0 below the null and 1 above it, and the 0101 curve the
other way round. The comparator offset moves the two changes by the same number of codes in
opposite directions, so the null lies midway between them and half their distance is the offset
in codes. As an example, the logic bench's scan table has W2-W1 = 2 (20.5 - code) ps, a gain of
0.5 mV/ps and a +2.2 mV offset, with codes 3 and 50 given the other sign:

.. list-table::
   :header-rows: 1
   :widths: 14 20 20 46

   * - Pattern
     - Codes 0 to 31
     - Codes 32 to 63
     - Reading
   * - 1010
     - 0xfff80008
     - 0xfffbffff
     - changes to 1 at code 19, single bits at 3 and 50
   * - 0101
     - 0x007ffff7
     - 0x00040000
     - changes to 0 at code 23, single bits at 3 and 50

The changes at 19 and 23 put the null at 20.5 and the offset at 2 codes (4 ps of W2-W1, or 2 mV
at this gain). Calibration on the same table finds c1 = 18 and c2 = 22 and loads 20. It never
tries codes 3 or 50, so only the scan shows them.

Data modes
----------

MODE sets the bit rate, the polarity and a test pattern, and injects single-bit errors.
PATTERN holds a 32-bit user pattern. The modes act on the data sources alone. skew_cal's 1010
and 0101 and the margin scan always go out at 4 Gb/s with normal polarity and no injected
error, so calibration closes in every mode.

Rate
   At 2 and 1 Gb/s each bit is repeated 2 or 4 times in the half-word, so a word fills 4 or 8
   half-words and a word is taken every 4 or 8 CKLD cycles. ``word_clk`` runs at 62.5 or
   31.25 MHz, high for the second half of each word. At 2 Gb/s, for example, the first
   half-word carries word bits 0 to 7 as bits 0 and 1 = bit 0, bits 2 and 3 = bit 1, and so on.

Patterns
   PRBS7 and PRBS31 come from CONTROL, and PRBS9 (x^9 + x^5 + 1), PRBS15 (x^15 + x^14 + 1) and
   PRBS23 (x^23 + x^18 + 1) from MODE. Every PRBS starts from all ones with its first bit in
   bit 0, and the generator steps one word per take edge at every rate, so a sequence is the
   same at every rate. The user pattern is sent as every word. It is read one cycle before
   each take edge, so a PATTERN write acts on the words taken two or more edges after it lands.
   The clock pattern sends 1010 (0x55555555).

Polarity
   Every data bit is inverted. The idle 1010 and the calibration patterns are not.

Error injection
   A MODE write with bit 8 set inverts bit 0 of the first data word taken after the write
   lands, once, and leaves the rest of MODE alone. A write that lands on a take edge therefore
   hits the word after. A second strobe before the first has hit merges with it. At 2 and
   1 Gb/s the error covers every copy of that bit. Injection never changes the path a word
   takes.

The plain 4 Gb/s word takes the direct path of the word port. Every other mode takes the
held path, which costs one load cycle:

.. list-table::
   :header-rows: 1
   :widths: 46 16 38

   * - Mode
     - Path
     - Latency added
   * - 4 Gb/s, CONTROL's source, normal polarity
     - direct
     - none
   * - 4 Gb/s, any pattern from MODE or inverted
     - held
     - one CKLD cycle, 16 UI of 250 ps
   * - 2 Gb/s
     - held
     - one CKLD cycle, 8 UI of 500 ps
   * - 1 Gb/s
     - held
     - one CKLD cycle, 4 UI of 1 ns

The path is chosen only when data mode starts. The mode is sampled at every word boundary while
data is off, so it holds from the first word of data mode on. A MODE write without bit 8, or a
CONTROL write that changes ``data_mode``, while data runs restarts data: the word in hand still
leaves whole, data stops at the next take edge after the write lands (that word leaves too) and
starts again one word later in the new mode, with the PRBS from its seed. The idle 1010 fills the
gap, and ``word_clk`` changes frequency on the restart edge. In the logic bench's rate case, for
example, a write of 2 Gb/s lands on edge 51, the last 4 Gb/s word is taken on edge 53, data
restarts on edge 55 and the first 2 Gb/s word is taken on edge 59. Before the bring-up the
mode in MODE is in force at the next word boundary, so ``word_clk`` already runs at its rate
during calibration.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 12 18 12 50

   * - Addr
     - Name
     - Field
     - Reset
     - Meaning
   * - 0
     - CONTROL
     - [0] start
     - 0
     - write 1 to start the bring-up, reads as 0
   * -
     -
     - [1] skip_cal
     - 0
     - bring-up without calibration, codes from CODES
   * -
     -
     - [3:2] data_mode
     - 0
     - 0 PRBS7, 1 PRBS31, 2 user word, 3 zeros. A change while data runs restarts data.
   * -
     -
     - [4] override
     - 0
     - drive pre, post, trim90 and trim270 from CODES, one cycle behind the writes
   * - 1
     - CODES
     - [3:0] pre
     - 0
     - FFE pre code, loaded after calibration
   * -
     -
     - [8:4] post
     - 0
     - FFE post code, loaded after calibration
   * -
     -
     - [14:9] trim90
     - 32
     - trim code, used with skip_cal or override
   * -
     -
     - [20:15] trim270
     - 32
     - trim code, used with skip_cal or override
   * - 2
     - SETTLE
     - [11:0] bias
     - 100
     - bias settle in CKLD cycles (400 ns)
   * -
     -
     - [23:12] detector
     - 300
     - detector settle in CKLD cycles, 8 tau of the slowest detector (tau about 120 ns)
   * - 3
     - CAL
     - [5:0] margin
     - 2
     - flag when the averaged code is within this of 0 or 63
   * -
     -
     - [11:6] limit
     - 20
     - flag when \|c1 - c2\| is larger
   * -
     -
     - [27:12] watchdog
     - 1000
     - longest allowed wait in CKLD cycles
   * - 4
     - STATUS
     - [0] done
     - 0
     - bring-up finished, in data mode or in the safe state
   * -
     -
     - [1] out_of_range
     - 0
     - calibration flagged
   * -
     -
     - [4:2] timeout
     - 0
     - time-out code
   * -
     -
     - [10:5] c1, [16:11] c2
     - 0
     - results of the two passes
   * -
     -
     - [22:17] code
     - 32
     - trim code on trim90 (32 in the safe state)
   * -
     -
     - [23] cmp_stuck
     - 0
     - c1 and c2 at opposite ends
   * -
     -
     - [24] scanning
     - 0
     - margin scan running
   * -
     -
     - [25] scan_done
     - 0
     - set when a scan ends, cleared when the next one starts
   * -
     -
     - [26] scan_timeout
     - 0
     - the last scan was ended by the watchdog
   * - 5
     - SCAN
     - [0] start
     - 0
     - write 1 to start a margin scan
   * -
     -
     - [1] pattern
     - 0
     - written, 0 for 1010 and 1 for 0101
   * -
     -
     - [2] half
     - 0
     - written, the half of the curve that reads return
   * -
     -
     - [31:0] curve
     - 0
     - read, bit k is ``cmp_out`` at code 32 x half + k
   * - 6
     - MODE
     - [1:0] rate
     - 0
     - 0 4 Gb/s, 1 2 Gb/s, 2 1 Gb/s, 3 runs as 4 Gb/s
   * -
     -
     - [2] invert
     - 0
     - every data bit inverted
   * -
     -
     - [5:3] pattern
     - 0
     - 0 CONTROL's source, 1 PRBS9, 2 PRBS15, 3 PRBS23, 4 user pattern, 5 clock pattern
       (6 and 7 run as 0)
   * -
     -
     - [8] inject
     - 0
     - write 1 to invert one bit, reads as 0. The other fields keep their values.
   * - 7
     - PATTERN
     - [31:0] pattern
     - 0
     - user pattern, bit 0 leaves first

SETTLE and CAL act on the waits as described under Waits and SETTLE, and MODE as described under
Data modes. STATUS is read-only. A read takes one cycle: ``reg_rdata`` shows the register that
``reg_addr`` selected before the last CKLD edge, as it stood before that edge.

The lane's co-simulation
------------------------

In the transistor lane the logic runs in Icarus through ngspice's d_cosim. ``tb/lane_cosim.sv``
wraps ``spindle_logic`` with a small host and is built into ``build/rtl/lane_cosim.vvp`` by
``make rtl``. The codes come as plusargs in ``sim_args``, all four required, for example::

   .model logic_model d_cosim simulation="ivlng" sim_args=["build/rtl/lane_cosim.vvp" "+pre=0" "+post=28" "+trim90=32" "+trim270=32"] delay=0.45n

The wrapper has one input vector ``{ckld, rst_n}`` and two output vectors, ``{hw_d[15:0],
run_d}`` and ``{bias_en, pre[3:0], post[4:0], trim90[5:0], trim270[5:0]}``. The XSPICE output
list takes them in that order, each MSB first, 39 nodes in all. Two vectors are needed because
d_cosim hangs at the first time step on an Icarus port wider than 32 bits. A missing or
out-of-range code stops Icarus with a ``FATAL`` line, while ngspice itself still exits 0.

Until the first data the half-words are the idle 1010. After the reset the host writes CONTROL (start, skip_cal, PRBS7), SETTLE (1 and 1) and CODES
on three consecutive edges. CONTROL goes first so that the bias starts two cycles earlier. The
SETTLE write restarts the bias wait with a settle of 1, so it ends on the next edge. With ``rst_n`` released at 2 ns and CKLD
rising at k x 4 ns, as in the lane bench:

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - CKLD edge
     - Time (ns)
     - Event
   * - 1, 2
     - 4, 8
     - reset synchroniser
   * - 3
     - 12
     - CONTROL written, ``bias_en`` rises
   * - 4, 5
     - 16, 20
     - SETTLE and CODES written
   * - 6
     - 24
     - ``run_d`` rises and trim90 and trim270 take the given codes
   * - 7
     - 28
     - the output register launches ``run``, and the divider starts
   * - 8
     - 32
     - pre and post take the given codes and data mode starts
   * - 9
     - 36
     - the first PRBS7 half-word (0x207f) is in ``hw_d``, and ``data_take`` is high until the
       next edge
   * - 10
     - 40
     - the take edge of the first word: ``word_clk`` falls and the output register launches
       the first PRBS7 half-word

Timing
------

The logic closes at 250 MHz at the slow corner of the OpenROAD flow (``flow/``), where a flop
takes about 1.2 ns from clock to output and a single gate 0.3 to 1 ns. A path can therefore
hold only a few gates, and the RTL is arranged for that:

- Waits and the watchdog count down. A count is kept as nibbles with a zero flag each, so the
  borrow into a nibble is the AND of the flags below it, and the end of a wait is a flag too.
- The pattern wait is counted in three parts (the settle, a quarter of it plus one, and 3
  cycles), so no adder is needed.
- The mean and the range checks of the calibration run one bit a cycle, LSB first.
- The bias wait loads its count in the cycle after the start or a SETTLE write, and the
  sequencer leaves its first state on flags, so that the start and the SETTLE write from the
  register port end at ``bias_en`` and ``bias_restart``.
- ``pre``, ``post``, the trims, ``status``, ``word_clk`` and ``reg_rdata`` come straight from
  flops. The user's word reaches the output register through one AND-OR, as described under
  Word port, and every mode sits in front of registers of the held path.
- The selects of the direct path (user word, generator, held half-word), the take flag, the
  injected error and the loads of the held half-word are flops of their own, set one cycle ahead
  from the next state of the word period. No mode or control logic lies on the port's path,
  and each select drives 16 bits at most.
- The held path's sources other than the port (generator, user pattern, clock pattern), with
  the polarity and the injected error, are gathered into a register in the cycle before each
  take, so on the take edge the user's word meets one XOR before the spread by rate.
- The generator's next word is one parity of a few register bits per output bit, with the five
  polynomials joined by an AND-OR, so the steps of a PRBS chain no XORs.
- The worst path of the block runs from ``reg_addr`` through the read multiplexer, so the curve
  meets that multiplexer through a single 2:1 selection on the ``half`` flop.
- A scan start from the register port ends at the scan flags of the sequencer, and skew_cal
  starts from a flop one cycle later.

In the same run the worst setup path of the block at the slow corner runs from the generator's
register through the select into the output register, with +0.039 ns of slack, because the
register sits on the clock tree (1.18 ns of insertion) and the output register on the CKLD pin.

The hold repair puts up to about 1.2 ns of delay cells (at the slow corner) on the register port
inputs and on the branches of ``word`` that go to registers on the clock tree, because their
earliest arrivals are short against the tree's insertion. The branches into the output register,
which sits on the CKLD pin, need none.

Verification
------------

``tb/run_logic_bench.sh`` (the ``logic`` bench, also ``make logic-bench``) compiles and runs
the logic bench ``tb/tb_logic.sv`` and the reset test ``tb/tb_reset.sv``, and prints
``failures``, ``cases`` and ``reset_unknown_bits``. It reads the model's tables
``tests/cases/skew_table_<corner>.csv`` for tt_25C_1v80, ss_105C_1v71 and ff_n40C_1v89, or
those in a folder given as its argument, and stops with an error when one is missing.
``tests/cases/logic_synthetic`` holds linear tables for the Python tests.

The references of the mode cases are in ``tb/pattern_reference.sv``, apart from the RTL. Each PRBS
is a shift register that puts out one bit a step, checked against its period (PRBS7, 9 and 15)
and against its first three words, which were worked out separately from the recurrence. The
expected half-words repeat and invert each bit of a word in turn. The bench records every
``word_clk`` falling edge, the word it launched there and the output register after every edge,
and then checks each half-word at the edge where it is due.

The detector model in ``tb/skew_detector.sv`` takes the half-word that the output register
launches and the trim code, and forms the mean pad voltage gain x sum over bits of
(2 b - 1) w / 8, with w = 250 - d/2 ps for the even bits (W1) and 250 + d/2 ps for the odd
bits, d being W2-W1 of the code. It follows that voltage with a first-order lag of the table's
tau, one step a CKLD cycle. At each ``cmp_clk`` pulse the latch decides on
(v + offset + noise) > 0 with Gaussian noise from a fixed seed. The model also counts
decisions made before 8 tau of a code change or 10 tau of a pattern change. The scan cases use a
table that the bench writes into the model itself (tau 20 ns, no noise), so every bit of a curve
can be checked exactly against the sign of (-gain x W2-W1 + offset) on 1010 and
(gain x W2-W1 + offset) on 0101.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Expected
   * - calibration at each corner, quadrature 0, +15 and -15 ps
     - no flag, loaded code within one code of the table's null, 12 decisions, none early, FFE
       off during decisions and loaded after, trim90 = trim270, PRBS7 after
   * - R3 at ff, +15 ps, offset +4.5 and -4.5 mV
     - as above, with the null taken without offset (one pass alone is about 5 codes off)
   * - R3 on the ff table scaled to 22 ps of reach
     - as above (one pass alone is about 6 codes off)
   * - table shifted by +80 and -80 ps
     - flag, safe state, done within the cycle limit
   * - comparator stuck high and low
     - flag and ``cmp_stuck``, c1 and c2 at opposite ends, safe state
   * - detector wait of 1 tau, from a pad that was held low
     - early decisions seen and a wrong or flagged code
   * - watchdog 20 on bias waits of 30 and 20
     - time-out 1 after 21 cycles and safe state, then no time-out at the boundary
   * - watchdog below the pattern wait
     - time-out 2, no decision, safe state
   * - skip_cal bring-up, lane_cosim timeline
     - the edges of the table above, codes from CODES, no comparator clock
   * - PRBS7 (five periods) and PRBS31
     - against serial references, 40 half-words each
   * - user word, low half on the take edge
     - user words launched 1 ns after ``word_clk`` rises, the low half at the output register
       on the take edge and the high half on the next, ``data_take`` high in exactly the cycles
       before take edges
   * - each mode: PRBS7, PRBS31 and the user word at 4, 2 and 1 Gb/s, PRBS9, PRBS15 (over a
       whole period), PRBS23, a user pattern, the clock pattern, inversion alone and with a
       pattern at 1 Gb/s
     - every half-word at its edge against the reference, take edges 2, 4 or 8 cycles apart
       with ``data_take``, ``word_clk`` at 8, 16 or 32 ns and high for half of it, the idle 1010
       just before the first data, no bit whose copies disagree
   * - 36 strobes in 1000 words of PRBS31 and of the user word at 4 Gb/s, 10 in 300 words of
       PRBS15 at 2 Gb/s, landing on take edges and on the edges before them in turn
     - exactly one data bit in error per strobe, bit 0 of the first word taken after the write
       lands, every word on its own take edge
   * - while PRBS7 runs at 4 Gb/s, a write of 2 Gb/s, of inverted polarity, or of PRBS31 to
       CONTROL
     - the words up to the next take edge after the write, the idle 1010 for one word, then the
       new mode with its PRBS from the seed, with ``word_clk`` at each rate
   * - calibration at 2 and 1 Gb/s and with polarity inverted
     - no flag and the code within one code of the null, then PRBS7 in the mode
   * - registers, override, asynchronous reset
     - reset values, read-back one cycle after the address, read-only STATUS, a MODE write with
       the inject bit leaving MODE alone, override one cycle after its write, outputs cleared at
       once by ``rst_n``
   * - margin scan on 1010 and 0101 after calibration, scan table
     - all 64 bits as the table gives, 64 decisions at codes 0 to 63 in turn, none early, the
       pattern alone at the pad with FFE off, calibration results and codes unchanged, PRBS7 from
       its seed after each scan
   * - scan start before the bring-up, during calibration and after a bias time-out
     - ignored, no decision and the scan bits clear
   * - scan in data mode with override and FFE codes set, a second start mid-scan
     - as above with the second start ignored, then the override codes and PRBS7 back
   * - SETTLE raised past the watchdog after the fifth decision of a scan
     - six bits as the table gives and the rest zero, ``scan_timeout`` and ``scan_done`` set,
       bring-up time-out 0, data mode and the codes back

The reset test holds ``rst_n`` low from time zero with random inputs, releases it, asserts it
again mid-cycle and releases it once more, and counts every output bit that is ever unknown
after the first CKLD edge.

The skew bench runs ``build/rtl/skew_loop.vvp`` (``make rtl``) on the table of its run::

   vvp -n build/rtl/skew_loop.vvp +table=PATH +quad_ps=15

It sets the detector settle to 8 tau of the table, runs the whole bring-up with calibration
and prints ``c1``, ``c2``, ``code`` (the loaded trim), ``flag``, ``timeout`` and ``decisions``
as ``name = N``. ``+offset_mv=X`` replaces the table's offset and ``+stuck=high`` or
``+stuck=low`` holds the comparator. A missing, unreadable or garbled table stops it with an
``ERROR: skew table`` line and a non-zero exit.

The table is plain text written by the model. Lines starting with # are comments, and the
first line is one, naming the corner and the run. Then come ``gain_mv_per_ps``,
``offset_mv``, ``noise_mv`` and ``tau_ns`` as name and value, a ``code w2_w1_ps`` line, and
64 rows of code and W2-W1 in ps for codes 0 to 63 in order. Commas may stand for spaces.

The fault ``tests/faults/cal_single_pass.patch`` makes skew_cal load c1 and skip the
complement pass. The R3 cases then load a code 5 to 6 codes from the null.
