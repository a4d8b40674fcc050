Comparator and clock buffer
===========================

Design
------

``sq_comparator`` is a StrongARM latch with a pfet_01v8_lvt input pair, followed by a NOR SR
latch. It evaluates while ``ck`` is low and ``en`` is high, and resets otherwise. The reset pulls
the pair drains and both latch nodes to avss, so the SR latch holds the last decision through
every reset phase. ``outp`` goes high when ``inp`` is above ``inn``. Note that in a PMOS StrongARM
the side whose gate is lower draws more current, so the ``inp`` devices feed the latch node that
sets ``outn``.

Both latch nodes rise together to about 0.8 V before they split. Each one therefore drives a
high-threshold inverter and a second inverter before the NOR latch, which keeps the NOR gates
from switching on the common-mode rise.

``sq_clkbuf`` is a chain of four inverters that taper by 2.5. Its output ``ck`` is in phase with
``ckin`` and drives the comparator and the controller's clock pin.

.. table:: Ports of sq_comparator

   ==========  ==========  =========================================================
   Port        Direction   Function
   ==========  ==========  =========================================================
   inp, inn    in          Top plates of the p and n arrays
   ck          in          From ``sq_clkbuf``, evaluation in the low half
   en          in          From the controller, 0 holds the comparator in reset
   outp, outn  out         Decision, each loaded by one kit cell input
   avdd, avss  supply      Analog supply
   ==========  ==========  =========================================================

.. table:: Ports of sq_clkbuf

   ==========  ==========  =========================================================
   Port        Direction   Function
   ==========  ==========  =========================================================
   ckin        in          The macro's clk pin
   ck          out         To the comparator and the controller, about 200 fF
   avdd, avss  supply      Analog supply
   ==========  ==========  =========================================================

Sizing
------

.. table:: Main devices of sq_comparator

   =====================  ===================  ==============================================
   Device                 Size                 Reason
   =====================  ===================  ==============================================
   Input pair             4 x 7 um / 1 um      28 um2 a side, the most that keeps the
                          a side, lvt          evaluation capacitance under 250 fF
   Cross-coupled PMOS     24 um / 0.15 um      Mismatch share of 0.9 mV at the input
   Cross-coupled NMOS     2 um / 0.15 um       Referred through both gain phases
   Tail switch            8 um / 0.15 um       Tail settles within 0.2 ns
   Kick cancellation      2 x 7.5 um / 1 um    Half the pair's area, inverted in reset and
                          a side, lvt          emptied as ck falls, against the pair's
                                               common-mode kick onto the top plates
   =====================  ===================  ==============================================

The wells of the input pair and of the cross-coupled PMOS are tied to avdd rather than to their
sources. Body effect lowers the pair's overdrive and holds the cross-coupled PMOS off while the
drains integrate, which raises the gain ahead of the latch. The history of these choices is in
the other comparator notes.

The cancellation devices have source and drain on ``cancel``, which is high in every reset
phase of a conversion and falls with ``ck``. It stays low while ``en`` is low and rises 14 to
17 ns after ``en``, once the samplers have opened, so the devices are off in track.

Verification
------------

The ``comparator`` testbench drives ``sq_clkbuf`` with a 13 MHz clock through 50 ohm with 2 ns
edges. ``ck`` also drives a kit buffer and 190 fF of estimated wiring. ``en`` comes through a kit
buffer on dvdd, and each output drives a kit buffer. Each input is a 10 pF MIM capacitor fed
through 500 ohm, at a common mode of ``cmin`` with a differential of 0.5 LSB (1.17 mV) whose
sign alternates in each reset phase. You run it with::

   signoff sim signoff/squall.toml comparator --corner ss_cold -j 2

A corner takes about 15 s, including the runs at ``cmin`` of 0.55 and 0.65 V.

.. table:: Figures

   ================  ==========================================================================
   Figure            How it is taken
   ================  ==========================================================================
   decision_ns       Worst of three decisions (+, -, +), from ``ck`` falling through avdd/2 at
                     the comparator to the rising output crossing avdd/2
   hold_failures     Reset phases, out of three, in which ``outp`` or ``outn`` crossed avdd/2
   cin_ff            Printed twice, in reset and in evaluation after a decision. Each is the
                     difference of the charges drawn by the two inputs over a differential step,
                     divided by the step
   clk_edge_ns       Slower of the 10-90 % rise and fall of ``ck``
   duty_err_pct      High time of ``ck`` less that of ``ckin``, in percent of the period
   ================  ==========================================================================

.. table:: Schematic results (cin in reset and evaluation at cmin = 0.6 V)

   ===================  ===========  =============  =============  ===========  ============
   Corner               decision_ns  hold_failures  cin_ff         clk_edge_ns  duty_err_pct
   ===================  ===========  =============  =============  ===========  ============
   tt                   1.21         0              160 / 237      0.135        0.03
   ss_cold              2.06         0              157 / 231      0.175        0.14
   ss_hot               1.63         0              160 / 233      0.161        0.07
   ff_hot               0.92         0              160 / 238      0.118        0.03
   ff_hot, 1.7 V        1.15         0              161 / 236      0.133        0.07
   ss_cold, 1.9 V       1.29         0              159 / 238      0.141        0.14
   ===================  ===========  =============  =============  ===========  ============

The decision time is the worst over ``cmin`` of 0.55, 0.6 and 0.65 V, and is longest at
0.65 V. The last two rows were run with ``--at vdd=1.7 --at dvdd=1.7`` and
``--at vdd=1.9 --at dvdd=1.9``. These figures include the kick cancellation devices (schematic,
``signoff sim``, 2026-12-25). The highest evaluation capacitance is 239 fF, at ss_cold and 1.9 V
with ``cmin`` of 0.55 V.

Offset and power
----------------

The offset sigma is 2.79 mV over 30 fixed-seed mismatch draws at tt, from a scratch deck that
finds each draw's offset by bisection. A fit of those offsets to the draws' thresholds gives
0.72 mV per mV of pair mismatch, 0.21 on the cross-coupled PMOS and 0.03 on the cross-coupled
NMOS, and an expected sigma of 2.3 mV from the PDK's matching constants.

A scratch copy of the testbench with separate supplies drew 1.0 pJ per decision for the
comparator and 0.92 pJ per clock cycle for the clock buffer with its load at tt. At 1 MS/s
that is about 10 uW and 12 uW.

Open items
----------

The comparator noise has not been estimated yet (.noise, budget 0.4 mV rms). No layout exists,
so every figure above is from the schematic.
