Drawn DAC unit array
====================

Design
------

``sq_cdac`` is one side's array: 512 units of sky130_fd_pr__cap_mim_m3_1, 3 x 3 um, drawn by
layout/sq_cdac.tcl from the kit's device generator. The capm top plate of every unit is the
``top`` net, and the met3 bottom plate is driven by its group's bus. ``make layout`` writes
build/layout/sq_cdac.gds and the .mag files beside it in about a second, and ``make png`` draws
doc/sq_cdac.png from the GDS.

.. table:: Ports

   ==========  =====  ===================================================================
   Port        Layer  Function
   ==========  =====  ===================================================================
   top         met4   Top plates of all units, to the sampler and comparator
   b8 ... b0   met2   Bottom plates of groups 256 ... 1, to their drivers
   bd          met2   Bottom plate of the single unit tied to vcm outside the array
   avss        met1   Substrate, through the ring of p+ taps around the array
   ==========  =====  ===================================================================

The schematic (tools/gen_cdac.tcl) has the same port order,
``top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd avss``. No schematic device reaches ``avss``, but the
extracted plates and buses couple to it, so every instance must tie it to the analog ground.

The 512 units sit on a grid of 16 columns and 32 rows, 6.1 um by 4.6 um a unit. A ring of 96
dummy units surrounds it, without its four corners. The bottom-plate ports are labelled on the
left below the array, and the cell measures 146.4 x 209.3 um including the tap ring
(30,644 um^2).

Placement
---------

The array is cut into 32 half-columns of 16 units: rows 0 to 15 and rows 16 to 31 of each
column. The upper half of column c is the lower half of column 15 - c turned about the array's
centre, with b0 becoming bd, so every group is common-centroid. Most half-columns hold one group
only, which lets their units be joined without any wire under another group's plate.

.. table:: Lower half-columns, groups and unit counts from the bottom row upwards

   ========================  ==============================================
   Columns                   Content
   ========================  ==============================================
   0, 1, 4, 5, 7, 8, 9, 10   b8
   12, 13, 14                b7
   2                         b6
   11                        b7 8, b6 8
   3                         b5 12, b6 4
   6                         b4 7, b5 2, b3 3, b2 2, b1 1, b0 1
   15                        b6 4, b5 2, b4 1, b3 1, b7 8
   ========================  ==============================================

The edge units see the dummies, which are on ``top``, so every group holds its share of them.
Columns 0 and 15 each hold one half-column of b8 and one of column 15's mix, which gives the
side columns 32 units of b8, 16 of b7, 8 of b6 and 4 of b5. The bottom and top rows hold 8
units of b8, 4 of b7, 2 of b6, 1 of b5 and 1 of b4. b7 is placed next to column 15, whose
b7 units lie at the top of the half-column, so that b7 shares few column gaps with other groups.

Routing
-------

Top plate
   A met4 strap runs the full height of each column over the units' capm contacts. The straps
   join met4 headers over the top and bottom dummy rows. No top-plate metal is drawn over the
   gaps between columns.

One-group half-columns
   Each unit carries a met2 skirt on its own plate that covers the row gap on its far side from
   the array's centre. In a half-column of one group the skirt reaches 0.35 um on under the next
   unit out and joins its plate through two via2, so the units are chained plate to plate. The
   unit next to the dummy row leaves on a met2 spine that passes under its column's dummy.
   Columns 5, 7, 8 and 10 hold b8 from end to end, and a met2 bridge with via2 at both ends
   joins their two centre units across the centre gap.

Mixed half-columns
   Each group has a met1 lane under the plates. A unit reaches its lane through via2 at x =
   1.14 um, clear of the capm, a short met2 pad and via1. The largest group's lane takes the far
   slot from the others to keep its neighbours away. The lanes pass under the dummy in met1,
   whose overlap with met3 is less than half of met2's.

Buses and ports
   Below the bottom dummy row and above the top one, every lane drops in met2 to a met1 bus of
   its group. The buses are 1.5 um apart, with empty slots on each side of b7. Each upper bus
   except b8's comes down the left side on a met2 riser to its lower bus, where the port is
   labelled. b8's halves are joined by the centre bridges instead.

Shields
   Each plate is widened over the column gap on its left, so that only 0.4 um of every column
   gap is open under the next column's strap. Without it, the strap's fringe reaches the
   substrate through the gap and the top plate's parasitic rises by about 9 fF. The skirts
   cover the row gaps for the same reason. The gap between the two centre rows is open except at
   the bridges.

Dummies
   Both plates of every dummy are tied to ``top`` by the straps and headers, and LVS drops them
   as shorted devices. The corner dummies are left out because they shield no unit.

Substrate tie
   A ring of p+ taps (psd, licon and li) runs 8 um outside everything else, strapped to a met1
   ring through mcon. It sits outside the 8 um reach of Magic's fringe calculation from any
   metal on ``top``, so it adds nothing to the top plate's parasitic.

Coupling budget
---------------

The row that judges the array is the systematic ratio error of group 256 against the rest,
(C(b8) - [C(b7..b0) + C(bd)]) / (C_array / 512), which must stay within 0.1 LSB. One LSB is one
unit, so group 256 may see at most 2 fF of unbalanced coupling onto the top plate in total.
Coupling that every unit sees alike cancels, because both sides of the comparison hold 256
units. Only coupling that differs between units counts.

.. table:: Coupling onto the top plate that differs between units

   ====================================  ============================================
   Term                                  Why it stays small
   ====================================  ============================================
   Edge units' plates to dummy plates    Every edge row and side column holds 50 %
                                         of b8, and the other groups in proportion
   Spines and lanes under the dummies    b8 has 16 crossings in met2, the rest 8 in
                                         met2 and 30 in met1, which couple less
   Skirts and links under the straps     Every unit has a skirt
   Buses and risers                      Buses 1.55 um or more from the dummy plates
   ====================================  ============================================

The extracted unbalance is -0.77 fF (-0.035 LSB at tt), close to the earlier routing's
-0.78 fF. It was +0.07 fF before b8 lost its riser, because b8's upper bus, which runs 1.55 um
from the top dummy row, became 43 um shorter. The centre bridges, which only b8 has, add less.

Bottom-plate parasitic budget
-----------------------------

The first routing ran every group's met2 lane under the plates of other groups. The extracted
b8 carried 1.33 pF to the other bottom plates (702 fF to b7, 291 fF to b6) and 149 fF to the
substrate on its 5.54 pF. That coupling drew Vref charge 48 to 67 % over the MCS figure and slowed
the MSB settling past its budget, so the routing is redrawn to the budget below, set before
drawing from the same extraction coefficients.

Every parasitic on b8 and on b7 (to the other groups and to the substrate, not to ``top``) must
stay at or below 8 % of the group's capacitance, which is 443 fF for b8 and 221 fF for b7, or
1.73 fF a unit for both.

The redrawn routing never runs a group's wire under another group's plate on b8 or b7:

- The array is cut into 32 half-columns of 16 units each (rows 0 to 15 and rows 16 to 31). Every
  half-column except two holds one group only, and the upper half of column c mirrors the lower
  half of column 15 - c, so every group stays common-centroid.
- The units of a half-column are joined by a met2 spine under their own plates, which merges with
  their own skirts in the row gaps. The lower halves leave through the bottom dummy row and the
  upper halves through the top dummy row, each spine under its own column's dummy.
- b8 takes the lower halves of columns 0, 1, 4, 5, 8, 9, 12 and 13, in pairs, to halve the
  number of column gaps it shares with other groups. b7 takes two pairs, b6 one pair, b5 one
  half-column, and b4 to b0 share the last one, whose lanes run in met1 under the skirts.
- Buses below and above the array join the half-columns of each group in met1. The upper buses
  come down on the left of the array in met2 to the ports at the bottom.

.. table:: Parasitic budget of b8 and b7, estimated before drawing, a unit

   ===========================================  ==============================  ==========
   Term                                         Estimate                        Allowed
   ===========================================  ==============================  ==========
   Plate, skirt and spine to the substrate      0.58 fF (b8), 0.69 fF (b7)      0.75 fF
   Plate of another group across a column gap   0.25 fF a side, plus 0.08 fF    0.45 fF
                                                for the skirts, one side a
                                                unit on average in pairs
   Exits under the dummy rows, buses, risers    about 25 fF a net in all        0.10 fF
   Total                                        about 1.3 fF (6 %)              1.73 fF
   ===========================================  ==============================  ==========

The ratio error of group 256 must not suffer. Every edge row and side column still holds as many
group-256 units as others, because column 0 and column 15 each hold one half-column of b8. The
spines cross under the dummy rows, which are on ``top``, so each crossing adds about 0.14 fF to
its group. b8 has 16 crossings and the rest 24, so the five lanes of the shared half-columns
cross in met1, whose overlap with met3 is 34.5 aF/um^2 against met2's 86 aF/um^2. The risers and
buses keep at least 4 um from any metal on ``top``.

The substrate is tied to the new port ``avss`` by a ring of p+ taps around the array, outside the
met4 headers, so that the ring adds nothing to the top plate's 75.5 fF.

The drawn array differs from this plan in its placement and in the spines, which gave way to
linked skirts. The steps are listed below under the figures.

Extracted figures
-----------------

The figures below come from the extracted layout (Magic, capacitance only), printed by the
``cdac_caps`` bench in ``signoff run signoff/sq_cdac.toml -j 1`` on 2026-12-25, which ended
SIGNOFF PASS. The bench first ramps the top plate at 1 V/us and reads each bottom plate's
current. It then ramps b8 and b7 in turn at the same slope with every other net held, and takes
each plate's charge less the part that reaches ``top`` as its parasitic.

.. table:: Group capacitance to the top plate, tt

   =====  =====  ==========  =============  ================
   Port   Units  C (fF)      C / C_unit     Error (LSB)
   =====  =====  ==========  =============  ================
   b8     256    5546.56     255.982        -0.018
   b7     128    2773.55     128.003        +0.003
   b6     64     1386.53     63.988         -0.012
   b5     32     693.19      31.990         -0.010
   b4     16     347.45      16.035         +0.035
   b3     8      173.75      8.019          +0.019
   b2     4      86.27       3.981          -0.019
   b1     2      43.23       1.995          -0.005
   b0     1      21.68       1.001          +0.001
   bd     1      21.68       1.001          +0.001
   =====  =====  ==========  =============  ================

.. table:: Rows of signoff/sq_cdac.toml and the top plate's own parasitic

   =======  =============  ===================  =============  =============  ============
   Corner   C_array (fF)   Ratio error (LSB)    b8 parasitic   b7 parasitic   Top plate
   =======  =============  ===================  =============  =============  ============
   tt       11093.9        0.035                5.00 %         6.47 %         75.41 fF
   ss_cold  12956.0        0.030                4.28 %         5.54 %         75.41 fF
   ff_hot   9439.0         0.042                5.88 %         7.61 %         75.41 fF
   =======  =============  ===================  =============  =============  ============

The wiring's capacitances do not change with the corner, only the MIM model does, so the
parasitic is 277.4 fF on b8 and 179.6 fF on b7 everywhere and the percentage is largest at
ff_hot, where the groups are smallest. The row ``cdac_bottom_parasitic`` (at most 8 %, worse of
b8 and b7) holds it. On a copy with the previous routing and a tap ring added, the same bench
gave 1479.5 fF on b8 and 1065.8 fF on b7 at tt, 38.5 %, and the row failed.

Of b8's 277.4 fF, 179.6 fF is to the substrate and 97.8 fF to other groups. Of b7's 179.6 fF,
122.2 fF is to the substrate. About 40 fF of b7's is its buses, drops and riser, whose fringe
to the substrate is about 80 aF per um of wire.

How the budget was met
----------------------

Each step below was extracted with ``signoff extract signoff/sq_cdac.toml sq_cdac`` and summed
from build/extracted/sq_cdac.spice (parasitic on the plate to other groups and to ``avss``).

.. list-table:: Steps of the redrawn routing
   :header-rows: 1
   :widths: 58 14 14 14

   * - Change
     - b8 (fF)
     - b7 (fF)
     - Top (fF)
   * - Half-columns with a met2 spine under every one-group half-column
     - 378.3
     - 272.4
     - 77.4
   * - Skirts chained plate to plate instead of the spines, plates at the generator's width
     - 259.2
     - 206.0
     - 86.1
   * - Plates widened again, corner dummies left out, b7 in one block, buses 2 um apart
     - 292.8
     - 207.0
     - 75.1
   * - Largest group's lane in the far slot, empty bus slots beside b7
     - 293.0
     - 202.0
     - 75.4
   * - b7 next to column 15, buses 1.55 um below the dummy plates, via enclosures
     - 293.4
     - 179.4
     - 75.3
   * - Centre gap bridged in the four columns of b8 from end to end, b8's riser left out
     - 277.4
     - 179.6
     - 75.4

Two other steps were extracted and dropped. Narrowing the skirts from 5.7 um to 4.35 um took b7
to 190.9 fF but raised the top plate to 81.9 fF. Leaving b7 out of the mixed half-columns took
it to 148.6 fF, but b7 then held none of the side units and came out 0.43 LSB low at ff_hot.
Setting the side dummies 0.84 um further out halved that error and raised the top plate to
78.3 fF.

Vref charge
-----------

The stretch row ``vref_charge`` compares the Vref charge of the ``conversion`` bench (whole
circuit, transistors, extracted array) with the MCS calculation for the codes converted, and
must come within 20 % at every corner. The first routing gave 48.1 to 66.9 %. Each attempt
below is a ``signoff sim signoff/squall.toml conversion --corner C`` run of 2026-12-25.

.. list-table:: Attempts on the Vref charge
   :header-rows: 1
   :widths: 52 16 16 16

   * - Array
     - tt
     - ff_hot
     - ss_cold
   * - 1. Half-columns with linked skirts, b8 293.0 fF and b7 202.0 fF
     - 20.07 %
     - not run
     - not run
   * - 2. b7 next to column 15, b8 293.4 fF and b7 179.4 fF
     - 20.10 %
     - timed out
     - not run
   * - 3. Centre bridges for b8, b8 277.4 fF and b7 179.6 fF
     - 19.88 %
     - 23.80 %
     - 16.63 %

Attempt 3 meets the row at tt and ss_cold and misses it at ff_hot, so the row stays pending.
With the schematic array, which has no parasitic at all, the same bench gives 2.87 % at tt
(``--schematic``). Most of the excess therefore comes with the extracted array, and mostly from
its bottom-plate parasitic, which the MCS calculation leaves out. That parasitic is not only on
b8 and b7. The substrate takes 550 fF of the ten bottom plates together, and the small groups
couple 60 to 120 fF each to the others through the lanes of the mixed half-columns. Taking 23 fF
off b7 moved the figure by less than 0.1 %, and taking 16 fF off b8 by 0.2 %. Because the
parasitic does not scale with the corner, the figure is worst at ff_hot, where the array is
smallest. A further gain must come from the substrate share of every plate, most of which is
the plates and skirts themselves (about 0.57 fF a unit). The skirts cannot shrink without
raising the top plate's parasitic, which narrower skirts took to 81.9 fF.

Driver settling
---------------

The ``dacdrv`` bench steps the MSB group with the extracted array. At ss_cold its time constant
is 3.34 ns and the residue 0.051 LSB (row ``dacdrv_residue``, at most 0.25 LSB), against
3.84 ns with the first routing and the 3.6 ns budget (``signoff sim signoff/squall.toml dacdrv
--corner ss_cold``, 2026-12-25, array of attempt 3).
