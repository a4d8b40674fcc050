Drawn comparator
================

Floorplan
---------

``sq_comparator`` is drawn by layout/sq_comparator.tcl. Every transistor comes from the kit's
device generator with its own guard ring and with the gate contact on one end only, so that
the gate leaves on one side and source and drain leave on the other, all on metal1. The devices
stand in six rows separated by wiring channels of met2 tracks on a 0.8 um pitch, and met3
verticals join the tracks of one net from channel to channel. ``make layout`` writes
build/layout/sq_comparator.gds (42.8 x 113.6 um), and ``make png`` draws doc/sq_comparator.png.

.. table:: Rows, from the top

   ============  ===========================================================================
   Row           Devices
   ============  ===========================================================================
   pair_top      Input pair and kick cancellation (lvt) with a dummy at each end, drawn
                 upside down so that its gates face the row below
   pair_bottom   The same devices with the two inputs exchanged
   latch_p       Tail switch (two halves of 4 um) and the cross-coupled PMOS (three of 8 um a
                 side)
   logic_p       Clock, reset and cancel driver PMOS in the centre, the buffers and NOR latch
                 PMOS of each side outside them
   logic_n       The NMOS of the same gates, the cross-coupled NMOS and the reset switches
   delay         The long en delay device and its gate load
   ============  ===========================================================================

Each half of the block is the mirror image of the other about the vertical axis, with every
differential net exchanged for its twin (inp and inn, drainp and drainn, latchp and latchn,
setnb and setpb, setn and setp, norp and norn, outp and outn). Only the shared logic in the
centre of the two logic rows, the input tracks between the pair rows and the tracks on which a
differential net crosses the axis are not mirrored. A p-tap guard ring on met1 surrounds the
block and is the avss port. Each pfet row ties its wells to avdd where a source on avdd crosses
its ring, and the pair rows through their end dummies, whose gate, source and drain are tied
to their own ring.

.. table:: Ports

   ==========  =====  =====================================================
   Port        Layer  Placed on
   ==========  =====  =====================================================
   inp, inn    met2   The upper gate tracks between the pair rows
   ck, en      met2   The gate tracks below the latch row
   outp, outn  met2   The crossing tracks below the NMOS row
   avdd        met3   The vertical that ties the pair rows' wells
   avss        met1   The guard ring
   ==========  =====  =====================================================

Device arrangement
------------------

The pair and the kick cancellation devices form a two-row common-centroid array with a dummy
at each end of each row. With A and B for the inp and inn pair devices and C and D for the inp
and inn cancellation devices, the rows read::

   dummy  C  A  B  A  B  D  dummy
   dummy  D  B  A  B  A  C  dummy

Both rows are their own mirror images with A and B (and C and D) exchanged, so the array is
common centroid and mirror symmetric at once. The drain of each pair device is its inner
stripe. The pair and cancellation devices are contacted over the middle half of their source,
drain and gate only, which takes about 1.5 fF of contact coupling off each input.

Wiring rules
------------

The rules below keep the two halves electrically equal. The first draw had none of them and
gave an offset of -0.80 LSB at tt.

- Where a differential net and its twin share a channel, they take one track height as a pair
  (net in the left half, twin in the right half).
- A net crosses the axis on a track of its own (for example ``latchp.x``) that no stub lands
  on, so that the stubs of both nets are equally long. Each crossing pair lies between avdd or
  avss shields, with an empty height between the two tracks.
- The drains cross in the channels above and below the pair rows. Tail runs next to the rows
  and cancel on the far side, each behind a shield, and the two channels swap the drain order,
  so that each drain has tail and cancel as second neighbours once and the longer stubs once.
- Every vertical of a shared net is drawn twice, mirrored, except rst, which runs on the axis.
  Over the pair rows the verticals run above the gaps between guard rings, never over a gate.
- The centre groups of the logic rows end in supply stripes, and the first device of each half
  turns its supply stripe towards them. The order of the centre groups was chosen by the
  offset testbench, because their nets are not symmetric. With the cancel driver on the left,
  the offset was -0.15 LSB at ff_hot, and with it on the right +0.097 LSB.

Note that the offset row is sensitive to about 4 LSB per fF of imbalance in the coupling of
cancel or rst onto the drains, and to a similar figure for the total latch node capacitance.
Check these with the extracted netlist before you run the testbench after any change.

Coupling budget
---------------

The budget was set before drawing. The coupling figures come from the capacitors of
build/extracted/sq_comparator.spice (``signoff extract signoff/sq_comparator.toml
sq_comparator``).

.. table:: Budget

   =====================================  ========================================================
   Quantity                               Limit
   =====================================  ========================================================
   Shared switching net onto inp less     0.5 fF each, for ck, ckb, rst, en, enl, cancel and
   onto inn                               tail, and for the drain, latch and output nets taken
                                          with their twins
   Input capacitance, extracted           250 fF absolute (row comparator_cin). The schematic
                                          gives about 238 fF at the locked corners and 240.7 fF at
                                          ff, -40 C and 1.9 V, which leaves about 9 fF of wiring
                                          on each input
   Substrate                              Tied to avss by the guard ring and the device taps, with
                                          no floating extracted node (no untied_substrate)
   Systematic offset, no mismatch         0.1 LSB at every corner (row
                                          comparator_systematic_offset)
   =====================================  ========================================================

Offset testbench
----------------

benches/comparator_offset.sp drives the comparator alone. Each input is a 10 pF MIM capacitor
fed through 500 ohm, ``en`` comes through a kit buffer on dvdd, ``ck`` falls once through a kit
buffer on avdd with 190 fF of wiring, and each output drives a kit buffer. The deck bisects the
differential input at which ``outp`` wins, 15 halvings of +-5 mV, which resolves 0.3 uV
(1.3e-4 LSB). It searches twice, once after a low and once after a high held in the output
latch (a 1 mA pulse into ``outn`` or ``outp`` while ``en`` is still low sets it). The offset is
the mean of the two thresholds, and half their difference is printed as
``previous_pull_lsb``, the previous decision's share that comparator_memory judges. A trial in
which the outputs are less than avdd/2 apart, a latch that does not hold the previous decision
when ``ck`` falls, or a result at the edge of the range stops the run. It prints ``offset_mv``
and the signed ``offset_lsb``, and the row holds the latter within +-0.1 LSB. You run it
with::

   signoff run signoff/sq_comparator.toml

The schematic gives 6.5e-5 LSB at tt. In a copy of the schematic with xmip1 widened from 7 to
7.5 um it gave +1.25 LSB, and with xmin1 widened instead -1.25 LSB, so the row fails there as
it must and the sign follows the side. With the pulse into ``outn`` removed, in a copy, the
search after a low stopped with "the latch did not hold the previous decision 0", since the
latch comes out of the operating point with ``outp`` high. At tt the two searches gave 0.0665
and 0.0667 LSB (``signoff sim signoff/sq_comparator.toml comparator_offset --corner tt``,
extracted comparator, 2026-12-25).

Results
-------

All figures are from the extracted layout, 2026-12-25.

.. table:: Extracted coupling and capacitance (``signoff extract``)

   ========================================  ==========================================
   Figure                                    Value
   ========================================  ==========================================
   Shared nets onto inp less onto inn        0.209 fF (tail), 0.024 fF (cancel), none
                                             from ck, ckb, rst, en and enl
   Drain pair onto inp less onto inn         0.038 fF, none from latch and outputs
   Total wiring on inp / inn                 10.7 / 11.4 fF, 0.9 fF of it between them
   Total on drainp / drainn                  33.38 / 33.37 fF
   Total on latchp / latchn                  36.25 / 36.25 fF
   Untied substrate nodes                    None
   ========================================  ==========================================

.. table:: Rows on the extracted comparator

   ============================  =========  ============================  ==========
   Row                           Limit      Extracted, worst              Schematic
   ============================  =========  ============================  ==========
   comparator_systematic_offset  +-0.1 LSB  0.097 (ff_hot), 0.034 to      6.5e-5
                                            0.097 over the corners        (tt)
   comparator_cin                250 fF     249.9 (ff_hot)                238
   comparator_decision           5 ns       4.88 (ss_cold, cmin 0.65 V)   2.06
   comparator_hold               0          0                             0
   ============================  =========  ============================  ==========

The offset row comes from ``signoff run signoff/sq_comparator.toml`` (SIGNOFF PASS), and the
other rows from ``signoff sim signoff/squall.toml comparator --corner tt,ss_cold,ss_hot,ff_hot``.

The input capacitance has almost no margin. At ff_hot with ``cmin`` of 0.55 V, a point that the
row does not judge, it reads 250.2 fF.
