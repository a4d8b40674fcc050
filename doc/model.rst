Real-number model
=================

``model/sq_adc_model.sv`` is the converter's analog front end in SystemVerilog reals: the two samplers,
both DAC arrays by charge conservation, the comparator with its offset and noise, and kT/C. The
controller ``rtl/sq_ctrl.sv`` drives it as it drives the transistors. ``model/sq_adc_tb.sv`` wraps the two
and writes one line ``input code`` for each conversion.

Equations
---------

At the falling edge of trk each side holds

::

    vheld = vcm ± sampler_offset_v/2 + s0 + s1 x + s2 x² + s3 x³ + ktc_scale · sqrt(kT / C_total) · g

with x = vin − vcm and g a Gaussian draw. While the plates float, every group k moves its top
plate by C_k (vb_k − vcm) / C_total, where vb_k is vref, ground or vcm as r and g select and
C_total is all the plate's capacitance: the groups, the dummy unit and the parasitic. The
comparator decides in the low half of ck while en is high, on

::

    vtop_p − vtop_n + offset_v + memory_v · ((vtop_p − vheld_p) − (vtop_n − vheld_n)) + noise_v · g

and its outputs follow decision_ns later. They are unknown until the first decision.

The memory term follows the DAC state rather than the last decision. When evaluation starts,
the input pair kicks both top plates together, and the plates see the vref PMOS and ground NMOS
switches of their groups, whose resistances differ. Part of the kick then turns differential in
proportion to the DAC's differential move since the sample, so memory_v is dimensionless, and
its sign changes between corners with the ratio of the two switches' resistance.

Parameter file
--------------

You give the file with ``+model_params=FILE``, one ``name value`` pair a line, in SI units.
Without a file the model has ideal 21.6 fF units, no parasitic and no noise. ``+model_seed=N``
seeds the noise, and ``+model_quiet`` sets noise_v and ktc_scale to zero.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - Block run in tools/model_params.tcl
   * - cap_p_0 … cap_p_8, cap_n_0 … cap_n_8
     - Group capacitance to the top plate
     - Ramp of both top plates, ammeters on the bottom plates of the extracted arrays
   * - cap_dummy_p, cap_dummy_n
     - Dummy unit on vcm
     - The same ramp
   * - cap_par_p, cap_par_n
     - Rest of the top plate: the array's own parasitic, the comparator in reset, the off sampler and the wire load of sq_core
     - The same ramp, total less array
   * - sampler_0 … sampler_3
     - Held voltage against input, cubic in x
     - Four pairs of samplers on their arrays at 0, ±0.2, ±0.4 and ±0.6 V, read 38 ns after the sample, just before the first decision
   * - sampler_offset_v
     - Held p less held n at zero input
     - The zero-input pair
   * - noise_v
     - Comparator noise, rms a decision
     - .noise of the integrating pair over 1 kHz to 1/(2 T), an estimate
   * - decision_ns
     - Delay from the ck fall to the outputs
     - One decision at 0.5 LSB
   * - offset_v
     - Comparator offset, input-referred, added to the plate difference
     - Threshold of single decisions with every bottom plate on vcm, the sign decision's state
   * - memory_v
     - Threshold shift per volt of the DAC's differential move
     - Thresholds with every pair moved one way (p on vref, n on ground) and the mirror
   * - vref, vcm, temp_c, ktc_scale
     - Corner values and kT/C switch
     - The run's header

The thresholds come from the whole core (spice/sq_core.spice, so the bench must list every
driver cell that the core places among its cells) with its DAC held in one state by kit buffers, en high, trk low and one fall of
the clock. The DAC is held from the operating point, so the term leaves out the settling tail of
a step. Each top plate hangs on 1 MΩ from a bias source, so it floats for the few nanoseconds of
a decision. Until a low and a high decision are found, pairs of decisions are placed by the
secant of the latch readout (the latch nodes' difference when their common level reaches
0.4 avdd). From then on each pair straddles the middle of the bracket until a low and a high
decision lie within 0.03 LSB of each other. The readout only guides the first steps, because the
kick biases it by up to 0.3 LSB in a full DAC state (ff_hot) and in mismatch draws; a secant step
inside the bracket stalled the search in 3 of 20 draws at tt. The three states take about 12 s
of the block runs at tt. These figures are from the model bench's block runs on the extracted
array (signoff sim and signoff run, 2026-12-25; doc/notes/model-threshold-search.rst).

The comparator noise is an estimate, because ngspice has no periodic noise analysis. A DC
operating point cannot hold the comparator in its integration phase, so the block run biases a
copy of the netlist's comparator with its drains brought out at vdd/4 through 1 MH. The
input-referred density of that state is integrated from 1 kHz, the lowest bin of a
1024-conversion record, to 1/(2 T). T is the drains' rise from 0 to half avdd in a clocked
decision, extended from their rise between 10 and 50 %.

Running it
----------

``benches/model.tcl`` is the signoff bench. It makes the block runs at the corner and draw, runs
a ramp of 32 samples an LSB for DNL and INL with the noise off, and a coherent sine of 1024
conversions in bin 511 at −0.5 dBFS with noise. It prints ``sndr_db``, ``dnl_lsb``, ``inl_lsb``,
``alpha_pct``, ``comparator_noise_uv`` and the peak codes, and writes ``model_dnl_inl.txt`` and
``model_spectrum.txt`` in its run folder. It also prints the comparator's offset and each full
state's threshold shift against the sign decision's (``comparator_offset_lsb``, ``memory_up_lsb``,
``memory_down_lsb``), and ``memory_bend_lsb``, which is the part of their mean that the linear
memory term leaves out.

From another script you can call ``model_params::make HEADER NETLIST FOLDER``, which writes
``FOLDER/model_params.txt``, and ``model_params::run_model PARAMETERS INPUTS FOLDER``, which returns
the codes of a list of differential DC inputs in volts, noise off.

DNL is taken from the code counts of the ramp, so each code's width is known to 1/32 LSB.
``tools/model_draws.tcl`` reruns the ramp for many capacitor-mismatch draws from the kit's
formula, each unit's sigma being sw_mm_cmim / sqrt(w l) of its capacitance.
