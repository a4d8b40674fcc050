Drawn DAC drivers
=================

Budget
------

The budget below was set before drawing. It covers what the layout adds to the schematic
driver: wiring capacitance on the bottom plate and series resistance in the switch paths. The
switches' own junctions are in the schematic already (``ad`` and ``pd`` of w x 0.29 um) and are
not counted, because a single-finger device from the kit's generator has exactly that drain.

Bottom-plate capacitance
   All parasitic on b8 and on b7 must stay at or below 8 % of the group's capacitance. The
   array's own share is fixed by its wiring (277.4 fF on b8, 179.6 fF on b7), so it is largest
   where the groups are smallest, at ff_hot. The driver and the bus between driver and array
   share what is left. sq_core carries 5 fF for that bus.

   .. table:: Room on the bottom plate

      =====  ======  =================  ===============  =================  ===============
      Group  Corner  Group (fF)         Array's share    8 % (fF)           Left for bus
                                                                            and driver (fF)
      =====  ======  =================  ===============  =================  ===============
      b8     tt      5546.6             5.00 %           443.7              166.3
      b8     ff_hot  4717.7             5.88 %           377.4              100.0
      b7     tt      2773.6             6.47 %           221.9              42.3
      b7     ff_hot  2360.0             7.61 %           188.8              9.2
      =====  ======  =================  ===============  =================  ===============

   The driver's own wiring on ``bp`` may therefore add at most 40 fF in sq_dacdrv256 and 4 fF
   in sq_dacdrv128, which leaves the bus 60 fF and 5 fF at ff_hot. The other groups' plates
   carry no such limit, since a driven plate's kick settles through its own driver.

Series resistance
   Each bus, from the driver's switch to the array, may add at most 10 % of its driver's
   on-resistance. The driver's own share is 2 %, which is 6 ohm on the MSB vref path (310 ohm
   at ss_cold), 4 ohm on its ground path (210 ohm at ss_hot) and 9 ohm on its vcm path
   (470 ohm at ss_hot). The smaller groups have proportionally more. The vref net from the
   macro's pin to the MSB drivers' vref ports may add at most 1 ohm, which is the top level's
   share. The resistances are estimated from the drawn geometry with the kit's sheet and contact
   resistances (met1 and met2 0.125 ohm/sq, met3 0.047 ohm/sq, via1 4.5 ohm, via2 3.41 ohm),
   because the cells are extracted for capacitance only.

Substrate and wells
   Every NMOS sits in its own p-tap guard ring tied to avss, so no extracted node floats. The
   vref switch's n-well is tied to vref and kept 2 um from the avdd wells of the other PMOS.

Floorplan
---------

layout/sq_dacdrv.tcl draws the eight driver cells, ``sq_dacdrv256`` down to ``sq_dacdrv2``, in
about a second. ``make layout`` writes build/layout/sq_dacdrv*.gds, and ``make png`` draws
doc/sq_dacdrv256.png. Every transistor comes from the kit's generator as a single finger in its
own guard ring, with its gate contact on top, so that the gate leaves upwards and source and
drain leave downwards on metal1. A device wider than 5 um is split into equal fingers (the vref
switch of the MSB cell into eight of 5 um), and the two NMOS switches on ``bp`` into fingers of at
most 1.25 um. Multi-finger devices were not used, because at 0.15 um the generator alternates
their gate contacts between top and bottom. The schematic keeps one device of the full width, and
LVS merges the fingers.

The PMOS stand in one row and the NMOS in a second row below it. Each row has a channel of met2
tracks above it for the gates and one below it for sources, drains and ring ties. A net that
reaches more than one channel is joined by a met3 vertical: ``bp`` and ``vcm`` left of the rows,
next to their switches, and the control nets right of them.

.. table:: Rows, from the left

   ====  ======================================================================================
   Row   Devices
   ====  ======================================================================================
   PMOS  vref switch (n-well on vref, 2 um from the other wells), vcm gate PMOS, vref gate
         drivers, NOR PMOS, tp inverter, ground gate NAND PMOS and driver
   NMOS  ground switch, vcm gate NMOS, vref gate stack, NOR NMOS, tp inverter, ground gate
         stack and driver
   ====  ======================================================================================

Each guard ring is tied at its lower left corner to the row's body net: avss for every NMOS, vref
for the fingers of the vref switch and avdd for the other PMOS. The NMOS rings are the cell's
substrate taps. In the cells of groups 64 and up, the tracks of ``bp``, ``vref``, ``vcm``,
``avdd`` and ``avss`` are 0.9 um wide with two via1 a stub and two rows of via2, and the ``bp``
and ``vcm`` verticals are 1.2 um wide.

.. table:: Ports

   ========  =====  =============================================================
   Port      Layer  Placed on
   ========  =====  =============================================================
   bp, vcm   met3   Their verticals, left of the rows
   r, g      met3   Their verticals, right of the rows
   vref      met2   The source track below the PMOS row
   avdd      met2   The source track below the PMOS row
   avss      met2   The source track below the NMOS row
   ========  =====  =============================================================

The supply tracks run the width of their devices, so the top level can strap them anywhere along
their length.

MSB testbench
-------------

benches/dacdrv_msb.sp drives two extracted ``sq_dacdrv256`` cells, one stepping its plate from
vcm to ground and the other from vcm to vref, as after a sign decision. Each drives 256 kit MIM
units of 3 x 3 um, whose top plate also carries the other 256 units of its array (their bottom
plates on vcm), the array's measured bottom-plate parasitic on b8 (277.4 fF), 5 fF of bus, the
array's own top-plate parasitic (75.4 fF) and 280 fF for the comparator, sampler and wiring.
vref and vcm come through 50 ohm and 200 ohm with their decaps, the top plates are precharged to
vcm, and ``r`` and ``g`` come from kit buffers on dvdd. The deck prints the differential
top-plate residue 25 ns after the input edge (``residue_lsb``), each side's residue, the
single-pole time constant that leaves the same residue (``tau_ns``, budget 3.6 ns) and the vref
droop. The row ``dacdrv_msb_residue`` holds the residue to 0.25 LSB at the four corners, where
ss_cold is the vref switch's slowest corner and ss_hot the ground switch's. You run it with::

   signoff run signoff/sq_dacdrv.toml

The planted fault tests/faults/dacdrv_vref_quarter.patch draws and netlists the MSB vref switch
at 10 um instead of 40 um. The row then reads 2.63 LSB at ss_cold and fails, as it must.

Results
-------

``signoff run signoff/sq_dacdrv.toml -j 2`` of 2026-12-25 ended SIGNOFF PASS: DRC clean in
Magic and in the kit's KLayout deck, LVS matched and capacitance extracted for all eight cells,
the row met at every corner and the planted fault caught. The cells measure from 797.7 um^2
(``sq_dacdrv2`` and ``sq_dacdrv4``) to 1829.5 um^2 (``sq_dacdrv256``, 48.5 x 37.7 um).

.. table:: Row dacdrv_msb_residue (``signoff run signoff/sq_dacdrv.toml``, extracted MSB driver,
   and ``signoff sim ... --schematic`` for the schematic column)

   =======  ===================  ================  ========  =========  =============
   Corner   Extracted (LSB)      Schematic (LSB)   tau (ns)  Schematic  vref droop
                                                             tau (ns)   (mV)
   =======  ===================  ================  ========  =========  =============
   tt       0.00111              0.00124           2.03      2.05       22.8
   ss_cold  0.0144               0.0146            2.56      2.57       16.6
   ss_hot   0.00209              0.00239           2.14      2.16       22.9
   ff_hot   0.00021              0.00017           1.79      1.76       24.9
   =======  ===================  ================  ========  =========  =============

At the vref switch's crossing, ss_cold with avdd at 1.9 V (``--at vdd=1.9``), the extracted
driver gives 0.0157 LSB and 2.59 ns, and 0.0027 LSB at ss_hot with 1.9 V.

.. table:: Wiring on ``bp`` from the extraction, against the budget

   ==============  ==============  ========  ==================================================
   Cell            Wiring on bp    Budget    Note
   ==============  ==============  ========  ==================================================
   sq_dacdrv256    39.6 fF         40 fF     Met
   sq_dacdrv128    22.3 fF         4 fF      Missed: b7 carries 179.6 + 22.3 + 5 fF, 8.8 % at
                                             ff_hot (7.5 % at tt)
   sq_dacdrv64     13.4 fF         none
   sq_dacdrv32     7.5 fF          none
   sq_dacdrv2      5.6 fF          none      Also serves group 1
   ==============  ==============  ========  ==================================================

Nearly all of it is to the supplies (vref, avss, vcm and avdd). About 8.5 fF of the 22.3 fF on
``sq_dacdrv128`` is the devices' own contact metal, which any drawing of these switches has: a
single 5 um PMOS finger alone extracts 1.46 fF on its drain (0.83 fF to its source, 0.41 fF to
its well). The 4 fF that the array leaves on b7 at ff_hot therefore cannot be met by any drawn
driver. With 0.32 um tracks and 0.4 um verticals in place of the wide ones the cell gave 19.1 fF,
which still misses and raises the ground path's resistance to about 2.6 %, so the wide ones were
kept.

.. table:: Series resistance, estimated from the drawn geometry

   ==============  ===============  ===============  ===============
   Cell            vref path        Ground path      vcm path
   ==============  ===============  ===============  ===============
   sq_dacdrv256    3.9 ohm (1.3 %)  4.2 ohm (2.0 %)  7.5 ohm (1.6 %)
   sq_dacdrv128    4.0 ohm (0.7 %)  4.8 ohm (1.1 %)  below 2 %
   ==============  ===============  ===============  ===============

The estimates take the ``bp`` port at the middle of its vertical and each supply port at the end
of its track. The ground path of the MSB cell is at its 2 % budget.

Whole-circuit runs
------------------

The figures below compare the drawn drivers with the schematic drivers in the same bench, with
the extracted array (and the extracted comparator in ``conversion``). The schematic column is a
copy of signoff/squall.toml without the drivers' ``[[cell]]`` entries.

.. table:: signoff sim signoff/squall.toml, 2026-12-25

   ==================================  ==========  ==============  ==================
   Figure                              Drawn       Schematic       Limit
   ==================================  ==========  ==============  ==================
   dacdrv, ss_cold: residue_lsb        0.0470      0.0514          0.25
   dacdrv, ss_cold: tau_ns             3.33        3.34            3.6 (budget)
   dacdrv, ss_cold: residue_budget     0.118       0.116
   dacdrv, ss_cold: dead_gnd_ns        0.78        0.24
   dacdrv, ss_cold: dead_ref_ns        0.41        0.17
   dacdrv, ss_cold: drive_pj           0.39        0.13
   conversion, tt: code_err_lsb        0.873       0.836           3
   conversion, tt: power_uw            43.7        38.6            300
   conversion, tt: model_diff_lsb      1           1               1
   conversion, tt: vref_charge_err     20.99 %     19.61 %         20 (stretch)
   ==================================  ==========  ==============  ==================

The drawn drivers switch later and draw more from avdd: their gate nets run on met2 tracks across
the whole cell to the control verticals, which loads the inner gates (195 fF of wiring in the
MSB cell, 90 fF in the smallest). The dead times grow to 0.41 and 0.78 ns but stay positive, and
the settling is unchanged. A floorplan with the control verticals in a column between the
switches and the logic was extracted and dropped: it left the MSB cell's wiring at 196.8 fF,
taking pgate from 32.0 to 24.5 fF but gb from 17.4 to 23.7 fF, and made the cell 4 um wider. The stretch row vref_charge now misses at tt as well (20.99 %), from
the drivers' parasitic on the bottom plates, about 110 fF a side over the nine groups.

Failures met while drawing
--------------------------

Multi-finger devices
   At l = 0.15 um the kit's generator places the gate contacts of a multi-finger device
   alternately at top and bottom, which would put a gate strap across the source and drain
   stubs. Every device is drawn as single fingers instead, each in its own ring.

Ring ties (met1.4)
   The tie stub ended at the centre line of the ring, so it did not enclose its mcon. It now runs
   0.2 um past the ring.

Stacked via1 pads (met1.2)
   The two via1 pads on a wide track left a 0.015 um notch each side of the 0.23 um stub. One
   met1 pad now covers both vias.

Via2 at the ends of a vertical (met3.4)
   With two rows of via2 the outer row stood past the vertical's end. The verticals now run
   0.4 um past their last track.

Ground path resistance
   The first draw had the MSB ground switch as one 5 um finger with one via pair a terminal. The
   estimate gave 9.5 ohm, 4.5 % of its 210 ohm. The NMOS switches on ``bp`` now take fingers of
   at most 1.25 um, wide tracks carry two via1 a stub and two rows of via2, and the cells of
   groups 64 and up have the wide tracks. The estimate is now 4.2 ohm.

Residue time in the deck
   ngspice does not take a measured value in ``at=`` of a ``.meas`` line, so the first deck
   stopped with "Undefined parameter [tinput]". The measures now run in a ``.control`` block.
