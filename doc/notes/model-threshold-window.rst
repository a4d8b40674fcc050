Threshold runs that ended before the NOR latch settled
======================================================

Failure
-------

In ``make crossings`` of 2026-12-25 (drawn array and comparator), the ``conversion`` bench at
ss_hot_plow (ss, 85 C, 1.7 V, resistors and capacitors low) stopped in the model's block runs:
"no decision in state vcm at -3.51562E-05 V". The transistor run had finished; the rows
conversion, power, agreement and vref_charge gave no value at that crossing.

Cause
-----

Each threshold run of tools/model_params.tcl starts from an operating point, so the NOR latch
begins at its balanced point, both outputs at about half the supply (0.835 V here), and the
outputs were read at 5.5 ns, 3.3 ns after ``ck`` had fallen. A scratch run of the same circuit
at that crossing, with the same residue of −0.015 LSB and a 40 ns stop, showed the latch nodes
rising together to about 0.83 V, where the high-threshold buffers of both sides begin to pass,
before they split at 4 ns. ``outp`` went high first, both outputs were low at 5.4 ns, and the
outputs settled to the right decision (``outn`` high, the side of the higher latch node) at
6.2 ns. No decision had been made at the reading, so the search stopped.

In a conversion the latch holds the previous decision and the controller reads it a half clock
(38 ns) after ``ck`` falls, so the late settling costs nothing there. It is an artefact of a
run that starts from a balanced latch and reads early.

Fix
---

The threshold runs stop at 10 ns and read the outputs at 9.5 ns, 7.3 ns after ``ck`` has
fallen. The decision is still the outputs', as the controller's is. Test model_params-27 holds
the reading at least 7 ns after the clock's fall; it fails with the old stop of 6 ns.

Result
------

See doc/design_review.rst, "Crossings": the ``conversion`` bench at ss_hot_plow, rerun alone
after the fix.
