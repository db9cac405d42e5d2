Main-tap multiplexer layout
===========================

The main-tap 4:1 multiplexer is the one drawn block of spindle-tx. ``layout/mux4.tcl`` draws it
in Magic from the PDK's device generators, with every placement and wire written out, and
``make layout`` writes ``build/layout/mux4.gds``. The cell is 39.9 um by 60.5 um (2416 um2).
It passes the kit's KLayout DRC deck and Magic's full rules with no error, and netgen matches
it to ``xschem/mux4.sch`` (34 devices, 17 ports), in ``signoff run signoff/mux4.toml``.

.. image:: mux4_layout.png
   :width: 480

The picture is made from ``build/layout/mux4.gds`` by ``layout/render.py``, which needs a Python
with the klayout module (``$PYTHON_EXE layout/render.py``).

Device sizes
------------

The script is parametric in its device sizes. Two arrays at its top give the finger width and
the finger count of each device group, and the rows, the clock channel, the column pitch, the
straps, the tap rows and the spines are all computed from them. A resize is therefore a change
to those two lines and to the schematic, and LVS will catch any difference between the two.

============================  ===============================  ======================================
Group                         Schematic                        Drawn as
============================  ===============================  ======================================
Data pairs (M1, M2, ...)      nfet_01v8_lvt W 20 nf 4          4 fingers of 5 um
Clock switches (M3, M4, ...)  nfet_01v8_lvt W 36 nf 6          6 fingers of 6 um
Buffer first stage            pfet W 6, nfet W 3               1 finger of 6 um, 1 finger of 3 um
Buffer second stage           pfet W 24 nf 4, nfet W 14 nf 2   4 fingers of 6 um, 2 fingers of 7 um
Loads (R1, R2)                res_high_po_2p85 L 3             one body each
============================  ===============================  ======================================

Every device is at L 0.15 um. Note that the generator names each cell by a short hash of its
parameter values, and two sizes can hash alike and end up drawn into one cell. The script
renames every generated cell after making it (``mux4_pair``, ``mux4_opening`` and so on) to
avoid this.

Floorplan
---------

The four branches are four identical columns, B0 to B3 from the left, at 8 um pitch (wider
only if the data pairs would not fit). W2-W1 sets the widths of B1 and B3 against those of B0
and B2, and each of those pairs holds one outer and one inner column, so the edge columns
cancel to first order. Each column holds, from the top, the data pair (drains on its inner
columns), the opening clock switch with its gate row facing down, the clock channel, the
closing clock switch with its gate row facing up, and the tail rail. The local clock buffer of
each phase sits under its own column, with the clock inputs on the bottom edge. The two poly
loads sit in the gaps between B0 and B1 (out_n) and between B2 and B3 (out_p), mirrored about
the cell's centre, so that no data wire crosses them.

Each row is as tall as its tallest finger plus fixed clearances. In the buffers the pfets
share a top edge and the nfets a bottom edge, so the gate rows of each inverter face each
other across the well edge and are joined there by a short m1 link. The second stage's drains
are joined on m2 at its leftmost drain, and its gates are joined just left of that, where the
first stage's output arrives.

The clock channel carries the four buffered clocks as m2 tracks, ck0 to ck270 from the bottom,
each with a vss shield on both sides, all the full width of the cell. A clock reaches the
opening switch of its own branch with a stub up and the closing switch of the next branch
with a stub down (ck270 wraps round to B0). Because every track lies between the two gate
rows, the two stubs of each clock add up to the gap between the rows, so the four clocks have
the same wire length and cross the same lines. The buffer outputs all rise to the top shield,
so the risers have one length too. The middle node of each branch crosses the channel on m3,
between its two stubs. The supply spines stand 4.3 um from the outermost clock wires on both
sides (B0's stub on the left, B3's riser on the right), so no clock sees more of a spine than
another.

Extracted capacitance
---------------------

Capacitance extraction (``parasitics = "c"``, ``signoff extract signoff/mux4.toml mux4``), the
total on each net with coupling counted, against the wire loads that the schematic carried
before the block was drawn:

=============  ================  ================
Net            Estimate (fF)     Extracted (fF)
=============  ================  ================
ck0_buf        5                 21.98
ck90_buf       5                 21.87
ck180_buf      5                 21.90
ck270_buf      5                 22.02
out_p          5                 23.33
out_n          5                 22.96
itail          10                30.71
=============  ================  ================

The four buffered clocks agree within 0.15 fF, and the sum on ck0 and ck180 less that on ck90
and ck270 is -0.014 fF. The clock input pins carry 2.12 to 2.15 fF each, and the cell's wiring
comes to 287.7 fF in all. The outputs carry between four and five times the estimate, mostly
from the data pairs' drain fingers beside their source fingers (3.4 fF from each output to
each pair node), which the estimate left out.

Figures on the mux4 bench
-------------------------

The mux4 bench (``bench/mux4.sp``) drives the cell with four 1 GHz phases of equal spacing
through 50 ohm with 50 ps edges, holds 1010 on the branches and then runs of eight equal bits
from inverters sized as the retimer's output stage, and loads the outputs with a pair of the
driver's main-pair size. The tail is a copy of the bias block's main leg, device for device,
with an ammeter between the tail device and the itail pin. ``bench/mux4_figures.py`` finds the
crossing that starts each bit within its own clock window. The extracted figures are from
sign-off run S4 (``signoff run signoff/mux4.toml`` in CI), the schematic ones from ``signoff sim
signoff/mux4.toml mux4 --schematic`` before the tail leg was copied into the bench.

=====================================  ==========  ==========  ==========
Figure                                 tt          ss          ff
=====================================  ==========  ==========  ==========
W2-W1, schematic (ps)                  -0.0011     -0.0026     -0.0005
W2-W1, extracted (ps)                  -0.230      -0.233      -0.195
W2-W1, extracted, fault (ps)           -4.62       -6.37       -3.25
clock to output, schematic (ps)        189.8       227.4       153.6
clock to output, extracted (ps)        209.4       251.2       168.8
tail headroom over vdsat (V)           0.372       0.109       0.616
dip at the itail pin (%)               13.1        14.1        17.7
dip of the output common mode (%)      14.0        16.2        11.6
static single-ended swing (V)          0.969       1.069       0.869
clock pin to gate, rise / fall (ps)    96 / 108    125 / 134   76 / 82
=====================================  ==========  ==========  ==========

The schematic rows are the cell without wire loads. Clock-to-output delays are those of B0,
and the four branches agree within 0.22 ps. The static swing is taken in the middle of runs of
eight equal bits, and it sets the driver's off-side current. The rows mux4_tail_headroom (at
least 0.1 V), mux4_tail_dip (at most 20 %) and mux4_static_swing (at least 0.75 V) hold at every
corner. The common-mode dip reads less than the ammeter's because the outputs' RC smooths it.

The row mux4_width_mismatch (W2-W1 within +-3 ps) holds on the extraction at every corner.
The fault ``mux_clock_wire`` (``tests/faults/mux_clock_wire.patch``) takes ck90's stub to B1's
opening switch out on m4, 135 um to the west and back. That adds 18.0 fF to ck90_buf and at
most 0.7 fF to any other clock, which LVS cannot see, and the same row fails at every corner.
Note that the margin at ff is small (3.25 ps against the 3 ps limit), because the second buffer
stage (P 24, N 14) charges the extra 18 fF quickly.
