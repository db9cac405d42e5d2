Main-tap multiplexer layout
===========================

The main-tap 4:1 multiplexer is the one drawn block of spindle-tx. ``layout/mux4.tcl`` draws it
in Magic from the PDK's device generators, with every placement and wire written out, and
``make layout`` writes ``build/layout/mux4.gds``. The cell is 39.9 um by 57.5 um (2296 um2).
It passes the kit's KLayout DRC deck and Magic's full rules with no error, and netgen matches
it to ``xschem/mux4.sch`` (34 devices, 17 ports), in ``signoff run signoff/mux4.toml``.

.. image:: mux4_layout.png
   :width: 480

Floorplan
---------

The four branches are four identical columns at 8 um pitch, B0 to B3 from the left. W2-W1
sets the widths of B1 and B3 against those of B0 and B2, and each of those pairs holds one
outer and one inner column, so the edge columns cancel to first order. Each column holds, from
the top, the data pair (drains on its two inner columns), the opening clock switch with its
gate row facing down, the clock channel, the closing clock switch with its gate row facing up,
and the tail rail. The local clock buffer of each phase sits under its own column, with the
clock inputs on the bottom edge. The two poly loads sit in the gaps between B0 and B1 (out_n)
and between B2 and B3 (out_p), mirrored about the cell's centre, so that no data wire crosses
them.

The clock channel carries the four buffered clocks as m2 tracks, ck0 to ck270 from the bottom,
each with a vss shield on both sides, all the full width of the cell. A clock reaches the
opening switch of its own branch with a stub up and the closing switch of the next branch
with a stub down (ck270 wraps round to B0). Because every track lies between the two gate
rows, the two stubs of each clock add up to the gap between the rows, so the four clocks have
the same wire length and cross the same lines. The buffer outputs all rise to the top shield,
so the risers have one length too. The middle node of each branch crosses the channel on m3,
between its two stubs.

Extracted capacitance
---------------------

Capacitance extraction (``parasitics = "c"``), the total on each net with coupling counted,
against the wire loads that the schematic carried before the block was drawn:

=============  ================  ================
Net            Estimate (fF)     Extracted (fF)
=============  ================  ================
ck0_buf        5                 15.68
ck90_buf       5                 15.62
ck180_buf      5                 15.65
ck270_buf      5                 15.72
out_p          5                 25.94
out_n          5                 25.57
itail          10                19.56
=============  ================  ================

The four buffered clocks agree within 0.11 fF, and the sum on ck0 and ck180 less that on ck90
and ck270 is -0.016 fF. The clock input pins carry 2.04 to 2.07 fF each. The outputs carry
five times the estimate, mostly from the data pairs' drain fingers beside their source fingers
(4 fF from each output to each pair node), which the estimate left out.

Figures on the mux4 bench
-------------------------

The mux4 bench (``bench/mux4.sp``) drives the cell with four 1 GHz phases of equal spacing
through 50 ohm with 50 ps edges, holds 1010 on the branches from inverters sized as the
retimer's output stage, and loads the outputs with a pair of the driver's main-pair size.
``bench/mux4_figures.py`` finds the crossing that starts each bit within its own clock window.

=====================================  ==========  ==========  ==========
Figure                                 tt          ss          ff
=====================================  ==========  ==========  ==========
W2-W1, schematic (ps)                  -0.001      -0.001      -0.000
W2-W1, extracted (ps)                  -0.079      -0.070      -0.077
W2-W1, extracted, fault (ps)           -9.28       -13.97      -7.13
clock to output, schematic (ps)        175.4       209.5       146.8
clock to output, extracted (ps)        199.4       239.3       166.1
single-ended swing, schematic (V)      0.849       0.871       0.775
single-ended swing, extracted (V)      0.797       0.792       0.748
=====================================  ==========  ==========  ==========

The schematic column is the cell without wire loads. Clock-to-output delays are those of B0;
the four branches agree within 0.25 ps. The swing is that of the alternating pattern at 4 Gb/s,
which the heavier outputs no longer let settle. The static swing, which sets the driver's
off-side current (driver bench, 0.75 V applied), is the tail current times the load.

The row mux4_width_mismatch (W2-W1 within +-3 ps) holds on the extraction at every corner.
The fault ``mux_clock_wire`` (``tests/faults/mux_clock_wire.patch``) takes ck90's stub to B1's
opening switch out on m4, 135 um to the west and back. That adds 18 fF to ck90_buf, which LVS
cannot see, and the same row fails at every corner.
