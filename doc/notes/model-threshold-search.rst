Threshold search of the model's block runs
==========================================

The model takes its comparator offset and threshold memory from thresholds found by clocked
decisions of the whole core with its DAC held in a state (doc/model.rst). In the first whole run
with these terms, 3 of the 20 mismatch draws at tt stopped with "no bracket of the threshold
in state up after 8 tries", and the dnl and inl rows gave no value.

Cause
-----

The search placed each new pair of decisions by the secant of the latch readout, and chased
that secant even inside a bracket of one low and one high decision. In a mismatch draw the
kick biases the readout by a fraction of an LSB: sample 10 read −8 mV on a high decision, so
the secant kept placing pairs on the low side, and the bracket never closed. With the secant
removed, one draw at tt then decided high 0.03 LSB below a low decision, which the search took
as decisions out of order.

Fix
---

Once a bracket exists, each pair straddles its middle, so the bracket halves with every pair,
and the search allows 16 tries. Decisions that cross over by less than 0.12 LSB are taken as
the threshold at their mean. The model bench then ran all 20 draws at tt (signoff sim, extracted
array, 2026-12-25) in 26 to 36 s each with six jobs: DNL 0.173 to 0.205 LSB, INL 0.308 to
0.425 LSB.
