DAC bottom-plate driver
=======================

Design
------

The DAC driver switches one capacitor group's bottom plate between vref, ground and vcm.
The vref switch is a pfet_01v8 whose n-well sits at vref, the ground switch is an nfet_01v8,
and vcm is reached through a transmission gate. Each switch gate has its own inverter driver on
avdd. There is one cell for each size, named after the group it serves (``sq_dacdrv256`` down to
``sq_dacdrv4``), and ``sq_dacdrv2`` serves groups 2 and 1, whose widths are all equal. You place
one instance for each group and side, and repeat the instance rather than using ``m``.
tools/gen_dacdrv.tcl types the cells (``make`` runs it when the generator changes); edit the
generator, never the netlists.

Break-before-make is done with feedback from the real gate nodes. The vcm gate is requested only
while ``r``, ``g``, the ground gate and a sensed copy of the vref gate are all low, and the vref
and ground gates are enabled only by a sensed copy of the vcm NMOS gate. A dead time of 0.12 to
0.3 ns is measured between the vcm gate opening and the other switch closing, in both directions.
The logic holds no state, so every input pair gives one defined output after power-up.

.. table:: Ports

   ======  =========  ==================================================
   Port    Direction  Function
   ======  =========  ==================================================
   bp      inout      Bottom plate of the group
   r       in         1 puts bp on vref
   g       in         1 puts bp on ground (``r`` = ``g`` = 0 gives vcm)
   vref    in         1.2 V reference, also the vref switch's n-well
   vcm     in         0.6 V common mode
   avdd    supply     Drivers and the vcm gate's n-well
   avss    supply     Ground switch and substrate
   ======  =========  ==================================================

``r`` = ``g`` = 1 is not a legal input.

Sizing
------

Widths scale with the group's count of units over 256, so every group has the same RC, and are
clamped to the kit's 0.42 um minimum below about 21 units. All lengths are 0.15 um.

.. table:: Switch widths on the MSB group

   ==========================  ========  =============================================
   Switch                      Width     On-resistance at its slowest corner
   ==========================  ========  =============================================
   vref PMOS                   40 um     310 ohm at ss, -40 C (1.2 V of drive)
   ground NMOS                 5 um      210 ohm at ss_hot
   vcm gate NMOS and PMOS      6 um      470 ohm at ss_hot, nearly all in the NMOS
   ==========================  ========  =============================================

The vref PMOS only has vref of gate drive, so it is eight times wider than the ground NMOS.
Its resistance does not depend on avdd because the gate swings from avss and the well sits at
vref. The MSB group is 6.0 pF at the high capacitor corner.

Note that the vcm gate carries the kicks of every group that stays at vcm, and in the MSB step
those kicks, not the moving group, set most of the settling. A group at vcm is pushed by up to
0.3 V when the MSB moves.

Verification
------------

The ``dacdrv`` testbench steps the MSB pair as after a sign decision D = 1 (p side to ground,
n side to vref) with both arrays, all 18 drivers, 280 fF on each top plate, vref through 50 ohm
with 40 pF of MIM decap and vcm through 200 ohm with 10 pF. The top plates are precharged by a
kit switch that opens 16 ns before the clock edge. You run it with::

   signoff sim signoff/squall.toml dacdrv --corner ss_hot -j 2

It prints the residue at the falling clock edge (``residue_lsb``, the ``dacdrv_residue`` row, at
most 0.25 LSB), the residue 25 ns after a 3 ns path (``residue_budget_lsb``), the single-pole time
constant that would leave that residue (``tau_ns``), the settled step, both dead times, the vref
droop and the avdd energy of the step. A run takes about 20 s.

.. table:: Schematic results (signoff sim, 2026-12-24; the last row by ``make crossings``)

   ======================  ============  ===================  ======  ========  ===========
   Corner                  residue_lsb   residue_budget_lsb   tau_ns  step_lsb  droop (mV)
   ======================  ============  ===================  ======  ========  ===========
   tt                      0.00036       0.0014               2.14    249.1     15.9
   ss_cold                 0.0081        0.028                2.82    250.2     11.3
   ss_hot                  0.0035        0.013                2.61    250.2     12.3
   ff_hot                  0.00002       0.0001               1.78    247.8     17.7
   ss_cold, vdd 1.9 V      0.0043        0.014                2.61    250.2     14.4
   ======================  ============  ===================  ======  ========  ===========

The last row was run with ``--at vdd=1.9``, which leaves dvdd at 1.7 V while avdd is 1.9 V. An
earlier version of the driver, run with ``--at vdd=1.9`` and again with ``--at dvdd=1.9`` too,
gave the same figures within 0.0002 LSB.

Power
-----

A scratch run that steps the MSB pair and returns it to vcm one clock later drew 0.44 pJ from
avdd at tt (1.16 pJ at ff_hot). The 18 drivers leak 16 nA at tt and 2.1 uA at ff_hot when idle.
The whole array is therefore expected to need a few uW at 1 MS/s, below the 10 uW budget, but a
full conversion has not been run on the drivers alone.

The same scratch run showed both plates back at vcm within 50 ns of the return edge, well inside
the 231 ns track.
