Model block runs that disagreed with the drawn comparator
========================================================

Failures
--------

The first whole CI run with the comparator drawn (2026-12-25, clean clone of e1289ef) failed
two rows of signoff/squall.toml:

- agreement at ss_hot: the model's codes were up to 4 LSB from the transistors'. At the
  crossing ss_hot_plow it was 5 LSB. The model's codes spanned a range about 0.8 % wider,
  and its sampler block run gave a held-plate gain of 0.9996 at ss_hot, against 0.989 to
  0.993 at the other corners.
- dnl and inl: 2 of the 20 mismatch draws at tt gave no value. In draw 3 the comparator
  integration run stopped at 12.9 ns with "Timestep too small" on the clock buffer's output
  device, and in draw 19 the step shrank at 16.6 ns until the bench's 5 minutes ran out.

Causes
------

The comparator's ``cancel`` node rises after ``en`` through a weak inverter. The drawn
comparator adds wiring to that inverter's output, and the rise came later than on the
schematic. Scratch runs of one comparator with ``en`` stepped (extracted netlist of the CI run)
gave these delays to half and 90 % of the supply:

.. table:: cancel after en rises, ns

   ========  ===================  ====================
   Corner    Schematic            Drawn and extracted
   ========  ===================  ====================
   tt        15.3, 18.2           20.7, 24.0
   ss_cold   17.3, 19.5           23.9, 26.6
   ss_hot    22.6, 26.2           30.7, 34.8
   ff_hot    14.1, 17.4           18.8, 22.6
   ========  ===================  ====================

When ``cancel`` rises, the inverted kick-cancel devices take charge from the plates in
proportion to their gate voltage, so the held difference shrinks by about 0.7 %. The sampler
block run read the plates 30 ns after the sample. At ss_hot this was halfway through the
rise, so the model missed the move, while in a conversion the first decision comes 38.5 ns
after the sample, with ``cancel`` up.

The integration run's failures are numerical. Both draws ran in under 2 s with the gear
method, and where the trapezoidal rule ran (the nominal draw and draw 5) gear gave the same
integration time within 0.03 % and the same decision time within 0.05 %.

Fixes
-----

The sampler block run reads the plates 38 ns after the sample, just before the first
decision (test model_params-28). The comparator integration run uses
``.options method=gear`` (test model_params-29).

At ss_hot the drawn comparator's ``cancel`` reaches 90 % 3.7 ns before the first decision.
It is still rising by about 0.1 LSB of plate difference at full scale when the MSB is
decided. The conversion rows are met there, and no change was made to the comparator. The
margin is recorded in doc/design_review.rst (G10) for the placement of the macro.
