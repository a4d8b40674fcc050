Comparator threshold that followed the DAC state
================================================

Cause
-----

When ``ck`` falls, the tail of the StrongARM rises from about 0.84 V to avdd within 0.2 ns and
the channels of the input pair form. They take their charge from the gates, so both top plates
are kicked up together by 10 to 20 mV during the first nanosecond of evaluation. On the floating
top plates that common-mode kick does not stay common mode. For the first nanosecond each group
of the array looks like the on-resistance of its bottom-plate switch, and the vref PMOS, the
ground NMOS and the small groups' minimum-width switches differ in resistance. The two plates
therefore see different impedances whenever the two sides' switches differ, which is true of
every DAC state except all-vcm. The kick then carries a differential part that the comparator
integrates along with the residue. Because the DAC state is set by the earlier decisions, the
threshold moved with them, and it looked like memory.

The comparator testbench could not show this, because its inputs are two equal capacitors fed
through 500 ohm, which give the two sides the same impedance.

Evidence
--------

A scratch whole-circuit deck converted +110 %, zero, -110 % and zero at ff_hot (schematic,
``signoff sim``, 2026-12-25). It gave 1023, 513, 0 and 510. The top-plate difference read 1 ns
before each ``ck`` fall showed that the last decision of the first zero input went high on
-0.98 LSB after eight low decisions, and that of the second went low on +0.98 LSB after eight
high ones. In reset before that last decision the tail, the drains, the latch nodes and the NOR
outputs were the same as one cycle earlier, so no node of the comparator carried the history.

The top-plate difference 0.2 ns after ``ck`` fell was larger than the residue by 1.5 LSB for
each of the small-residue decisions of that run, and by 0.001 LSB for the sign decision, whose
bottom plates all sit at vcm. The sign of that kick followed the DAC state.

Fix
---

Each input now carries two further pfet_01v8_lvt devices of 7.5 um by 1 um, with source and drain
tied to a node ``cancel``. ``cancel`` is high during every reset phase of a conversion, so those
devices are inverted, and it falls with ``ck``, so their channels return charge to the gates
while the pair's channels take it. Their area, about half the pair's, balances the two runs of
the testbench below at ff_hot.

``cancel`` is held low while ``en`` is low and rises 15 to 23 ns after ``en`` rises (19 to 31 ns drawn, doc/notes/model-sampler-read.rst), through a
weak inverter. In track and at the sampling instant the cancelling devices are therefore off,
so they add no charge through a closing sampler.

The cost is input capacitance. In reset it rose from about 45 fF to 160 fF, and in evaluation
from 217 fF to 239 fF at most (limit 250 fF). The top-plate parasitic at a decision rises by
about 1.1 % of the array, inside the 3 % budget. Driving ``cancel`` raised the power at tt from 22.6 to 27.3 uW
(``conversion`` testbench, limit 300 uW). The offset and the decision time barely moved.

Testbenches
-----------

``comparator_memory`` runs the analog core with every control scheduled through kit cells
instead of the controller, so the DAC steps in a fixed order whatever the comparator decides.
Each run samples an input, makes ten decisions and reads the top-plate difference 1 ns before
the last ``ck`` fall. The threshold of the last decision is found by deciding on both sides of
it, and the shift is that threshold less the mean of the sign decision's after a high and after
a low. doc/notes/comparator-memory-readout.rst describes the search. The printed
``memory_shift_lsb`` is the worst of the four runs below. The testbench needs a maximum step of
0.2 ns.

Until that search was added, the threshold came from the latch nodes' difference at the moment
their common level reaches 0.3 V, which is linear in the comparator's effective input over
several LSB. The figures in Results below were taken with that readout.

.. table:: Runs of comparator_memory

   ==================  ==================================================================
   Run                 DAC state at the last decision
   ==================  ==================================================================
   after lows, highs   A high then eight lows, and its mirror
   full lows, highs    Nine lows from near negative full scale, and its mirror
   ==================  ==================================================================

The inputs of the two full runs are placed from a run of the same nine moves at zero input,
whose residue is the array's whole reach at that corner. A first version took the reach as 511
times one unit's step, measured in the first run. On the drawn array that scaled the groups'
small ratio errors by 511 and left the last residue 17 to 23 LSB from zero, where the readout
no longer holds (10.3 LSB of apparent shift at ss_cold).

``extremes`` converts +110 %, zero, -110 %, zero and +110 % from reset through the whole
macro with the controller in co-simulation. Its report prints each code, the spread of the two
zero-input codes and the number of overrange conversions that did not give 0 or 1023.

Results
-------

The first table is from the schematic array, ``signoff sim`` on 2026-12-25, with the earlier
placement of the full runs. The shifts are the larger magnitude of each run and its mirror,
which come out equal and of opposite sign.

.. table:: Threshold shift in LSB on the schematic array, before and after the kick cancellation

   =========  =================  =================  =================  =================
   Corner     after eight,       after eight,       after nine,        after nine,
              before             after              before             after
   =========  =================  =================  =================  =================
   tt         0.057              0.089              0.96               0.258
   ss_cold    not run            0.070              not run            0.134
   ss_hot     not run            0.079              not run            0.263
   ff_hot     1.10               0.068              1.58               0.140
   =========  =================  =================  =================  =================

On the extracted array (``signoff sim signoff/squall.toml comparator_memory``, all four corners,
2026-12-25) the kick-cancelling comparator gives 0.395 LSB at tt (the full runs), 0.048 at
ss_cold, 0.122 at ss_hot and 0.227 at ff_hot (the runs after eight). The row
comparator_memory (at most 0.25 LSB) is therefore missed at tt and stands in signoff/pending.
The figures of the whole CI run are in doc/design_review.rst (P6).

.. table:: Codes of the extremes testbench with the kick cancellation (schematic array)

   =========  ===============================  ======  ======
   Corner     Codes                            Spread  Misses
   =========  ===============================  ======  ======
   tt         1023, 511, 0, 512, 1023          1       0
   ss_cold    1023, 512, 0, 511, 1023          1       0
   ss_hot     1023, 512, 0, 511, 1023          1       0
   ff_hot     1023, 512, 0, 511, 1023          1       0
   =========  ===============================  ======  ======

Before the fix the first four conversions at ff_hot gave 1023, 513, 0 and 510, a spread of 3
(the scratch deck under Evidence), and the extremes testbench at tt gave 1023, 511, 0, 511 and
1023, a spread of 0. A zero input sits on the 511/512 boundary, so a spread of 1
is what a converter without memory gives.

The ``conversion`` testbench at ff_hot gave a code error of 0.455 LSB after the fix, against
1.364 LSB before, with a fitted gain of 1.0105 (schematic array). Its codes near mid-scale no
longer run steeper than the line through the ends.

Attempts on the remaining shift
-------------------------------

Three designs were run against the row on the extracted array. Only the first is kept.

1. Kick cancellation as above, its area set to balance the two runs at ff_hot on the schematic
   array: 0.395 LSB at tt, 0.048 ss_cold, 0.122 ss_hot, 0.227 ff_hot.
2. The same, with the drain and latch reset switches released by a delayed copy of the reset
   (a 0.42/1.5 um PMOS into about 20 fF), so that the kick spreads through the arrays before
   the comparator integrates. The drain switches grew to 4 um to hold the drains near 0.2 V
   against the pair's current until the release. The release came 2.0 ns after ``ck`` at tt
   and 2.6 ns at ss_cold. The readout gave 0.030 LSB at tt and 0.073 at ff_hot, but its gain
   came out negative at ff_hot (-18.5 mV/LSB), so that figure is void, and the decision took
   4.72 ns at ss_cold (limit 5 ns). Not kept.
3. The delayed release with a 0.8 um PMOS (release 1.1 to 2.0 ns after ``ck``). The readout
   gave 0.244 LSB at tt, 0.033 ss_cold, 0.036 ss_hot and 0.101 ff_hot, with decisions of at most
   3.60 ns, and the same tt figure within 3 % at a read level of 0.5 V. The whole run of
   ``signoff run signoff/squall.toml`` then gave an offset of -11.0 to +11.3 LSB (mean +- 3
   sigma over 30 draws at tt, limit +-6), because the mismatch of the drain switches that hold
   the drains until the release becomes offset. Its readout gain was also negative at three of
   the five crossings. Not kept. A 1.1 um PMOS gave a readout gain of 0.5 mV/LSB at ff_hot,
   another void readout.

What is left
------------

In the full runs one plate sees only vref PMOS switches and the other only ground NMOS
switches. Their on-resistance ratio at the MSB group is 1.17 at tt, 1.95 at ss_cold, 0.89 at
ss_hot and 0.74 at ff_hot (DC, 10 mV across the switch), so no fixed cancellation balances every
corner. A cure would give the two plates the same impedance in every DAC state, or would release
the comparator's integration only once the kick has settled without holding the drains through
mismatched switches. The threshold also follows the previous decision, which the output
latch holds. The sign decision's threshold lies 0.125 LSB to either side of the mean after a
high or a low at ss_hot and 0.2 LSB at ff_cold_hv, and the decision after eight lows flips at
-0.23 and -0.42 LSB there (doc/notes/comparator-memory-readout.rst). Its path was not
traced.

With the comparator drawn
-------------------------

With the comparator drawn and extracted (doc/notes/comparator-layout.rst) and the thresholds
found by decisions (doc/notes/comparator-memory-readout.rst), the bench gives 0.135 LSB at tt,
0.217 at ss_cold, 0.237 at ss_hot and 0.170 at ff_hot, worst of the four runs, each time from a
full run (``signoff sim signoff/squall.toml comparator_memory --corner C``, extracted array
and comparator, 2026-12-25). The row is met at every locked corner, with 0.013 LSB to spare at
ss_hot, and its pending row was removed. The schematic comparator, searched the same way,
gave 0.360, 0.035, 0.338 and 0.263 LSB. The drawn comparator's wiring on the drains and
latch nodes changes how fast the pair integrates the kick, and no run separated that from its
other parasitics. The three crossings at ff still miss (doc/design_review.rst, "Crossings").

With every leaf block drawn, the same bench gives 0.171 LSB at tt, 0.184 at ss_cold, 0.281 at
ss_hot and 0.268 at ff_hot (CI run on a clean clone of c1ac776), so the row is missed again at
the two hot corners. At ss_hot, copies of squall.toml with the drivers as schematics gave
0.234 LSB and with the sampler and clock buffer as schematics 0.258 LSB. The drawn drivers
switch later through the wiring on their gate nets (doc/notes/dacdrv-layout.rst); how that
raises the shift was not traced. No attempt has been made on the
drawn core yet; the row stands in signoff/pending.
