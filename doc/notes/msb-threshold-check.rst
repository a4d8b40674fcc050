MSB threshold check
===================

The second review of the plan found that inputs at +-(256 +- 0.5) LSB cannot show an MSB
settling error: the top-plate parasitic shrinks the MSB step to 256/(1 + alpha) LSB, so the
second decision's threshold lies a few LSB inside those inputs, and a short step only pushes
their residues further the same way.

``benches/msb_threshold.sp`` runs the whole circuit (samplers, arrays, 18 drivers, comparator,
clock buffer, decaps and the controller in d_cosim) with the clock high for 45 % of its period.
It makes 13 conversions in one transient:

1. Eight conversions at +-280 LSB, a quarter LSB apart (280, -280.25, 280.5, -280.75, 280.25,
   -280, 280.75, -280.5), so that their rounding errors average out. They are about 26 LSB past
   the thresholds, where a short MSB step of a few LSB changes no code.
2. The run pauses after the eighth code. The control section fits code = offset + gain x input
   to those eight, takes the thresholds at the line's codes 767.5 and 255.5, and moves the five
   remaining inputs to 0.5 LSB either side of them (low - 0.5, high - 0.5, low + 0.5, high + 0.5,
   low - 0.5).
3. The run resumes and converts those five.

The pause is needed because d_cosim's Icarus run cannot be restarted within one ngspice session
(a second ``tran`` after ``reset`` reports that the VVP simulation has already run). ``stop``,
``alter`` of the two input sources and ``resume`` keep one transient.

``tools/threshold_post.tcl --fit 8 --check 5`` then fits the same eight conversions from the
record, checks that each of the five inputs lies 0.5 LSB (within 0.1 LSB) from a threshold of
that line, and compares each code with the code that the line gives its input. An input placed
from another fit fails the report. ``make crossings`` runs the check at ss_hot only, the slowest
corner for the MSB group's NMOS switches. No gain or offset is typed in, so the check follows any
change of the circuit or the array.

A short MSB step when compared moves the input just below the + threshold to 768 and the input
just above the - threshold to 255.

Results
-------

.. list-table:: Runs at ss_hot (schematic; signoff sim, 2026-12-24 and 2026-12-25)
   :header-rows: 1
   :widths: 30 8 14 24 16 8

   * - Comparator and deck
     - Clock
     - Fit (gain, offset LSB)
     - Inputs (LSB)
     - Codes
     - Misses
   * - First cut, fit typed in from the conversion bench
     - 45 %
     - 1.0088, −0.545
     - −254.22, +253.31, −253.22, +254.31, −254.22
     - 255, 767, 256, 768, 255
     - 0
   * - First cut, fit in the run
     - 45 %
     - 1.00669, −0.500
     - −254.80, +253.80, −253.80, +254.80, −254.80
     - 255, 768, 255, 768, 255
     - 2 (1 LSB)
   * - With kick cancellation (working tree of 2026-12-25), fit in the run
     - 45 %
     - 1.00936, −0.500
     - −254.13, +253.13, −253.13, +254.13, −254.13
     - 255, 767, 256, 768, 255
     - 0
   * - The same, clock 50 % high (scratch copy of the deck)
     - 50 %
     - 1.00936, −0.500
     - as above
     - 255, 767, 256, 768, 255
     - 0
   * - First cut, both MSB drivers at 16 units' width (a copy of the project, not a product change)
     - 45 %
     - typed in
     - as the first row
     - 290, 720, 303, 721, 302
     - 5 (47 LSB)

With the first-cut comparator and the fit made in
the run, the check missed twice by 1 LSB. The line through the codes at +-280 LSB put the
thresholds at +-254.30 LSB, but +-253.80 LSB already gave the outer codes, so the second
decision's thresholds lay 0.5 to 1 LSB inside the line. That is a threshold that moves with the
DAC state, which is what the first-cut comparator's kick onto the top plates did (see "Comparator
threshold that followed the DAC state"). The typed-in fit placed its inputs about 0.5 LSB inward
of the local line, which is why the first run passed.

With the kick-cancelling comparator the local gain is 1.00936, every code is as expected, and the
45 % and 50 % runs give the same line and the same codes, so the MSB step settles within the
shorter high half. The last row only shows that the check reacts to a grossly slow MSB driver.

The deck took 350 to 387 s (kick cancellation) and 389 s (first cut) at ss_hot on one core of
the shared machine, and the 50 % copy 444 s, against the crossings configuration's 15 minutes.
