Drawn sampler
=============

Floorplan
---------

``sq_bootstrap`` is drawn by layout/sq_bootstrap.tcl, and one cell serves both sides. Every
transistor comes from the kit's device generator with its own guard ring and its gate contact
on top, and every capacitor from the kit's MIM generator. ``make layout`` writes
build/layout/sq_bootstrap.gds, and ``make png`` draws doc/sq_bootstrap.png.

The four MIM capacitors stand in a row at the top: the boot capacitor (22 x 22 um), the sense
divider's two capacitors and the bottom plate's load (7 x 7 um). Below them, three rows of
transistors alternate with four wiring channels of met2 tracks on a 0.8 um pitch. Each row
takes its gates up to the channel above and its sources and drains down to the channel below,
on met1. The nets that reach more than one channel climb on met3 risers to the right of the
rows. The capacitor plates come down to the top channel on met3, the top plates through a
via3 placed 1.6 um below the bottom plate to keep clear of the capm.

.. table:: Rows, from the top

   ========  ===================================================================================
   Row       Devices
   ========  ===================================================================================
   pmos      The PMOS of the trk and hold inverters, link_off, mid and keep_p on avdd wells,
             then the charge, link and link_kill PMOS on a well of their own tied to
             boot_top, 2.1 um away, then the sense detector (late_p, keep, late_n and reset)
             under the divider's capacitors
   switch    The main switch (four fingers of 5 um), then input, link_on, link_start, the
             NMOS and MOS loads of both inverters, and the ground switch
   pull      mid_load, pull, keep_n, keep_load and reset_slow, then the nfet_01v8_lvt cascode
             in its own p-well inside a deep n-well
   ========  ===================================================================================

The main switch has vin on its outer and middle diffusion stripes and vout on the two inner
ones, each joined by a met2 strap that leaves to the left. Its gate contacts alternate above
and below the fingers, as the generator places them at this length, and a met1 loop round the
right side joins them. vin comes down a met3 riser on the left to the input device's track.

The cascode's deep n-well is drawn by the kit's procedure, which also draws its n-well ring
with a tap on locali. That ring is tied to avdd through the channel below, and the p-well's
guard ring is tied to pull_mid at the cascode's source. The PMOS rings are tied to their
sources (avdd or boot_top), the NMOS rings on avss at their sources, and a p-tap guard ring
round the whole cell is the avss port.

.. table:: Ports

   ========  =====  ==================================================
   Port      Layer  Placed on
   ========  =====  ==================================================
   vin       met3   The riser at the left edge
   vout      met2   The switch's vout strap, left of the switch
   trk       met3   Its riser
   avdd      met3   Its riser
   avss      met1   The guard ring
   ========  =====  ==================================================

The inner nets are labelled on met2 too, so that a testbench can probe them in a patched copy.

Coupling budget
---------------

The budget below was written before the cell was drawn. Both sides instantiate the one cell
``sq_bootstrap``, the n side as the mirror image of the p side about the comparator's axis.
Extracted capacitances do not change when a cell is mirrored, so every coupling inside the cell
is exactly the same on the two sides, and the p net onto ``topp`` less its n twin onto ``topn``
is zero from the cell itself. What can unbalance the twins is wiring outside the cell: the
macro's top level must place the two instances with the same neighbours and run ``vout`` to
each array over the same length.

The nets that swing are the boosted gate (``gate``, up to vin + avdd, about 3.1 V), the boot
capacitor's plates (``boot_top`` up to 3.1 V and ``boot_bottom`` from 0 V to vin), ``link_gate``
and ``sense``. Their coupling onto ``vout`` counts twice. A fixed coupling C from the gate, which
falls by vin + avdd at each sampling instant, takes C times that step out of the held plate. The
avdd part is the same on both sides and cancels, while the vin part is a gain error of C over
the plate's capacitance, linear and also equal on both sides. A coupling that is not equal on
the two sides turns into an offset and a differential gain error, which is why the plan limits
the imbalance to 0.5 fF at the net's own swing (1 fF times 3.1 V on 9.4 pF is 0.14 LSB at
ff_hot).

.. table:: Budget

   =====================================  ========================================================
   Quantity                               Limit
   =====================================  ========================================================
   Switching net of one side onto its     0.5 fF against the twin, at the net's own swing, for
   top plate, less its twin onto the      ``gate``, ``boot_top``, ``boot_bottom``, ``link_gate``
   other plate                            and ``sense``. Zero inside the cell because both sides
                                          use it, so the limit is left to the top level.
   Wiring coupling onto ``vout``          1 fF from ``gate`` and 0.2 fF from each other net
   (the switch's own overlap excluded)    in the list above. ``vout`` leaves the switch at the
                                          cell's edge and no swinging net runs beside it.
   ``vout`` parasitic to everything       The switch's junction, at most that of the schematic
   other than the nets above              (as = 5.8 um2, ps = 40.58 um, 14 to 16 fF in hold),
                                          plus at most 5 fF of wiring. This is part of the 40 fF
                                          of wiring a side that the top plate allows beside the
                                          array's 75.5 fF, with alpha at most 3 % at ff_hot.
   Gate stress                            1.95 V across any terminal pair of any device of the
                                          extracted cell at every corner (row
                                          sampler_gate_stress of signoff/sq_bootstrap.toml).
   Substrate and wells                    Substrate tied to avss by taps and a guard ring, the
                                          cascode's p-well tied to ``pull_mid`` and its deep
                                          n-well to avdd, the PMOS wells on ``boot_top`` tied to
                                          ``boot_top``, and no floating extracted node.
   =====================================  ========================================================

The switch is drawn with four fingers of 5 um, with ``vout`` on the two inner diffusion stripes
so that each is shared by two fingers. That halves the ``vout`` junction of the schematic's
single 20 um device.

Gate stress testbench
---------------------

benches/bootstrap_stress.sp holds both samplers, each on a 72 x 72 um MIM capacitor (10.4 pF
at tt, like one side's array) with 350 fF beside it for the top plate's parasitic (the array's
75.5 fF, the comparator in reset and wiring). trk comes from a kit buf_4 on dvdd, as the
controller's output stage drives it in the macro. Each input comes through 100 ohm and moves
only in hold, so every track starts with the plate at the opposite extreme of the new input:
the p side samples 1.2, 0, 1.2, 0, 0.6, 0, 1.2 and 0.6 V, and the n side the mirror values.

The deck takes the largest voltage across every terminal pair of every device of both
samplers at every time point, with the method of the sampling bench (gate to bulk is left out
while the channel conducts). It adds the pairs of xbottom_load and of the cascode's p-well to
its deep n-well. It prints ``stress_v`` only if the gate rose at least 1 V above the input in
every one of the eight tracks, and always prints that smallest boost as ``boost_v``. You run
it with::

   signoff run signoff/sq_bootstrap.toml

The row sampler_gate_stress holds ``stress_v`` to 1.95 V at the four corners. The planted
fault tests/faults/bootstrap_fast_link.patch draws the link PMOS 4 um wide at L 0.15 um in a
copy of the schematic and the layout. The gate then rises fast, and the row fails at ff_hot
with 1.967 V between the boot capacitor's bottom plate and ``late``.

Results
-------

.. table:: Extracted coupling and capacitance (``signoff extract signoff/sq_bootstrap.toml sq_bootstrap``, 2026-12-25)

   ========================================  ===============================================
   Figure                                    Value
   ========================================  ===============================================
   gate onto vout, wiring                    0.41 fF
   boot_top, boot_bottom, link_gate and      none extracted
   sense onto vout
   vout, all wiring                          4.01 fF, of it 3.44 fF to vin
   vout junction                             3.3 um2 (the two inner stripes), against
                                             5.8 um2 in the schematic
   gate, all wiring                          32.5 fF (10.3 to avss, 4.6 to hold, 4.6 to
                                             boot_top, 3.2 to sense)
   sense, all wiring                         15.7 fF (3.2 to gate, 7.6 to avss)
   boot_bottom to avss                       27.4 fF, mostly the boot capacitor's met3 plate
   Untied substrate or well nodes            None
   Cell                                      54.9 x 81.3 um (4495.5 um2 in signoff)
   ========================================  ===============================================

.. table:: ``signoff run signoff/sq_bootstrap.toml`` (SIGNOFF PASS, 2026-12-25), extracted layout

   ========  ================  =========
   Corner    stress_v (V)      Schematic
   ========  ================  =========
   tt        1.923             1.892
   ss_cold   1.767             1.773
   ss_hot    1.765             1.762
   ff_hot    1.942             2.068
   ========  ================  =========

DRC is clean in Magic's full rules and in the kit's KLayout deck, and LVS matches.

.. table:: squall benches with the drawn sampler, array and comparator (``signoff sim signoff/squall.toml``, 2026-12-25)

   ===========================  ========  =========  ===========================
   Bench and figure             Corner    Drawn      Schematic sampler, same run
   ===========================  ========  =========  ===========================
   sampling stress_v (V)        tt        1.846      1.828
   sampling sfdr_db (dB)        tt        85.33      86.36
   sampling stress_v (V)        ss_cold   1.811      1.781
   sampling sfdr_db (dB)        ss_cold   96.29      93.59
   sampling stress_v (V)        ff_hot    1.939      1.929
   sampling sfdr_db (dB)        ff_hot    79.44      81.74
   sampler sampler_ron_ohm      ss_hot    65.2       61.4
   sampler sampler_droop_lsb    ss_hot    0.0070     0.0025
   ===========================  ========  =========  ===========================

The schematic column comes from a copy of signoff/squall.toml without the sampler's
``[[cell]]`` entry, so the array and the comparator are extracted in both columns. Every row
is met (sfdr at least 66 dB, sampler_stress and sampler_gate_stress at most 1.95 V,
sampler_ron at most 150 ohm, sampler_droop at most 0.25 LSB). The SFDR at ff_hot, 79.44 dB,
is under the project's goal of 80 dB. The smallest boost falls from 1.809 V to 1.747 V at
ff_hot, because the gate's 32.5 fF of wiring shares the boot capacitor's charge, and the
on-resistance rises by 6 %.

Design failures
---------------

The first draw ran sense through all four channels and up a riser at the right, which gave it
42.3 fF of wiring against the divider's 19.8 fF and 13 fF. The divider would have copied about
0.32 of the gate's fall onto sense instead of 0.55, and ``late`` would have come too late or
not at all at the bottom of the input range. The sense detector (late_p, keep, late_n and
reset) was moved into the top row under the divider's capacitors, the sense capacitor's tab
was carried on down to the second channel in place of a riser, and sense was given the tracks
next to that row. It now has 15.7 fF, 3.2 fF of it to gate, which sets the divider near 0.45.
That is still below the schematic's, and the sense load in the schematic should take the
extracted figure into account.

The first via3 pads under the capacitors sat 0.35 um below the bottom plates, which broke
capm.11 (1.34 um from capm to unrelated metal3) and met3.3d. They were moved 1.6 um below the
plates. A tap drawn on the deep n-well's ring broke li.3 and li.c2, because the kit's
procedure already draws a tap ring on locali there. The extra tap was removed and avdd is taken
from that ring.

With trk from a kit buf_4 driving the two samplers, as in the macro, the trk edge kicks
``hold`` past the rails. On the schematic the trk inverter (xhold_p and xhold_n) then sees
2.068 V at ff_hot, and at 1.9 V the schematic gives 2.013 to 2.068 V at all four process and
temperature corners. The extracted sampler is slower at ``hold`` and gives 1.942 V at ff_hot,
but at 1.9 V it gives 1.984 V (tt), 2.026 V (ss, -40 C) and 2.015 V (ss, 85 C), where the trk
inverter, the bottom plate against ``late`` and the sense detector all come within 60 mV of
each other. The row judges the four locked corners only, so these supply crossings are open.
The sampling bench drives trk from a buf_2 through 50 ohm, a slower edge, and gives 1.929 V
(schematic) and 1.939 V (drawn) at ff_hot.

A second draw was tried to cut the gate's wiring, which shares the boot capacitor's charge and
makes the gate drive fall with vin. The cascode moved into the middle row and gate ran down a
short met3 riser beside the boot_top wells instead of out to the risers, which took the gate's
wiring from 32.5 fF to 25.7 fF. The boost rose by 10 mV at ff_hot, but the faster gate put
1.972 V on the stress testbench at ff_hot (row missed) and 1.949 V on the sampling bench, and
the SFDR at ff_hot was 79.28 dB, no better. The first draw was kept. The cause of the 2.3 dB
loss of SFDR at ff_hot against the schematic was not found.
