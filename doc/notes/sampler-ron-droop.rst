Sampler on-resistance and hold droop
====================================

The ``sampler`` bench (benches/sampler.sp) holds both bootstrapped switches on their arrays, as
the ``sampling`` bench does: every bottom plate on vcm through 200 ohm with 10.9 pF of MIM decap,
the comparator held in reset (ck high, en low) as the top-plate load, 30 fF of wiring on each top
plate, 100 ohm in each input, and trk from a kit buffer. It runs two tracks of 231 ns, each after
a hold, in 2.47 us of simulated time.

Method
------

The on-resistance is measured while tracking, with vinp (then vinn) settled at 1.2 V, the top
of the single-ended range. A test current of +50 uA and then -50 uA, 60 ns each, is driven into
the top plate. The plate settles with (Ron + 100 ohm) times 10.5 pF, about 2 ns, and the
bench reads the voltage across the switch (top plate less the input pin, after the 100 ohm) at
the end of each step. Ron is the change of that voltage over the 100 uA change of current, so
any standing offset across the switch drops out. The switch sees +-3 mV, which keeps it at its
1.2 V operating point. ``sampler_ron_ohm`` is the larger of the two sides.

The droop is measured over 770 ns of hold. Each track ends with one input at 1.2 V and the other
at 0 V, so a full-scale differential sample is held, and 10 ns after the sampling instant both
inputs jump to the opposite extreme. Every off switch then has the full 1.2 V across it for the
whole hold. The held difference topp - topn is read 20 ns after the sampling instant, once the
gate is down and the jump has passed, and again 770 ns later. Both polarities are run.
``sampler_droop_lsb`` is the larger change by magnitude, and ``sampler_droop_signed_lsb`` is the
same change of topp - topn with its sign. A positive sample that shrinks gives a negative
change, and a negative sample that shrinks a positive one. In every run the held magnitude
shrank. The bench also prints
``sampler_feedthrough_lsb``, the step of the held difference caused by the input jump, which no
row judges.

The bench sets reltol to 1e-5, because the droop budget is 0.59 mV on a 1.2 V plate.

Results
-------

.. table:: ``sampler`` bench, schematic (signoff sim with a scratch configuration, 2026-12-25)

   =======  ===============  =================  ========================  =========
   Corner   sampler_ron_ohm  sampler_droop_lsb  sampler_droop_signed_lsb  Wall time
   =======  ===============  =================  ========================  =========
   tt       44.5             0.00009            +0.00009                  3 s
   ss_cold  43.4             0.00008            +0.00008                  3 s
   ss_hot   61.4             0.0028             +0.0028                   3 s
   ff_hot   48.3             0.0025             -0.0025                   3 s
   =======  ===============  =================  ========================  =========

The runs were made with the first-cut comparator and again with the kick-cancelling comparator
of the working tree, which gave the same figures to the digits shown. The budgets are 150 ohm at
ss_hot and 0.25 LSB at ff_hot. The on-resistance is highest at
ss_hot, as the switch's sizing comment expects (62 ohm). The droop is two orders of magnitude
inside its budget at every corner, and it is about the same at ss_hot and ff_hot.

That last point was checked with one 20 um switch at 85 C on its own (an operating-point run with
the kit models, drain at 1.2 V, gate, source and bulk at 0 V). The channel leaks 41 pA at ss and
27 pA at ff, and the drain junction about 10 pA at both. In these models the off switch leaks a
little more at ss than at ff, so ff_hot is not the worst corner for droop. About 50 pA on
10.5 pF gives 3.7 uV, 0.0016 LSB, a side over 770 ns, which is what the bench shows.

The bench reacts as it should. A copy of the ff_hot run with 100 Mohm from topp to ground gave
0.46 LSB of droop, which is the 12 nA through that resistor on the array's 8.5 pF at the low
capacitor corner. A run at ff_hot with reltol 1e-7 gave the same droop to three digits.

Note that the hold droop does not explain the conversion bench's 1.364 LSB code error at
ff_hot: the held sample moves by well under 0.01 LSB there.
