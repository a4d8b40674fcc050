Drawn clock buffer
==================

Floorplan
---------

``sq_clkbuf`` is drawn by layout/sq_clkbuf.tcl. Every transistor comes from the kit's device
generator with its own guard ring and with the gate contact on one end only. The wide devices
of the schematic are drawn as equal parallel devices of at most 4.5 um, which LVS merges. The
PMOS row is drawn upside down above the NMOS row, so that both rows turn their gates to the
channel between them, where each stage's input takes one met2 track shared by its PMOS and
NMOS. Source and drain leave away from the gates on metal1, to a channel above the PMOS row and
one below the NMOS row. A met3 vertical joins the tracks of each stage output in the three
channels. The stages run from left to right, and each row is centred in its stage's slots.
``make layout`` writes build/layout/sq_clkbuf.gds (19.9 x 26.8 um), and ``make png`` draws
doc/sq_clkbuf.png.

.. table:: Devices

   =======  ==================  ==================
   Stage    PMOS                NMOS
   =======  ==================  ==================
   1        1 x 1.2 um          1 x 0.5 um
   2        1 x 3 um            1 x 1.2 um
   3        2 x 3.75 um         1 x 3 um
   4        4 x 4.5 um          2 x 3.75 um
   =======  ==================  ==================

Every source stub ties its device's guard ring where it crosses it, so the PMOS rings (n-taps)
are on avdd and the NMOS rings (p-taps) on avss. A p-tap ring on met1 surrounds the cell, is
tied to the avss track of the lower channel and carries the avss port.

.. table:: Ports

   ==========  =====  =====================================================
   Port        Layer  Placed on
   ==========  =====  =====================================================
   ckin        met2   The stage 1 gate track in the middle channel
   ck          met2   The output track of the lower channel
   avdd        met2   The source track of the upper channel
   avss        met1   The outer ring
   ==========  =====  =====================================================

Budget
------

The budget was set before drawing. ``ck`` is one net shared by the comparator and the
controller, and it switches at full swing twice a clock, so everything that it couples onto a
top plate matters. This cell holds no top-plate net, so that coupling is the top level's. What
the cell itself must hold is listed below.

.. table:: Budget

   ===============================  ==========================================================
   Quantity                         Limit
   ===============================  ==========================================================
   Wiring on ``ck`` inside the      10 fF, extracted. The output stage was sized for 200 fF,
   cell                             and the load outside the cell is about 40 fF
   Duty-cycle error                 2 % of the period, at every corner (row clkbuf_duty)
   Edges of ``ck``, 10-90 %         0.3 ns, at every corner (row clkbuf_edge)
   Substrate and wells              Substrate tied to avss by the NMOS guard rings and a ring
                                    round the cell, n-wells tied to avdd by the PMOS guard
                                    rings, with no floating extracted node
   ===============================  ==========================================================

The load on ``ck`` in the rows is what it drives in the macro: the extracted comparator's
``ck`` input, the controller's clock input cell (a sky130_fd_sc_hd__buf_1 on dvdd, as in
benches/sq_ctrl_io.spice) and 20 fF of top-level wiring (``cwck`` in spice/sq_core.spice).

The top level must hold the rest. The cell sits under the comparator on the macro's axis. From
there ``ck`` must run on the axis to the comparator's ``ck`` track, with the two top plates
equally far away and shielded from it. Its coupling onto ``topp`` less that onto ``topn`` must
stay within 0.5 fF, and this can only be read from the extracted macro.
