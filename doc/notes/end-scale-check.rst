Codes 2 to 4 inside each end of the range
=========================================

A code 2 to 4 above 0 comes after seven or eight low decisions in a row, and one 2 to 4 below
1023 after as many highs. At those decisions one plate of each side has stepped on vref switches only and
the other on ground switches only, which is the DAC state where ``comparator_memory`` finds its
largest threshold shift. A sine at -0.5 dBFS never reaches it. The ``end_scale`` testbench
converts inputs placed there through the whole macro, with the controller in co-simulation,
and checks each code against the straight line of the same run.

Testbench
---------

``benches/end_scale.sp`` includes ``sq_macro_bench.spice`` like the conversion testbench. Its
first six conversions are at -470.25, +470.50, -340.75, +340.00, -200.50 and +200.25 LSB, a
quarter LSB apart so that their rounding averages out. The control section pauses after the
sixth code, fits the line code = offset + gain x input, and places the next six inputs on codes
2, 1021, 3, 1020, 4 and 1019 of that line, so that each follows a jump across the range. The
run then resumes. ``tools/threshold_post.tcl --fit 6 --ends 6`` fits the same six conversions
from the record, checks that every later input lies within 0.1 LSB of an end code on the line,
and prints each code's distance from the line.

.. table:: Row of end_scale

   ==============  ===================================  =====  ===============
   Row             Figure                               Limit  Corners
   ==============  ===================================  =====  ===============
   end_scale_line  ``end_scale.end_line_distance_lsb``  1 LSB  every locked one
   ==============  ===================================  =====  ===============

Because the inputs sit on whole codes of the line, a converter without memory gives distances
near 0, a code one off gives about 1 LSB and still passes, and two off fail.

Results
-------

All runs are ``signoff sim`` on 2026-12-25 with the extracted array.

.. table:: end_scale results

   ========  ========  ======  ==============================  ========  ========
   Corner    Gain      Offset  Codes                           Distance  Time
   ========  ========  ======  ==============================  ========  ========
   tt        1.01687   -0.540  2, 1021, 3, 1020, 4, 1019       0.000     7 min 19 s
   ff_hot    1.01732   -0.373  2, 1021, 3, 1020, 4, 1019       0.000     4 min 16 s
   ss_cold   1.01517   -0.373  2, 1021, 3, 1020, 4, 1019       0.000     5 min 16 s
   ss_hot    1.01472   -0.540  2, 1021, 3, 1020, 4, 1019       0.000     4 min 57 s
   ========  ========  ======  ==============================  ========  ========

At the crossing ff_cold_hv, where ``comparator_memory`` finds 1.28 LSB after nine equal
decisions, a scratch copy gave gain 1.02169, offset -0.539 and the same six codes, distance
0.000 (7 min 29 s, with more simulations on the machine). Neither there nor at ss_hot (0.34 LSB
in ``comparator_memory``) does the whole circuit show the shift as a code error at these inputs.

The tt and ss_cold runs used ``signoff/squall.toml``. At ff_hot a first run ran out of its
limit, then 8 minutes, while the machine carried more simulations. The ff_hot and ss_hot
figures are from a scratch copy of the testbench with a longer limit, run later. The limit is
now 10 minutes, as the conversion testbench's. That testbench took 268 to 283 s a corner in the
last whole CI run, and ``end_scale`` simulates 12.5 us against its 11.5 us without the model's
block runs.

A case that must fail
---------------------

A scratch copy added 60 fF from topp to a node that follows ``ck`` only while pairs 7 to 3
all sit on the same side (a behavioural source on the products of their rp, gp, rn and gn
lines). That pulls the residue down by 2 to 4 LSB at each of the last four decisions, for
codes 0 to 7 and 1016 to 1023 only, and leaves the six fitted codes alone. At tt its line was
code = 511.461 + 1.01955 x input, and the six end codes came out 0, 1020, 1, 1019, 2 and 1018,
two codes low at the bottom end and one at the top. ``end_line_distance_lsb`` was 2.000 and the
row failed. A first copy with 30 fF on the rp and gp products alone moved only the top end by
one code, which the row lets pass.
