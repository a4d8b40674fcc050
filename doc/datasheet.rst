squall-merge datasheet
======================

squall-merge is a 10-bit, 1 MS/s differential successive-approximation ADC hard macro on SKY130.
It digitises the slow diagnostics of an optical-transceiver chip (received power, laser bias
and die temperature) with an untrimmed offset small enough that you need no per-part offset
calibration. The DAC uses merge capacitor switching (MCS). While the input is tracked, every
bottom plate sits at vcm, and each decision moves exactly one capacitor pair, one side to vref
and the other to ground, so the comparator's input common mode stays at the input's own.

Each conversion takes 13 clocks of the 13 MHz clock. The result appears on ``dout[9:0]`` in
offset binary with a one-clock ``dvalid`` pulse, and conversions follow one another without a
start signal once reset is released.

Block diagram
-------------

::

   vinp ─[bootstrapped switch]─ topp ─┬─[array p: 256 128 … 1 + 1]─ 9 bottom-plate drivers ─┐
                                      │                                                     ├─ vref vcm avss
   vinn ─[bootstrapped switch]─ topn ─┼─[array n: 256 128 … 1 + 1]─ 9 bottom-plate drivers ─┘
                                      └─[StrongARM comparator + NOR SR latch]─ outp outn ─┐
   clk ─[clock buffer]─ ck ──────────────────────────────────────────────────┐            │
                                                 SAR controller ◄─────────────┴────────────┘
                                                   │
                                                   └─► dout[9:0], dvalid

Each side's array has 512 units of the PDK's MIM capacitor (3 × 3 µm). Groups of 256 down to
1 unit are switched by their drivers, and one unit stays at vcm. The controller is synthesised
from SystemVerilog and runs on its own supply.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - avdd, avss
     - supply
     - Analog supply, 1.7 to 1.9 V: samplers, DAC drivers, comparator and clock buffer.
       avss is also the substrate.
   * - dvdd, dvss
     - supply
     - Controller supply, the same range as avdd.
   * - vref
     - input
     - Reference, 1.2 V. Drive it from 50 Ω or less. The macro carries at least 40 pF of
       decoupling on it.
   * - vcm
     - input
     - Common-mode reference, 0.6 V (vref / 2). Drive it from 200 Ω or less. The macro carries
       at least 10 pF of decoupling on it.
   * - vinp, vinn
     - input
     - Differential input, ±1.2 V full scale (one LSB is 2.34 mV), common mode vcm ± 50 mV,
       driven from 100 Ω or less on each side.
   * - clk
     - input
     - Conversion clock, 13 MHz, 45 to 55 % duty cycle.
   * - rst_n
     - input
     - Asynchronous reset, active low. Conversions start by themselves after it is released.
   * - dout[9:0]
     - output
     - Conversion result in offset binary, held for one conversion. Zero input lies on the
       transition from 511 to 512.
   * - dvalid
     - output
     - High for one clock each time a new result appears on dout.

Operation
---------

Output coding
^^^^^^^^^^^^^

The code rises with vinp − vinn. Zero input lies on the transition from 511 to 512, so it can
give either code: the first decision is the sign of the held input, and the offset and noise
decide which side a zero input falls on. Between the ends, code k ideally spans k − 512 to
k − 511 LSB of input, so the input at its middle is k − 511.5 LSB. The ends of the range give
0 and 1023. The top-plate parasitic scales the DAC's steps by 1 / (1 + α), so the code changes by
1 + α codes for every LSB of input. With every block extracted, α was 1.46 % (ss_cold) to
1.91 % (ff_hot) over the four corners (conversion bench, the fitted gain
less one, in the sign-off run that the rows table below comes from). Take this gain out with the offset if you need absolute accuracy.

Timing
^^^^^^

Every controller output changes on a rising edge of ck, the buffered clk, and the comparator
decides in the low half of each clock. The 13 clocks of a conversion are numbered 12, 0, 1, …,
11.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Clocks
     - Action
   * - 12, 0, 1
     - Track. The DAC is at vcm, the samplers follow the input, and the comparator is held in
       reset (231 ns).
   * - edge into 2
     - Sampling instant. The samplers open, and the sign decision is made in the low half of
       clock 2.
   * - edges into 3 to 11
     - At each edge the controller takes the last decision and moves the next pair, 256 units
       first. The tenth decision, made in clock 11, moves nothing.
   * - edge into 12
     - The result is loaded onto dout and dvalid rises for one clock. The DAC returns to vcm and
       tracking of the next sample begins.

The result of a sample therefore appears ten clocks (769 ns) after its sampling instant, and it
stays on dout for 13 clocks. Because dout and dvalid change on the same edge, you can capture
dout at the next rising edge of clk while dvalid is high, or at any time before the next
dvalid.

Reset
^^^^^

While rst_n is low, the samplers are open so that their boot capacitors charge, the DAC sits
at vcm, dout is 0 and dvalid is low. rst_n is synchronised by two flip-flops. Counting the
first rising edge of clk after rst_n rises as edge 1, tracking starts at edge 3, the first
sampling instant is edge 6 and the first result appears at edge 16. The first conversion after
reset is a full conversion, so you can use its result.

Reference load
^^^^^^^^^^^^^^

vref supplies the charge of the DAC's switching. For an ideal MCS array with 2^(n−1) units
C_u a side, the mean energy drawn from vref over all codes is
Σ_{i=1}^{n−1} 2^(n−2−2i) (2^i − 1) C_u Vref², which is 170.2 C_u Vref² a conversion for this
10-bit array. The energy depends on the code, and complementary codes cost the same.
``tools/mcs_energy.tcl`` computes it for any array description, including the top-plate
parasitic.

The ideal figure is about 4.1 pC a conversion at tt. On the extracted array the transistor
run draws more, because each bottom plate also charges its coupling to the other groups' plates
and to the substrate (the rows table, row vref_charge, and the design review, G4). Size your
vref source for the measured figure.

Performance
-----------

The table below is generated by ``tools/datasheet_table.tcl`` (``make plots``) from the
sign-off run ``signoff run signoff/squall.toml`` that .ci/run made on a clean clone of the
committed tree (2026-12-25). Each value is the worst at its corner against the row's limit, or
the range for a two-sided limit. The Source column names the blocks that the row's bench
simulated from their extracted layouts; every other block was its schematic, and the macro's
top level is not drawn yet. "Model" rows come from the real-number model (doc/model.rst),
whose parameters come from block runs at the same corner and draw. "not run" marks a corner at
which the row's bench does not run in sign-off: the offset's 30 draws run at tt, and ``make
offset-corners`` gave −3.40 to +3.10 LSB at ss_cold and −3.69 to +3.38 LSB at ff_hot (mean ±
3σ, with only the array and the comparator drawn). The comparator's noise, 186 to 288 µV
rms over the corners, is an estimate from .noise, since ngspice has no periodic noise
analysis.

.. include:: datasheet_rows.rst

The comparator's threshold memory is missed at ss_hot (0.281 LSB) and ff_hot (0.268 LSB)
against 0.25 LSB since every block was drawn; with only the array and the comparator drawn it
was met at every corner (0.237 LSB at ss_hot). The stretch row vref_charge is missed at tt and
ff_hot. doc/design_review.rst gives their causes and the attempts made.

The code error of the conversion bench's eleven DC inputs after a straight-line fit, at each
corner (transistors, every block extracted):

.. image:: sq_code_error.png
   :alt: Code error against input at each corner

The model's DNL and INL over the code range at tt, from a noise-free ramp of 32 steps an LSB,
so each code's width is resolved to 1/32 LSB:

.. image:: sq_linearity.png
   :alt: DNL and INL against code

The model's spectrum at tt for a −0.5 dBFS sine in bin 511 of 1024 conversions, with kT/C and
the comparator's noise estimate:

.. image:: sq_spectrum.png
   :alt: Output spectrum of the model

The drawn DAC array, one side, 146 × 209 µm with its ring of dummies and its substrate taps:

.. image:: sq_cdac.png
   :alt: Drawn DAC array

The drawn comparator, 4897 µm² with its guard rings, the input pair and kick-cancel devices
in common centroid between dummies:

.. image:: sq_comparator.png
   :alt: Drawn comparator

The drawn sampler (54.9 × 81.3 µm, the boot capacitor at the top, the cascode in its deep
n-well), the MSB driver (1830 µm²) and the clock buffer (19.9 × 26.8 µm):

.. image:: sq_bootstrap.png
   :alt: Drawn sampler

.. image:: sq_dacdrv256.png
   :alt: Drawn MSB driver

.. image:: sq_clkbuf.png
   :alt: Drawn clock buffer

Changes from the SOI reference design
-------------------------------------

The design carries a published 10-bit MCS SAR from a fully-depleted SOI process to bulk SKY130:
*Design of a SAR analog-to-digital converter in submicron SOI technology*, master's thesis,
AGH University of Science and Technology, Kraków, 2014. The port changed four things that you
may notice.

MIM capacitors
^^^^^^^^^^^^^^

The reference design used MIM capacitors of 1.5 fF/µm² between metals 3 and 4, and a split
array with a bridge capacitor, 48 capacitors a DAC and a smallest capacitor of 39 fF
(sections 4.1 and 4.1.3). squall-merge uses the PDK's cap_mim_m3_1 at 2 fF/µm² in a plain
binary array of 512 units of 3 × 3 µm a side, so the ratios depend on unit matching alone,
with no bridge capacitor in the signal path. The metal 3 lower plate carries the substrate
parasitic, so it is the driven bottom plate, and the capm top plate is the comparator's node.
The array is drawn in common centroid with a ring of dummies and a substrate tap ring. Each
group's bottom plates chain through their own metal 2 skirts, and the buses run above and
below the array, so a bottom plate's parasitic (to the substrate and to the other groups) is
at most 7.6 % of its group. That parasitic is what raises the reference charge above the MCS
calculation.

Top-plate leakage when hot
^^^^^^^^^^^^^^^^^^^^^^^^^^

In the SOI process the buried oxide isolates every device, which removes most leakage paths
(section 1.5.1). In bulk, the off sampler's channel and its drain junction to the substrate
discharge the floating top plates during the 770 ns of a conversion, and both grow fast with
temperature. The sampler bench holds a full-scale sample for 770 ns with the inputs at the
opposite extreme, and shows the held sample change by at most 0.055 LSB (ff_hot, every block
extracted). With the sampler as a schematic it was 0.0026 LSB at ss_hot, the worst corner
then; the drawn sampler's wiring and junctions make ff_hot the worst case.

Gate stress in the bootstrapped switch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The reference design's bootstrapped switch holds the gate-source voltage of its switch at the
supply (section 4.1.1), and each of its devices sits on its own isolated island. Here the
boosted gate reaches vin + avdd, about 3.1 V, with 1.8 V devices on a common substrate. Every
device is therefore held to 1.95 V on each terminal pair: while a channel conducts, the gate to
bulk voltage is carried by the channel, and an off device is judged on every pair. The cascode
whose drain reaches vin + avdd sits in its own p-well in deep n-well, tied to its source, and
the boosted gate rises in about 3 ns so that the channel forms while the plates equalise. A 100 fF
capacitor holds the boot capacitor's lower plate near ground at the start of hold, before its
ground switch closes. The largest stress in the sign-off run is 1.939 V at ff_hot (sampling
bench, row sampler_stress, drawn sampler), and 1.942 V in the drawn sampler's own bench,
whose trk comes from a buf_4 as in the macro. Outside the sign-off corners, with a 1.9 V supply
at the slow and typical processes, the trk inverter sees up to 2.026 V (ss, −40 C), over the
limit: the trk edge kicks its output past the rails. This is open (signoff/pending,
sampler_stress_1v9): at 1.9 V the stress limit is not yet met for slow and typical silicon.

Well isolation
^^^^^^^^^^^^^^

In the SOI process the buried oxide also removes latch-up paths (section 1.5.2). In bulk SKY130
every NMOS shares the p substrate with avss. The sampling switch therefore has body effect,
which raises its on-resistance at the top of the input range (row sampler_ron, at vin = 1.2 V),
and digital switching noise reaches the analog blocks through the substrate. The vref switch of
each bottom-plate driver is a PMOS whose n-well is tied to vref, so it has no body effect.
