Threshold shift of comparator_memory found by decisions
=======================================================

The ``comparator_memory`` testbench now finds every threshold by deciding. A search holds the
highest residue that decided low and the lowest that decided high, and stops when the two lie
within 0.05 LSB of each other. The threshold is their mean. The reference is the mean of the
sign decision's threshold after a high and after a low, and each printed shift is a run's
threshold less that reference. The latch readout of a search's first decision only aims the
next one.

How the decisions are made
--------------------------

The sign decision is searched over short runs (150 ns), each a fresh sample of a new input. A
1 mA pulse into outp or outn while ``en`` holds the comparator in reset sets the output latch
first, so that the sign decision follows a high or a low.

For the four runs of ten decisions a whole run per decision would take about five minutes a
corner, so only the first decision of each search is the testbench's own tenth decision. The
run then goes on in the same DAC state, and the same decision is repeated every other period.
The residue is stepped through two 5 fF capacitors from ideal sources into the top plates,
0.5 ns after the clock edge where a pair would move. One volt moves the residue by about 0.38
LSB, and the search learns that gain from its own decisions. The capacitors add 0.05 % to each
plate, which lowers the array's reach by about 0.2 LSB and moves no threshold.

The decision between two repeats is forced to the sign of the ninth decision of the run. Its
residue is placed one LSB (the step of pair 0) past the target or the readout's aim, whichever
lies further to the run's side, as the ninth sat to the tenth in the testbench's own run, and
at least 0.5 LSB past the reference. The testbench stops with an error if the forcing decision
comes out otherwise.

The maximum step stays at 0.2 ns. At 0.5 ns the testbench's own decision at -0.19 LSB came out
high, the wrong way by 0.17 LSB at least.

What the readout missed
-----------------------

The threshold follows the previous decision, which the output latch holds through reset. The
readout does not see this. It is taken while the latch nodes are still at 0.3 V, below the NOR
inputs' threshold, and the path was not traced further. At tt a repeat after a low still
decided low at +0.08 LSB, where the testbench's own decision after eight highs flipped between
-0.02 and +0.001 LSB. At ff_cold_hv the sign decision's threshold is +0.20 LSB after a high and -0.21 LSB
after a low, and after eight lows the next decision flips at -0.43 LSB where the readout puts
it at -0.01 LSB.

At ff_cold_hv the whole runs do not decide in order either. Five full-lows runs placed at
residues of 1.1, 1.4, 1.7, 2.0 and 2.3 LSB decided low, high, low, low and high. Near a shift of
1.3 LSB the ninth decision of the run is itself close to its threshold and can come out high,
and the tenth then follows it. The repeated decisions fix the ninth to the run's sign, so they
measure the case that the row names. How far the ninth lies from its own threshold still
matters there. The full-lows threshold came out at 1.27 LSB with the forcing decision at 1.17
or -0.5 LSB, while with it at -1.5 LSB a decision at 1.90 LSB still came out low. The
testbench places it as described above.

Check against whole runs at tt
------------------------------

At tt a slower version of the testbench placed every decision by its input, so that each
decision was the tenth of a whole run (scratch copy, ``signoff sim``, extracted array,
2026-12-25). It ran out of its time in the last search.

.. table:: Brackets of the threshold at tt, whole runs against repeated decisions (LSB)

   ===========  ===================  ===================
   Run          Whole runs           Repeated decisions
   ===========  ===================  ===================
   after lows   -0.001 to +0.039     -0.040 to -0.012
   after highs  -0.019 to +0.001     -0.024 to +0.016
   full lows    +0.372 to +0.412     +0.335 to +0.376
   ===========  ===================  ===================

Decisions of the simulated comparator are not ordered more finely than about 0.05 LSB. Two runs
of the testbench that differed only in the sign decision's latch setting, and so in where later
decisions were aimed, put the full-lows threshold at tt at 0.356 and 0.435 LSB. A figure within
0.08 LSB of the limit is therefore not decided by this testbench.

Results
-------

All runs are ``signoff sim`` on 2026-12-25 with the extracted array. The readout columns are
the former testbench (its deck from the previous commits), run from a scratch configuration
with a longer time limit because the machine was loaded. At ff_hot it ran out of even that time
after the two runs after eight, and the full-lows readout of the new testbench's first decision
there is -0.045 LSB. At ss_cold and ss_hot the readout columns are the readout of the new
testbench's first decisions, which the former testbench's CI figures (0.048 and 0.122 LSB)
match. The decision columns are the new testbench, at tt, ss_cold and ss_hot through
``signoff/squall.toml`` and at tt also from the scratch configuration, with the same figures.

.. table:: Threshold shift in LSB, former latch readout against decisions

   ==========  =========  =======  ======  ======  ======  ======  =====  =====
   Corner      Readout    Readout  After   After   Full    Full    Sign   Worst
               after 8    full     lows    highs   lows    highs
   ==========  =========  =======  ======  ======  ======  ======  =====  =====
   tt          0.021      0.388    -0.031  -0.009  +0.350  -0.360  0.005  0.360
   ss_cold     0.047      0.040    -0.012  +0.022  -0.035  +0.022  0.015  0.035
   ss_hot      0.033      0.129    -0.228  +0.238  +0.298  -0.338  0.125  0.338
   ff_hot      0.227      --       +0.223  -0.263  -0.090  +0.080  0.005  0.263
   ss_cold_hv  0.025      1.397    +0.081  -0.071  +1.395  -1.385  0.035  1.395
   ff_cold_hv  0.008      2.230    -0.421  +0.431  +1.271  -1.279  0.205  1.279
   ==========  =========  =======  ======  ======  ======  ======  =====  =====

Sign is half the difference of the sign decision's thresholds after a low and after a high. The
readout agrees with the decisions within 0.06 LSB at tt, ss_cold, ff_hot and ss_cold_hv, so the
earlier figures there stand, except that ff_hot now lies over the limit by less than the
testbench can resolve. At ss_hot and ff_cold_hv it missed the previous decision's part. At
ss_hot the sign decision lies 0.125 LSB to either side of the reference, the runs after eight
flip at 0.23 LSB where the readout gave 0.03 LSB, and the worst rose from 0.122 to 0.338 LSB. At
ff_cold_hv the runs after eight flip at 0.42 LSB where the readout gave 0.01 LSB, and the full
runs at 1.28 LSB where it gave 2.23 LSB. The 0.57 LSB that the model's threshold search finds
at ff_hot is of another case, a DAC state held still with every pair moved one way, and not a
fault of the readout. The row is missed at tt, ss_hot, ff_hot and both cold crossings, and met
at ss_cold.

A case that must fail
---------------------

A scratch copy of the testbench added 5 fF from topp to a node that follows ``ck`` while rp8 is
high (a behavioural source, ``v(ck)*v(rp8)/1.8``). When ``ck`` falls it pulls topp down by
5 fF x 1.8 V over the plate, which the testbench's own step gain puts at 0.34 LSB, in the two
runs whose first decision is low (after highs and full lows) and in no other. The copy and the
run without it were of an earlier version of the testbench (commit 2681914), which placed the
forcing decision 1.5 LSB past the readout's aim and took the reference from one sign decision.
At tt they gave the following.

.. table:: Deliberate imbalance at tt (LSB)

   ===========  ========  ==========  ======  ========
   Run          Without   With kick   Change  Expected
   ===========  ========  ==========  ======  ========
   after lows   -0.016    +0.052      +0.068  0
   after highs  +0.006    +0.363      +0.357  +0.34
   full lows    +0.366    +0.758      +0.392  +0.34
   full highs   -0.406    -0.382      +0.024  0
   ===========  ========  ==========  ======  ========

The worst rose from 0.406 to 0.758 LSB and the row failed. The changes agree with the expected
ones within the 0.08 LSB that repeated runs differ by.

Run time
--------

The testbench simulates about 6 us a corner against 4.5 us before. In the runs of the table it
took 1 min 54 s to 2 min 59 s a corner, and 5 min 24 s at ff_cold_hv, where one search needed
nine decisions, on this machine while other simulations shared it. In a busier hour an earlier
version took 6 min 43 s at ff_hot and the former testbench ran out of its 5 minutes there. The
CI run of the previous commit took 117 to 123 s for the former testbench, so the new one should
take about 2.7 minutes in CI at the locked corners, over the 2-minute aim of a block testbench
and under its 5-minute limit. The crossings may need more than 5 minutes.
