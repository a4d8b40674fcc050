Conversion bench time
=====================

The ``conversion`` bench simulates the whole macro for 11.5 us: eleven conversions from reset,
every analog block as kit transistors and capacitors, and the controller in d_cosim. The
architecture's budget is 8 minutes a corner in CI. It took 474 to 503 s a corner in the third
whole CI run, with eight jobs on the machine, and 237 s at tt and at ff_hot when it ran with one
other simulation (signoff sim, schematic, 2026-12-25).

Where the time goes
-------------------

ngspice's ``rusage all`` after the bench's first 0.8 us at tt shows that the circuit has 3609
equations and that device evaluation takes 70 % of the time, matrix factoring 16 % and solving
6 %. The whole run takes about 34,000 time points, a quarter of them rejected by the truncation error test, at
about 4.2 Newton iterations a point. Most points sit within 2 ns after each clock edge: about
70 at every rising edge (clock buffer, controller outputs, DAC drivers) and about 50 at every
falling edge where the comparator decides. Points at the 2 ns maximum step are less than a fifth
of the total.

ngspice reduces the truncation tolerance (trtol) from 7 to 1 for any circuit with XSPICE
devices, so the steps around each edge are much shorter than in a plain transistor circuit. The
control variable ``xtrtol`` overrides that.

What was tried
--------------

Each setting below was run at tt on a copy of the bench's signoff run folder (first-cut
comparator, schematic, ngspice 45 on one thread, two runs at a time, 2026-12-25). Iterations are the load that
does not depend on what else the machine runs; wall times do, and are given for scale. The
reference is the same deck with reltol 1e-4.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 20 12 18

   * - Setting
     - Iterations
     - Wall time
     - Codes and fit
     - power_uw
     - Verdict
   * - As committed (trtol 1, reltol 1e-3, Sparse)
     - 144,119
     - 237 to 383 s
     - --
     - 22.559
     - --
   * - reltol 1e-4 (reference)
     - 252,285
     - 602 s
     - same codes
     - 22.496
     - --
   * - ``.options klu``
     - not counted (25,828 rows against 25,800)
     - 239 s
     - conversion 10 gives 511, not 512
     - 22.556
     - no gain: the matrix is small and the load dominates
   * - ``.options method=gear``
     - not counted (34,032 rows)
     - 368 s
     - conversion 10 gives 511
     - 22.344
     - slower
   * - ``.options itl4=40``
     - same as committed (0.8 us run)
     - same
     - --
     - --
     - no effect: the rejections are by truncation error, not by Newton
   * - maximum step 10 ns, abstol 1e-10
     - 136,209
     - 341 s
     - conversion 10 gives 511
     - 22.533
     - 5 % fewer iterations
   * - ``set xtrtol=2``
     - 121,278
     - 297 s
     - conversion 10 gives 511
     - 22.642
     - 16 % fewer iterations, but see ff_hot below
   * - ``set xtrtol=3``
     - 96,639
     - 224 s
     - conversion 10 gives 511
     - 23.069
     - power 2.5 % above the reference
   * - ``set xtrtol=7``
     - not counted (12,260 rows)
     - 146 s
     - codes up to 58 LSB off, gain 0.919
     - 23.321
     - wrong

Conversion 10 (0 V) sits on the 511/512 edge: its line value is 511.5 within a few hundredths of
an LSB, so a change of solver alone flips it, and the fit's offset moves by 0.09 LSB with it.
code_err_lsb stays 0.709 in every run but xtrtol 7.

At ff_hot, ``xtrtol=2`` left every code, the fit and vref_uw as they were but raised power_uw
from 32.116 to 33.248 uW (3.5 %), all of it in the avdd part. A charge meter (the supply currents
copied into a capacitor) run beside ``xtrtol=3`` at tt read the same power as the averaged
current, so the rise is in the simulated circuit, not in the measurement. No setting above gives
a large saving without moving power by more than 1 %, so the bench keeps ngspice's own
tolerances, and its deck says why.

What changed in the bench
-------------------------

The unit capacitor behind the Vref charge figure is measured from the current that a ramp of
1 V in 20 ns drives into one 3 x 3 um unit, in the middle of the ramp. The charge of a 1 V step in
2 ns, as before, moved by 1 % with the time step (19.80, 19.92 and 19.67 fF at trtol 1, 3 and 7
on its own), and the ramp gives 19.845 fF at all three, which is the model's value.

.. list-table:: Before and after at tt and ff_hot (first-cut comparator, schematic, 2026-12-25)
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - tt before
     - tt after
     - ff_hot before
     - ff_hot after
   * - codes (conversions 0 to 10)
     - 22 1001 120 903 218 805 315 708 413 610 512
     - the same
     - 19 1004 117 906 216 807 314 709 412 611 513
     - the same
   * - fit_gain
     - 1.0066
     - 1.0066
     - 1.0133
     - 1.0133
   * - code_err_lsb
     - 0.709
     - 0.709
     - 1.364
     - 1.364
   * - power_uw
     - 22.559
     - 22.559
     - 32.116
     - 32.114
   * - cu_f (fF)
     - 19.838
     - 19.845
     - 16.666
     - 16.613
   * - vref_charge_err_pct
     - 4.976
     - 4.940
     - 5.785
     - 6.121
   * - wall time
     - 237 s
     - 330 s
     - 237 s
     - 300 s

"Before" is ``signoff sim signoff/squall.toml conversion`` with the committed deck, two runs at
once. "After" is the new deck's signoff run folder, run by ngspice on the same netlists, also two
at once on a busier machine (144,904 iterations at tt against 144,119). Only cu_f and the Vref
charge figure moved, and the latter stays far inside its 20 % stretch limit.

With the kick-cancelling comparator of the working tree, the new deck at tt gave codes
20 1003 118 905 217 806 315 708 413 610 511, fit_gain 1.0105, code_err_lsb 0.455, power_uw
27.306 and vref_charge_err_pct 5.242 in 342 s, and at ff_hot codes
20 1003 118 905 217 806 315 708 413 610 512, fit_gain 1.0105, code_err_lsb 0.455, power_uw
39.604 and vref_charge_err_pct 6.845 in 321 s (signoff sim, schematic, 2026-12-25).

Open
----

The bench is not faster. It takes 4 to 5.5 minutes a corner on one core of this machine,
depending on what else runs, and stays near its 8-minute budget when CI runs eight jobs at once.
An extracted array adds to it. The saving is not in the simulator's settings: every iteration
evaluates the same devices, and every clock edge needs its short steps. What is left is to give
the four conversion corners fewer neighbours in CI, or a circuit with fewer devices switching
at each edge, and both are outside this bench.

Time-outs
---------

Cause. Three CI runs of commit 629e1a5 on 2026-12-26 (clean clones, eight jobs) failed with no
row missed, on time-outs alone: conversion had not finished after its 10 minutes at one, four
and four corners, end_scale after its 10 minutes at two, four and four, and comparator_memory
after its 8 minutes at none, two and four. Their circuits, decks and drawn cells were those of
commit eb6ec3a, whose CI run had passed the day before with conversion at 388 to 436 s a corner.
On the idle machine (with one short run beside it for two minutes), ``signoff sim
signoff/squall.toml conversion --corner tt`` was still running when signoff stopped it at 10
minutes, and alone at ss_cold, with the time-out raised, it took 16 min 12 s and gave the
figures of the day before (code_err_lsb 0.455, model_diff_lsb 1, vref_charge_err_pct 17.81). The
machine ran the bench about 2.5 times slower than on 2026-12-25, and not at a steady speed: the
bench's first 2.5 us at tt, on one thread, took 175 s of analysis beside four other runs and 208
s alone a few minutes later. In the same batch of five, the same piece with ``.options klu``
took 131 s against 175 and 204 s with Sparse (28,960 iterations against 29,188), now that the
extracted blocks have added equations; KLU has not been run on the whole bench, and it moves the
code at zero input (above).

Fix. The time-outs in signoff/squall.toml are set from those times, not from the budget:
conversion and end_scale 30 minutes, the longest run that signoff allows, comparator_memory and
extremes 20. The circuit, the decks and ngspice's settings are unchanged. The CI run on a clean
clone of 48cdf11, which made this change, passed in 56 min 50 s (2026-12-26, eight jobs) with
the figures of the day before: conversion took 1078 to 1130 s a corner, end_scale 843 to 871 s,
comparator_memory 640 to 702 s and extremes 433 to 470 s. The budget of 8 minutes a corner is
missed on such a machine, and the whole CI run takes longer than its 30 minutes
(signoff/pending, ci_wall_time).
