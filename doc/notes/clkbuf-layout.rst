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

Each port label sits 0.1 um in from the left end of its track. In the first draw the labels sat
in the middle of their tracks, and Magic moved the ``ckin`` label from met2 to via1, because
that track is no longer than the via pads of its two gates.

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

Testbench
---------

benches/clkbuf.sp drives ``ckin`` with a 13 MHz clock of 50 % duty and 2 ns edges through
50 ohm. ``ck`` drives the load of the budget above. The comparator decides in every low half,
with its inputs 2.34 mV apart at vcm, ``en`` raised through a kit buffer and each output
loading a kit buffer. The deck measures the second and third clocks.

.. table:: Figures

   ================  ==========================================================================
   Figure            How it is taken
   ================  ==========================================================================
   duty_err_pct      High time of ``ck`` less that of ``ckin`` at half the supply, in percent of
                     the period, the larger magnitude of the two clocks (row clkbuf_duty, 2 %)
   clk_edge_ns       Slowest 10-90 % edge of ``ck`` over both clocks (row clkbuf_edge, 0.3 ns)
   ================  ==========================================================================

Each figure has its own limit and unit, so they stand in two rows rather than one normalised
figure. You run both rows, with DRC, LVS, extraction and the planted fault, with::

   signoff run signoff/sq_clkbuf.toml

The comparator is listed in signoff/sq_clkbuf.toml only so that its extracted netlist is the
load. It is judged in signoff/sq_comparator.toml.

Results
-------

All figures below are from 2026-12-25. ``signoff run signoff/sq_clkbuf.toml`` ended in
SIGNOFF PASS, with zero DRC errors in Magic and KLayout and an LVS match for both cells.

.. table:: Rows on the extracted clock buffer and comparator, with the schematic clock buffer
   (``signoff sim signoff/sq_clkbuf.toml clkbuf --schematic``) for comparison

   ========  ===================  ===================  ==================  ==================
   Corner    duty_err_pct,        duty_err_pct,        clk_edge_ns,        clk_edge_ns,
             extracted            schematic            extracted           schematic
   ========  ===================  ===================  ==================  ==================
   tt        0.042                0.033                0.052               0.034
   ss_cold   0.170                0.162                0.061               0.039
   ss_hot    0.062                0.071                0.065               0.042
   ff_hot    0.026                0.026                0.049               0.033
   ========  ===================  ===================  ==================  ==================

.. table:: Extracted wiring (``signoff extract signoff/sq_clkbuf.toml sq_clkbuf``)

   ===========================  ==================================================
   Net                          Wiring capacitance
   ===========================  ==================================================
   ck                           12.5 fF (6.7 to avdd, 4.8 to avss, 1.0 to ck3)
   ck3, ck2, ck1                10.9, 7.2, 6.4 fF
   ckin                         1.4 fF
   ===========================  ==================================================

The wiring on ``ck`` misses its budget of 10 fF by 2.5 fF. Cutting the cell's via2 apart shows
where it sits: 6.3 fF on the PMOS side, almost all of it to avdd, 3.1 fF on the NMOS side and
1.4 fF on the met3 vertical. The PMOS share comes from the drain stripes of the four 4.5 um
output devices, which run beside their own source stripes on li and metal1 and over the n-well.
Shorter contacts would cut it only by adding source and drain resistance that a
capacitance-only extraction does not see, so they were not used. A multi-finger output PMOS
that shares its drain stripes is the likely fix. The rows hold with more than four times their
margin, so the miss stands in this first cut.

The extracted comparator's own wiring on ``ck`` is 10.4 fF, about half of it to ``en`` and
``enl``. With its input inverter, the controller's clock cell and 20 fF of top-level wiring,
``ck`` sees about 50 fF in the macro, against the 200 fF for which the output stage was sized.

Planted fault
-------------

tests/faults/clkbuf_output_pmos_tenth.patch draws the output PMOS at 1.8 um instead of 18 um,
in the layout and in the schematic, so LVS still matches. The edge row catches it at three
corners (0.421 ns at ss_cold, 0.273 ns at ff_hot). A PMOS of a third of its width (6 um) was
tried first and passed both rows (edges of 0.137 ns and duty error of 0.124 % at worst, at
ss_cold and ss_hot), because the load in the macro is well under the 200 fF that the stage was
sized for. It is not a case that must fail, so the tenth is planted instead.

Comparator with the drawn clock buffer
--------------------------------------

The comparator testbench loads ``ck`` with 190 fF and a kit buffer, heavier than the macro's.
Both runs use the extracted comparator and differ only in the clock buffer. The extracted clock
buffer ran in ``signoff sim signoff/squall.toml comparator --corner ss_cold,ff_hot``, and the
schematic one in the same command with the configuration of the previous commit.

.. table:: Comparator testbench, extracted against schematic clock buffer

   =====================  ===================  ===================
   Figure                 ss_cold              ff_hot
   =====================  ===================  ===================
   decision_ns (worst)    4.883 / 4.879        2.231 / 2.231
   hold_failures          0 / 0                0 / 0
   cin_ff (row)           243.2 / 243.2        249.88 / 249.89
   clk_edge_ns            0.200 / 0.184        0.131 / 0.124
   duty_err_pct           0.145 / 0.137        0.024 / 0.025
   =====================  ===================  ===================

The offset row (``signoff sim signoff/squall.toml offset --corner tt``, 30 draws) gave a 3 sigma
of 3.59 LSB with the extracted clock buffer and 3.35 LSB with the schematic one. The draws
themselves differ between the two runs, because the extracted cell brings other device names,
so the difference is the spread of a 30-draw statistic rather than an effect of the layout.
