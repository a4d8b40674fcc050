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

   ==========  =====  ===============================================================
   Port        Layer  Function
   ==========  =====  ===============================================================
   top         met4   Top plates of all units, to the sampler and comparator
   b8 ... b0   met1   Bottom plates of groups 256 ... 1, to their drivers
   bd          met1   Bottom plate of the single unit tied to vcm outside the array
   ==========  =====  ===============================================================

The 512 units sit on a grid of 16 columns and 32 rows, 6.1 um by 4.6 um a unit. A ring of 96
dummy units surrounds it, with four cells of the bottom dummy row left open where the buses
leave. The cell is 109.4 x 155.9 um including the bus ends below the ring (17,055 um^2).

Placement
---------

Every group is placed as mirror pairs about the array's centre, so each group's centroid is the
array's centre, except the single units on b0 and bd, which take the two cells next to it.

- Group 256 takes the black squares of a checkerboard, half of every row and every column.
- The white squares of each lower row are taken by 128, 64, 128, 32, X, 128, 64, 128, rotated
  by three cells from row to row, and the mirror row repeats it point for point.
- X is 16 in eight row pairs, 8 in four, 4 in two and 2 in one. The row pair next to the centre
  holds b0 in its lower row and bd in its upper row.

Each row therefore carries five groups, which limits the buses under it to five lanes.

Routing
-------

Top plate
   A met4 strap runs the full height of each column over the units' capm contacts. The straps
   join met4 headers over the top and bottom dummy rows. No top-plate metal is drawn over the
   gaps between columns.

Bottom plates
   Each unit's plate drops through via2 to a met2 lane of its group. The five lanes of a row lie
   wholly under that row's plates. They meet ten met1 trunks, one a group, which run under the
   plates of column 7 and leave the array through the opening in the bottom dummy row, where
   the ports are labelled.

Shields
   Each plate is widened over the column gap on its left, so that only 0.4 um of every column
   gap is open, the least met3 spacing next to a plate wider than 3 um. Each unit also carries a
   met2 skirt on its own plate that covers the row gap on its far side from the array's centre.
   The upper half is wired as the mirror image of the lower half, so the rows next to both
   dummy rows have their outer gaps covered by their own skirts. Only the gap between the two
   centre rows is left open.

Dummies
   Both plates of every dummy are tied to ``top`` by the straps and headers, and LVS drops them
   as shorted devices. Dummies carry no skirt, because a skirt on ``top`` beside a lane would
   couple to it.

Coupling budget
---------------

The row that judges the array is the systematic ratio error of group 256 against the rest,
(C(b8) - [C(b7..b0) + C(bd)]) / (C_array / 512), which must stay within 0.1 LSB. One LSB is one
unit, so group 256 may see at most 2 fF of unbalanced coupling onto the top plate in total,
about 0.008 fF a unit. Coupling that every unit sees alike cancels, because both sides of the
comparison hold 256 units. Only coupling that differs between units counts.

The budget below was set before drawing, from the coefficients of the kit's Magic extraction
deck (for example met3 sidewall 74 aF/um at 0.4 um offset, met2 to met4 20.3 aF/um^2, met1
fringe to met4 of 5 to 7 aF/um at 1 to 2 um). Tying the dummies to ``top`` rather than to
``bd`` is the first choice it makes: dummies on ``bd`` would couple about 0.14 fF a row to the
edge units' top-plate metal, all of it on the rest's side, about 4 fF for one dummy column.

.. table:: Coupling onto the top plate that differs between units, estimated before drawing

   ====================================  ===============  ============================  ==========
   Term                                  Size             Why it balances               Unbalance
   ====================================  ===============  ============================  ==========
   Edge units' plates to dummy plates    0.16 fF a side,  Checkerboard: every edge row   0
   (dummies on ``top``)                  0.22 fF on top   and column holds as many
                                         and bottom rows  group-256 units as others
   Opening in the bottom dummy row       -0.22 fF a cell  As many cells of each kind     0
   Lanes (met2) in the column gaps       0                No top metal over a gap        0
   Trunks (met1) crossing row gaps       0                Skirts cover the row gaps      0
   Skirt to the strap above it           64 aF a unit     Every unit has one             0
   b0 and bd cells                       as any unit      Both are interior cells        0
   ====================================  ===============  ============================  ==========

The terms that would break the budget if the routing were drawn otherwise are these:

- A met1 trunk crossing the 32 row gaps next to an unshielded strap picks up about 0.15 to
  0.3 fF. Ten trunks give group 256 one share and the rest nine, so 1.2 to 2.5 fF of unbalance.
- A met2 lane under a dummy tied to ``top`` picks up about 0.3 fF. Lanes leaving the array
  sideways would give the rest four lanes for each of group 256's, 15 fF or more.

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

Extracted figures
-----------------

The figures below come from the extracted layout (Magic, capacitance only), printed by the
``cdac_caps`` bench of signoff/sq_cdac.toml in ``signoff run signoff/sq_cdac.toml -j 2`` on
2026-12-25. The bench ramps the top plate at 1 V/us and reads each bottom plate's current.

.. table:: Group capacitance to the top plate, tt

   =====  =====  ==========  =============  ================
   Port   Units  C (fF)      C / C_unit     Error (LSB)
   =====  =====  ==========  =============  ================
   b8     256    5536.93     255.982        -0.018
   b7     128    2768.67     128.000        0.000
   b6     64     1384.08     63.988         -0.012
   b5     32     690.74      31.934         -0.066
   b4     16     348.01      16.089         +0.089
   b3     8      172.24      7.963          -0.037
   b2     4      87.86       4.062          +0.062
   b1     2      43.05       1.990          -0.010
   b0     1      21.54       0.996          -0.004
   bd     1      21.53       0.995          -0.005
   =====  =====  ==========  =============  ================

C_unit is C_array / 512 = 21.63 fF at tt, of which the kit's MIM model gives 20.28 fF and the
wiring about 1.7 fF. The single groups' errors come from edge units, which see the dummies and
carry 0.44 fF (side columns) to 0.91 fF (top and bottom rows) more than an interior unit.

.. table:: Ratio error of group 256 against the rest, and the top plate's own parasitic

   =======  =============  ===============  ===================  =========================
   Corner   C_array (fF)   C(b8) - rest     Ratio error (LSB)    Top-plate parasitic (fF)
   =======  =============  ===============  ===================  =========================
   tt       11074.6        -0.78 fF         -0.036               75.5
   ss_cold  12936.8        -0.78 fF         -0.031               75.5
   ff_hot   9419.8         -0.78 fF         -0.042               75.5
   =======  =============  ===============  ===================  =========================

The wiring's capacitances do not change with the corner, only the MIM model does, so the
unbalance is the same 0.78 fF everywhere and the error in LSB is largest where the unit is
smallest.

Comparison with the budget
--------------------------

A labelled copy of the array, with each unit's plate a net of its own and no buses, splits the
extracted unbalance into its parts.

.. table:: Unbalance by term, extracted

   =====================================  ==============
   Term                                   C(b8) - rest
   =====================================  ==============
   Units, dummies and straps, no buses    -0.03 fF
   Lanes in the 0.4 um column gaps        -0.37 fF
   Lanes next to the open centre gap      -0.30 fF
   Trunks and the rest                    -0.07 fF
   Total                                  -0.78 fF
   =====================================  ==============

The edge terms balance as planned. The lanes do not reach zero as estimated, because Magic
counts the fringe of the top-plate metal through the open part of each column gap, and group
256 crosses fewer gaps with its one lane than the rest does with four. The total is 39 % of the
2 fF budget.

What the first drawing missed
-----------------------------

The first drawing had the trunks in the gap between columns 7 and 8, plates of the generator's
width with 1.2 um column gaps, skirts on the dummies, and every skirt below its unit. It
extracted to -7.4 fF (-0.34 LSB). Each fix below was extracted in turn with ``signoff extract``.

.. list-table:: Fixes after the first extraction
   :header-rows: 1
   :widths: 60 20 20

   * - Cause and fix
     - C(b8) - rest
     - Gain
   * - First drawing
     - -7.41 fF
     -
   * - Trunks in an open column gap saw the straps along their whole length. They were moved
       under the plates of column 7.
     - -6.34 fF
     - 1.07 fF
   * - The top dummy row's skirts, on ``top``, ran 0.155 um from the highest row's X lane
       (met2 sidewall). The dummies lost their skirts.
     - -2.26 fF
     - 4.08 fF
   * - Lanes took the straps' fringe across 1.2 um column gaps. The plates were widened to
       leave 0.4 um.
     - -1.15 fF
     - 1.11 fF
   * - The highest row's outer gap was open to the top header. The upper half was mirrored so
       that its skirts face outwards.
     - -0.78 fF
     - 0.37 fF

Side effects
------------

The buses run under other groups' plates, so the bottom plates couple to one another: b8 has
1.33 pF to the other bottom plates and 0.15 pF to the substrate. The drivers see this load, and
the MSB group's time constant in the ``dacdrv`` bench rises from 2.14 ns with the schematic to
2.51 ns with the extracted array (tt).

The top plate's own parasitic is 75.5 fF, mostly the dummies' plates to the substrate. The
architecture allowed 30 fF of top-plate wiring. With the comparator's 215 fF and the sampler's
30 fF, alpha is about 2.9 % before any routing outside the array.
