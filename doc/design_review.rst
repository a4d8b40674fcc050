Design review table
===================

Each finding of the plan's design review, each case of the second review of the plan, each
repair from the review of the first cut, and each finding of this project's own runs, with its
failing case, severity, the fix (or why there is none), and the test or run that covers it.
Results name their run and source. From the drawing of the array on, every bench simulates the
DAC array from its extracted layout (Magic, capacitance only) and every other block as its
schematic; lines marked "schematic array" come from the earlier runs with the typed array and
estimated wire loads. Figures of the rows dnl, inl, sndr and agreement come from the
real-number model, fed by block runs at the same corner and draw.
"signoff sim" below means ``signoff sim signoff/squall.toml BENCH --corner C``. "The whole run"
means ``signoff run signoff/squall.toml -j 5`` on 2026-12-25 on a committed tree, and the CI run
of that commit repeats it: for the entries written before the model (F1 to F4, P1 to P9, P12,
the crossings and the offset corners) the tree of commit d3fe9b5, and for P10, P11, P13 to P18
and the section on the model and the controller the tree of the commit that adds the model.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - A standard-Vt PMOS pair has no headroom at ss_cold with a 0.6 V input common mode.
     - serious
     - Input pair of pfet_01v8_lvt (spice/sq_comparator.spice).
     - ``comparator`` bench, row comparator_decision (≤ 5 ns at ±0.5 LSB, cm 0.55 and 0.65 V),
       at all four corners by signoff sim: 1.12–1.14 ns at tt, 1.79–1.97 ns at ss_cold,
       1.48–1.55 ns at ss_hot, 0.86–0.87 ns at ff_hot. Met.
   * - R2
     - A PMOS StrongARM resets its outputs low, so a NAND latch loses the decision.
     - serious
     - NOR SR latch (spice/sq_comparator.spice; doc/notes/comparator-latch.rst for a first cut
       that switched on the common-mode rise).
     - ``comparator`` bench, three reset–evaluate cycles of alternating sign, row
       comparator_hold: 0 failures at tt, ss_cold, ss_hot and ff_hot. Met.
   * - R3
     - Without the top-plate parasitic the model cannot agree within 1 LSB.
     - serious
     - The conversion bench prints the fitted gain (1 + α), for the model to use.
     - Measured α (fit_gain − 1, conversion bench): schematic array 0.66 % tt, 0.51 % ss_cold,
       0.88 % ss_hot, 1.33 % ff_hot; extracted array with the kick-cancelling comparator (the
       whole run) 1.67 % tt, 1.40 % ss_cold, 1.40 % ss_hot, 1.63 % ff_hot. The agreement row
       runs when the model exists; listed in signoff/pending
       (squall:spec:agreement, model).
   * - L1
     - Slow and hot is the worst case for the NMOS switches; the vref PMOS is worst at ss, −40 C,
       1.9 V.
     - serious
     - ss_hot in the lock; driver switches sized at their own worst crossing; the vref switch's
       n-well tied to vref (then spice/sq_dacdrv.spice, now the cells of tools/gen_dacdrv.tcl).
     - ``dacdrv`` bench, row dacdrv_residue (≤ 0.25 LSB, ck 43 % high). Schematic array:
       0.0004 LSB tt, 0.0081 ss_cold, 0.0035 ss_hot, 0.00002 ff_hot, and 0.0043 LSB at ss,
       −40 C, 1.9 V. Extracted array (the whole run): 0.0033 tt, 0.146 ss_cold, 0.081 ss_hot,
       0.0002 ff_hot, and 0.031 at ss, −40 C, 1.9 V (crossings, below). See P12. The whole-circuit run at the second decision's
       thresholds at ss_hot: see case 1 of the second review below. Met.
   * - L2
     - The sampler's gate-to-drain voltage exceeds 1.95 V at each start of tracking.
     - serious
     - Boosted gate rises in about 3 ns (xlink, l = 1 µm, in spice/sq_bootstrap.spice).
     - ``sampling`` bench, row sampler_stress (every terminal pair while off, all but gate to
       bulk while the channel conducts): 1.831 V tt, 1.794 V ss_cold, 1.740 V ss_hot,
       1.929 V ff_hot (signoff sim). Met, with 21 mV to spare at ff_hot.
   * - L3
     - Asynchronous reset release can split the controller's state.
     - serious
     - Two-flop reset synchroniser and unused states decoding to reset, in rtl/sq_ctrl.sv.
     - The ctrl_reset test and the flow's recovery and removal slack are not built; listed in
       signoff/pending (squall:spec:ctrl_reset, ctrl_setup_slack, ctrl_hold_slack). The
       conversion bench releases rst_n between two clock edges only.
   * - B1
     - The unit capacitor's mismatch is six times the first plan's figure.
     - serious
     - 3 × 3 µm units (tools/gen_cdac.tcl), 10.4 pF a side; drivers scale with their group.
     - The dnl and inl rows and the 1000-draw make target run with the model; listed in
       signoff/pending (squall:spec:dnl, inl, model).
   * - B2
     - A 0 dBFS sine clips in the DAC, whose reach is 511/(1 + α) LSB.
     - serious
     - The model's sine is −0.5 dBFS; α plus the 3σ offset within 5 %.
     - Model not built (signoff/pending: squall:spec:sndr, model). The ±95 % DC inputs stay inside
       the reach at every corner: codes 19 to 1004 at ff_hot, 21 to 1002 at ss_hot (conversion
       bench); α at most 1.33 %.
   * - B3
     - The lvt pair does not fit the old 2 % top-plate budget.
     - serious
     - Comparator input capacitance ≤ 250 fF, α ≤ 3 % on 10.4 pF, offset σ ≤ 3 mV.
     - ``comparator`` bench, row comparator_cin, in reset and evaluation. First cut: 44–217 fF.
       With the kick cancellation (P6, the whole run): 160–237 fF tt, 157–231 ss_cold, 160–232
       ss_hot, 160–238 ff_hot, and 240 fF at ff, −40 C, 1.9 V (crossings). α 1.40–1.67 % on
       the extracted array (R3). ``offset`` bench, 30 draws at tt: first cut −3.25 to +2.90 LSB;
       the whole run −3.76 to +3.20 LSB. Met.
   * - B4
     - The DAC's settling window is shorter than planned, and slow-hot is its worst case.
     - serious
     - Clock buffer duty error ≤ 2 %, path ≤ 3 ns, MSB τ ≤ 3.6 ns.
     - ``dacdrv`` bench (ck 43 % high): τ 1.8–2.8 ns on the schematic array, path 2.1–2.4 ns
       over the four corners. On the extracted array τ is 2.5 ns tt, 3.84 ns ss_cold (over the
       3.6 ns budget, row still met; P12), 3.64 ns ss_hot, 2.04 ns ff_hot (signoff sim).
       ``comparator`` bench prints the clock buffer's duty error: 0.027 % tt, 0.14 % ss_cold,
       0.075 % ss_hot, 0.025 % ff_hot. The MSB threshold run (case 1 below) ran the whole circuit with the
       clock 45 % high. Met.
   * - B5
     - The planned bench times add up to about 90 minutes of CI.
     - serious
     - Budgets per run and per draw.
     - Wall times of the whole CI run: see "Bench wall times" below.

Smaller points of the plan's review, each in the first circuit:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Point
     - Where it stands, and what shows it
   * - Decisions index the bits from the top (the decision that sets dout[j] moves pair j−1).
     - rtl/sq_ctrl.sv; the conversion bench decodes dout and its codes follow the input at every
       corner (code error ≤ 1.364 LSB).
   * - The planted logic fault is a slip in the RTL.
     - Planned fault 4; lands with ctrl_bench (signoff/pending: planted_fault_4).
   * - The settling window is budgeted at the shortest clock half.
     - dacdrv bench with ck 43 % high; MSB threshold run with the clock 45 % high.
   * - Reset holds trk = 0 so the bootstrap capacitors charge first.
     - rtl/sq_ctrl.sv; the conversion bench starts from reset and its first conversion is in
       the fit at every corner.
   * - The stress rule is per terminal pair while the channel conducts.
     - benches/sampling.sp, the ``channel`` and ``pairs`` functions.
   * - dvalid pulses once for each new dout.
     - rtl/sq_ctrl.sv; the conversion report pairs each dvalid edge with one sample and finds
       exactly 11. The controller's own bench is not built.
   * - The bridges' levels follow dvdd.
     - benches/sq_ctrl_io.spice: input thresholds at dvdd/2, outputs through kit buffers on dvdd.
   * - The sampling bench loads the samplers with the comparator's input.
     - benches/sampling.sp instantiates sq_comparator held in reset.

Cases of the second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - Inputs at ±(256 ± 0.5) LSB cannot show an MSB settling error: the top-plate parasitic
       moves the second decision's threshold to ±256/(1 + α) LSB, and those inputs sit 7 to
       8 LSB past it. The eleven conversion inputs miss it too.
     - serious
     - New bench benches/msb_threshold.sp: five conversions 0.5 LSB either side of the
       thresholds, clock 45 % high; the report (tools/threshold_post.tcl) compares each code
       with the one its input must give; row msb_threshold_misses (at most 0, ss_hot) in
       benches/crossings.toml. The inputs are placed from a fit made in the same run (P7).
     - ``make crossings``, ss_hot. First version, schematic array, inputs from a typed-in fit:
       codes 255, 767, 256, 768, 255, all as expected. In-run fit, first-cut comparator,
       schematic array: 2 misses of 1 LSB (P7). In-run fit, kick-cancelling comparator,
       schematic array: 0 misses. Extracted array: 0 misses (see "Crossings" below). The same run with
       both MSB drivers cut to a sixteenth: see doc/notes/msb-threshold-check.rst.
   * - 2
     - The plan allowed 2 fF of unbalanced coupling a unit; 0.1 LSB is 2 fF for the whole of
       group 256 (about 0.008 fF a unit), so routing to the plan's figure could cost 25 LSB.
     - serious
     - Rule stated as 2 fF in total for group 256 against the rest, about 0.008 fF a unit, in
       tools/gen_cdac.tcl and the header of the generated spice/sq_cdac.spice. The drawn array
       (layout/sq_cdac.tcl) wrote down its coupling budget before drawing
       (doc/notes/cdac-layout.rst); its first drawing extracted to −7.4 fF and four routing
       changes brought it to −0.78 fF.
     - ``signoff run signoff/sq_cdac.toml`` (extracted layout), row cdac_ratio (at most
       0.1 LSB): −0.036 LSB tt, −0.031 ss_cold, −0.042 ff_hot. DRC clean in Magic and
       KLayout, LVS matched, SIGNOFF PASS. Met.

Repairs from the review of the first cut
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - F1
     - The comparator remembered earlier decisions: at ff_hot a zero input gave 513 after
       +110 % and 510 after −110 % (tt 511 both), and the last decision went high on
       −0.98 LSB after eight lows. The pair's common-mode kick at the start of evaluation
       turns differential on the floating top plates, because the two plates' bottom-plate
       switches (vref PMOS against ground NMOS) differ in resistance for every DAC state but
       all-vcm.
     - serious
     - Kick cancellation in spice/sq_comparator.spice: 2 × 7.5/1 µm lvt a side on a node that
       falls with ck in conversion (doc/notes/comparator-memory.rst). Two further designs
       were run and not kept (same note, "Attempts"). New benches comparator_memory (row
       comparator_memory, at most 0.25 LSB) and extremes (rows extremes_code_spread, at most
       1, and extremes_overrange, at most 0).
     - The whole run, extracted array: comparator_memory 0.395 LSB tt, 0.048 ss_cold, 0.122
       ss_hot, 0.227 ff_hot; missed at tt after three recorded attempts, so the row stands in
       signoff/pending with that figure. extremes: codes 1023, 511 or 512, 0, 511 or 512,
       1023, spread 1 and 0 misses at all four corners; met.
   * - F2
     - ff_hot code error 1.364 LSB (P4 below), residuals −0.88 and +0.97 LSB at ±97 LSB.
     - moderate
     - Caused by F1: a scratch run with the top plates read before each decision showed one
       wrong decision a conversion at residues of 0.6 to 1.4 LSB, each against the DAC state.
       Fixed with F1.
     - The whole run, extracted array: code error 0.745 LSB tt, 0.482 ss_cold, 0.482 ss_hot,
       0.455 ff_hot. Every residual but two is within the ±0.5 LSB of rounding; the two at
       ±194.6 LSB at tt (−0.65, +0.75) are of opposite sign, as the tt threshold shift of F1
       gives. The model's agreement row will carry the rest once it exists.
   * - F3
     - benches/msb_threshold.sp placed its inputs from a gain and offset typed in from an
       earlier run, so after a change it would test inputs away from the thresholds and pass.
     - serious (for the check)
     - P7 below.
     - See case 1 and P7.
   * - F4
     - The conversion bench took 474 to 503 s a corner against its 8-minute budget.
     - moderate
     - No simulator setting shortened it without moving the codes or the power by more than
       1 % (doc/notes/conversion-bench-time.rst). The bench keeps ngspice's tolerances, all
       eleven inputs and the controller.
     - The whole run, extracted array, five jobs: 358 to 399 s a corner. Under budget in that
       run; with eight jobs the first-cut run came to 503 s, so the margin stays thin.

Findings of this project's runs
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - P1
     - The conversion deck measured again after its control section in batch mode, on vectors
       no longer there, and power_uw failed.
     - moderate
     - ``quit`` at the end of the control section (doc/notes/conversion-bench-quit.rst).
     - conversion bench at tt prints power_uw 22.557 µW and code_err_lsb 0.709.
   * - P2
     - The offset search with a 1 ns time step gave −26.6 LSB, far outside the spread of every
       draw run with 0.2 ns steps.
     - serious (for the bench)
     - Offset bench keeps a 0.2 ns step; its track phase and search were shortened when the
       first whole CI run took 22 to 27 s a draw (doc/notes/offset-time-step.rst).
     - offset bench, 30 draws at tt, signoff sim -j 7, schematic: −3.25 to +2.90 LSB,
       12.3 to 18.1 s of wall time a draw against the 20 s budget.
   * - P3
     - Comparator first cuts: offset dominated by the latch, input capacitance of 396 fF in
       evaluation, NOR latch switching on the common-mode rise.
     - serious
     - See doc/notes/comparator-offset.rst, comparator-cin.rst, comparator-latch.rst.
     - comparator and offset benches above.
   * - P4
     - At ff_hot the conversion's code error is 1.364 LSB against 0.455–0.709 at the other
       corners: the codes near mid-scale run about 1 % steeper than the line through the ends.
     - moderate
     - Comparator threshold memory (F1); fixed with it. The sampler's hold droop is
       0.0023 LSB at ff_hot (P9), so hold leakage is not the cause.
     - See F2.
   * - P5
     - The stretch figure vref_charge_err_pct read 1.2e8 % in the first whole CI run: the MCS
       calculation's energy a conversion was turned into watts but not into microwatts, a
       factor of 1e6 short, and it used the unit's nominal 20.3 fF at every corner.
     - moderate (stretch row)
     - benches/conversion.sp measures this corner's unit (one 3 x 3 µm cap_mim_m3_1 charged
       by a 1 V step) and scales by 1e12 (1e6 conversions a second, 1e6 µW a watt).
     - conversion bench at tt, signoff sim, schematic: unit 19.84 fF, vref 5.104 µW against
       4.862 µW calculated, 4.98 % (stretch limit 20 %).

   * - P6
     - The first version of comparator_memory placed the inputs of its full-scale runs from
       one unit's step times 511. On the drawn array that scaled the groups' small ratio
       errors by 511, left the last residue 17 to 23 LSB from zero, and printed 10.3 LSB of
       shift at ss_cold.
     - serious (for the check)
     - The reach is measured by a run of the same moves at zero input
       (doc/notes/comparator-memory.rst).
     - The whole run: last residues within 1.3 LSB of their target at every corner.
   * - P7
     - With the fit made in the same run, the first-cut comparator gave 2 misses of 1 LSB at
       ss_hot: the typed-in fit had placed the inputs 0.5 LSB inward of the local line.
     - serious (for the check)
     - Eight conversions at ±280 LSB fitted in the same run (stop, alter, resume, since
       d_cosim cannot restart); the report refits, checks the placement within 0.1 LSB and
       derives the codes (tools/threshold_post.tcl --fit 8 --check 5).
     - tests/test_threshold.tcl; ``make crossings`` at ss_hot (case 1, "Crossings").
   * - P8
     - The Vref charge figure took the unit capacitor from the charge of a 2 ns step, which
       moved by 1 % with the time step.
     - moderate (stretch row)
     - Unit measured from the current in the middle of a 20 ns ramp.
     - 19.845 fF at tt at any step (signoff sim, schematic array).
   * - P9
     - The sampler's on-resistance (≤ 150 Ω at 1.2 V, ss_hot) and hold droop (≤ 0.25 LSB over
       770 ns, ff_hot) had no bench.
     - moderate
     - benches/sampler.sp, ±50 µA into the top plate while tracking, and full-scale inputs
       flipped after sampling; rows sampler_ron and sampler_droop.
     - The whole run, extracted array: Ron 44.5 Ω tt, 43.4 ss_cold, 61.4 ss_hot, 48.3
       ff_hot; droop 0.00008, 0.00007, 0.0026, 0.0023 LSB. Met.
   * - P10
     - The sampler's stress at ss, −40 C, 1.9 V was 1.968 V, over the 1.95 V of the
       sampler_stress row (1.929 V at ff_hot). The boot capacitor's bottom plate fell to
       −77 mV at the start of hold, below the link devices held at avdd.
     - serious (crossing)
     - A 100 fF MIM from the bottom plate to avss (xbottom_load) keeps it within 17 mV of
       ground (doc/notes/sampler-stress-crossing.rst). A wider ground switch alone gave 1.960 V.
     - Sampling bench on a copy of the tree at the five crossings: 1.940 V worst, at
       ss_cold_hv, and sfdr 83.2 dB or more. The whole run: 1.929 V at ff_hot, sfdr
       86.33 dB tt, 92.91 ss_cold, 86.52 ss_hot, 81.70 ff_hot.
   * - P11
     - The Vref charge on the extracted array is 48 to 67 % above the MCS calculation for the
       codes converted in the measured window (stretch limit 20 %), against 3.5 to 6 % on the
       schematic array.
     - moderate (stretch row, gates nothing)
     - Redrawn (G4). The first drawn array's met2 lanes ran under other groups' plates, so each bottom
       plate couples to the others (1.33 pF from b8), and that coupling is charged from vref
       at every step. Shielded lanes, or lanes under their own group's plates, are the next
       step for the layout. The MSB step alone draws 1.72 times its calculated charge.
     - The whole run: 56.6 % tt (62.11 pC measured against 39.67 pC calculated over nine
       conversions), 48.1 ss_cold, 48.7 ss_hot, 66.9 ff_hot.
   * - P12
     - The same bottom-plate coupling slows the MSB group's settling: τ 3.84 ns at ss_cold on
       the extracted array, over the 3.6 ns budget of B4.
     - minor (the row holds)
     - None yet; as P11.
     - dacdrv row 0.146 LSB at ss_cold (limit 0.25), and 0.031 LSB at ss, −40 C, 1.9 V.
   * - P13
     - The row vref_charge compared nine particular conversions with the mean over all codes,
       170.2 C_u Vref², which is a different quantity.
     - moderate (stretch row)
     - tools/mcs_energy.tcl computes the charge of each code from the measured group
       capacitances and top-plate parasitic, and the conversion bench sums it over exactly the
       conversions whose switching lies in the window (conversions 1 to 9). Returning to vcm
       draws no vref charge in the calculation; the transistor run gives back 0.038 pC a
       conversion there, 0.6 % of a conversion's charge.
     - tests/test_mcs_energy.tcl (3-bit case by hand, 170.167 for 10 bits, scaling,
       complementary codes, malformed descriptions); row vref_charge in the whole run (P11).
   * - P14
     - The plan's unit mismatch, σ 0.93 %, is not the kit's: sw_mm_cmim / sqrt(w l) gives
       0.149 % for a 3 × 3 µm unit. The DNL and INL spread is then set by the extracted
       array's systematic errors, not by random mismatch: the groups' lanes couple to the top
       plate (group 4 +1 %, group 2 +2 %, the large groups +0.4 %), which gives −0.17 LSB of
       DNL at codes 63 and 64 and about 0.36 LSB of INL.
     - minor
     - None needed: both stay well inside their limits.
     - 1000 model draws (``make model-draws``, unit mismatch from the kit's formula on the
       nominal extracted capacitances at tt, 53 min on two jobs): DNL p50 0.174, p99 0.206,
       max 0.206 LSB; INL p50 0.363, p99 0.396, max 0.412 LSB, against 0.6 and 1.0. That run
       came before the model took the comparator's offset and memory and before the sampler's
       last change; it was repeated on the final model (G7, "Model draws on the final model").
       The 20 ngspice draws of the whole run, which draw the
       comparator too, gave DNL 0.173 to 0.205 LSB and INL 0.308 to 0.425 LSB, beyond that
       p99, so the 1000 draws understate the spread that the comparator adds.
   * - P15
     - The model's DNL comes from a ramp of 32 steps an LSB, so each code width is resolved
       to 1/32 LSB. That hides most of the random part (about 0.02 LSB for a group of 256
       units), and before the model took the comparator's offset and memory the 20 draws
       printed nearly the same DNL.
     - minor (for the check)
     - Not mended. A bisection of each transition would be exact at a similar cost.
     - tests/test_transitions.tcl; dnl row of a whole run before the model took its
       comparator offset, 0.17406 to 0.17427 LSB over 20 draws.
   * - P16
     - Agreement between the model and the transistor codes on the eleven inputs of the
       conversion bench was exactly at the 1 LSB limit at three corners while the model had no
       threshold memory. The pair at ±194.56 LSB gave 313 and 710 on transistors at tt and 314
       and 709 in the model.
     - moderate
     - The model takes its comparator offset and a memory term that follows the DAC's
       differential move, both from thresholds found by decisions of the whole core with its
       DAC held in three states (doc/model.rst). At tt the pair now matches. At ff_hot the term
       (full-state shift −0.567 LSB) moves that pair one code the other way, and at ss_cold
       and ss_hot the zero input, which lies within 0.03 LSB of a threshold, comes out one
       code apart.
     - The whole run: model_diff_lsb 0 tt, 1 ss_cold, 1 ss_hot, 1 ff_hot (row agreement, met).
   * - P17
     - In Icarus the controller pulses trk for one clock at the first clock edge while rst_n
       is still low from time zero: the synchroniser's flops start unknown, no falling edge of
       rst_n clears them, and the unknown state takes the default branch.
     - minor (simulation only)
     - None. In silicon the asynchronous clear holds the synchroniser at zero while rst_n is
       low. The ctrl_reset test counts unknown outputs only, so it does not flag it; the
       model's testbench ignores a trk pulse before reset is released.
     - Seen in the model bench's testbench; ctrl_reset 0 failures.
   * - P18
     - The controller's flow times the slow corner with the 1.60 V Liberty (the library has no
       1.7 V file) and uses the flow's one nominal RC extraction at both corners.
     - minor
     - The 1.60 V corner is slower than the specified 1.7 V supply, so it is the safe side.
       The RC corner is not varied.
     - ctrl_flow: 0 violations, setup slack 0.443 ns (slow), hold slack 0.104 ns (fast), 5 %
       derate, 72 s.
   * - P19
     - The comparator_memory bench reads the latch nodes at 0.3 V, and that readout disagrees
       with the decisions in a full DAC state. The model's threshold search, by decisions,
       finds a full-state shift of 0.408 LSB at tt (the bench: 0.388 LSB) but 0.567 LSB at
       ff_hot, where the bench prints 0.227 LSB from its readout.
     - moderate (for the check)
     - Mended in G5: the bench now finds its thresholds by decisions. Before that: the two runs
       are not the same case (the model's holds the DAC in a static
       state, the bench steps it through a run of decisions), so the bench's ff_hot figure is
       not shown wrong, but its readout is not checked against decisions either. The row is
       already missed and pending at tt.
     - Model bench, block runs of the whole run: memory_up_lsb 0.408 tt, 0.140 ss_cold, 0.113
       ss_hot, −0.567 ff_hot.
   * - P20
     - The model's threshold search stalled in 3 of 20 mismatch draws at tt ("no bracket
       after 8 tries"): inside a bracket it chased the secant of a latch readout that the kick
       biases, and the dnl and inl rows gave no value.
     - serious (for the check)
     - Inside a bracket each pair straddles its middle; 16 tries; decisions crossing by less
       than 0.12 LSB give the threshold at their mean (doc/notes/model-threshold-search.rst).
     - signoff sim of the model bench, 20 draws at tt: every draw ran, 26 to 36 s each; the
       whole run: 20 draws, 26.5 to 38.9 s each.
   * - P21
     - The datasheet said zero input gives 512; the first decision is its sign, so zero lies on
       the 511/512 transition.
     - minor (document)
     - Datasheet's output coding and dout row corrected.
     - extremes bench: zero inputs give 511 or 512 (F1).

Model, controller and planted faults
------------------------------------

The model (doc/model.rst) was run by its own bench at every corner and over 20 capacitor
mismatch draws at tt, in the whole run:

.. list-table::
   :header-rows: 1

   * - Corner
     - sndr_db
     - dnl_lsb
     - inl_lsb
     - alpha_pct
     - comparator noise (estimate from .noise)
     - agreement (model_diff_lsb)
   * - tt
     - 59.32
     - 0.174
     - 0.352
     - 2.49
     - 301 µV
     - 0
   * - ss_cold
     - 59.50
     - 0.143
     - 0.457
     - 2.06
     - 246 µV
     - 1
   * - ss_hot
     - 59.49
     - 0.144
     - 0.356
     - 2.12
     - 334 µV
     - 1
   * - ff_hot
     - 59.22
     - 0.205
     - 0.375
     - 2.92
     - 341 µV
     - 1

Over the 20 draws at tt the DNL was 0.173 to 0.205 LSB and the INL 0.308 to 0.425 LSB, and
the comparator offset that the block runs found ranged from −1.63 to +1.27 LSB over the draws
(within 0.0001 LSB at the nominal corners). That is the comparator's part of the offset row,
whose 30 draws of samplers and comparator give −3.99 to +3.52 LSB. The model's
α is the top plate's whole parasitic over the array (the comparator in reset, the off sampler
and the wire load included), and the sampler's gain of 0.989 to 0.993 comes on top; their
product, 1.0159 at tt, 1.0138 at ss_cold and ss_hot and 1.0183 at ff_hot, compares with the
transistor fits of 1.01665, 1.01404, 1.01404 and 1.01628. The 1000-draw distribution is in P14.

The controller's bench counted 0 failures over 2052 conversions (every code, three resets in
the middle of a conversion), its reset test 0 unknown outputs over 480 resets at every phase
and several offsets from the clock edge, and the stock flow routed it with 0 violations, setup
slack 0.443 ns at the slow corner and hold slack 0.104 ns at the fast one, with a 5 % derate.

The planted faults of the plan, each a patch that signoff applies to a copy, were all caught in
the whole run: fault 1 (one unit of group 128 wired to the dummy's lane) by the dnl row, 1.000 to
1.038 LSB over the 20 draws; fault 2 (the bootstrap capacitor's lower plate held at avss) by the sfdr
row, 51.3 dB at ss_cold; fault 3 (a unit of group 64 wired to group 32) by LVS in
signoff/sq_cdac.toml; fault 4 (the n side taking the p side's r and g) by ctrl_bench, 131323
failures.

Repairs from the review of the built specification
--------------------------------------------------

A review of the specification as built asked whether the converter still holds once its core
is drawn, and found the faults below in the project's checks and in the drawn array. Unless a
line says otherwise, "the CI run" is the whole .ci/run on a clean clone of the commit that
closes this work (HOME empty, 2026-12-25), whose ``signoff run`` of each configuration
simulates the drawn array and the drawn comparator from their extractions.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - G1
     - The test runner could not fail. In a copy of the tree with one deliberately failing
       probe, ``tclsh tests/all.tcl`` printed "175 passed, 3 failed" and exited 0, and .ci/run
       reads only that exit status (doc/notes/test-runner.rst).
     - serious (for the check)
     - The runner imports its failure-recording wrapper again after defining it, and counts
       any failure that reached no name as unlisted.
     - tests/test_runner.tcl runs a copy of the runner on tests/cases/runner_probe.tcl: exit 1
       naming the probe, exit 0 with the probe in misses.txt, exit 1 with another test listed
       instead. Before the fix a copy of the runner exited 0 on the probe.
   * - G2
     - On a clean clone with an empty HOME and no gnuplot, ``make test`` failed plots-11 and
       plots-12 ("gnuplot is not installed").
     - moderate
     - ``make test`` and ``make plots`` both depend on a ``gnuplot`` target that installs
       gnuplot-nox from Debian when it is absent.
     - Clean clone of d515b3f, HOME empty, gnuplot removed: ``make test`` installed it and gave
       180 passed, 0 failed.
   * - G3
     - The extracted array's substrate floated: an inner node untied_substrate, no port, held
       437 fF of plate-to-substrate capacitance (149 fF from b8, 75 fF from top) between the top
       and bottom plates.
     - serious
     - A p-tap ring on met1, 8 µm outside the array, on a new port avss, in the schematic too
       (``sq_cdac top b8 … b0 bd avss``) and in every instance.
     - ``signoff extract signoff/sq_cdac.toml sq_cdac``: every node of the extraction is a port.
       signoff/sq_cdac.toml ends SIGNOFF PASS in the CI run.
   * - G4
     - The met2 lanes ran under other groups' plates: b8 carried 1.33 pF to the other groups
       on its 5.5 pF, so the Vref charge was 48 to 67 % over the MCS figure and the MSB's τ
       3.84 ns at ss_cold (budget 3.6 ns).
     - serious
     - Budget written first (doc/notes/cdac-layout.rst): all parasitic on b8 and on b7 at most
       8 % of the group. Redrawn as half-columns of one group whose units chain plate to plate
       through their own met2 skirts, met1 lanes only in the mixed half-columns, buses above
       and below the array. New row cdac_bottom_parasitic (at most 8 %) in
       signoff/sq_cdac.toml, from benches/cdac_caps.sp.
     - cdac_caps (signoff run signoff/sq_cdac.toml): b8 5.00 % (277 fF) and b7 6.47 % at tt,
       4.28 and 5.54 % at ss_cold, 5.88 and 7.61 % at ff_hot; cdac_ratio 0.035, 0.030 and 0.042
       LSB; top-plate parasitic 75.4 fF. The row failed at 38.5 % on a copy with the old
       routing. dacdrv at ss_cold: τ 3.34 ns, residue 0.051 LSB. Vref charge, three recorded
       attempts: 19.88 % tt, 16.63 % ss_cold, 23.80 % ff_hot on the last (stretch row, pending
       at ff_hot). The array grew to 146.4 × 209.3 µm (G8).
   * - G5
     - comparator_memory read its thresholds from the latch nodes, unchecked against decisions
       (P19).
     - moderate (for the check)
     - Every threshold is found by deciding (doc/notes/comparator-memory-readout.rst): the sign
       decision over short runs after a high and after a low held in the latch, the four
       ten-decision runs by repeating the tenth decision with a forcing decision between.
       New bench end_scale and row end_scale_line (at most 1 LSB, every corner): six inputs
       placed from a line fitted in the same run on codes 2 to 4 and 1019 to 1021, after
       eight or nine equal decisions (doc/notes/end-scale-check.rst).
     - Schematic comparator, extracted array, signoff sim: the readout held within 0.06 LSB at
       tt, ss_cold, ff_hot and ss, −40 C, 1.9 V, and missed the previous decision's pull
       elsewhere (0.129 against 0.338 LSB at ss_hot; 0.01 against 0.42 after eight lows at ff,
       −40 C, 1.9 V). Against whole runs at tt the searches agreed within 0.05 LSB. A 5 fF
       probe that must shift two runs by 0.34 LSB shifted them by 0.36 and 0.39 LSB.
       end_scale: distance 0.000 at all four corners; a 60 fF probe gave 2.000 and failed.
       With both blocks drawn (signoff sim at each corner): comparator_memory 0.135 tt,
       0.217 ss_cold, 0.237 ss_hot, 0.170 ff_hot LSB, met at every locked corner, so its
       pending row was removed; missed at three crossings ("Crossings").
   * - G6
     - The model had not been compared with a whole-circuit sine.
     - moderate
     - benches/sine.tcl (``make sine``, outside CI, row sine_model_agreement in
       benches/sine.toml): 64 conversions of a −0.5 dBFS sine in bin 31, then the model with
       its noise off and this run's block runs on the same inputs. The bench fits the
       sampling instant from the transistor codes first, because the top plates track the
       input about 2.5 ns behind it: taken at trk's fall, the first run's inputs put the model
       1.57 dB off with codes 5 LSB apart.
     - ``make sine``, drawn array and comparator: tt transistors 62.33 dB, model 64.33 dB,
       missed by 2.0 dB; ff_hot 62.17 dB both, met. See "Whole-circuit sine" below.
   * - G7
     - The 1000 model draws had run before the model's comparator terms.
     - minor
     - Rerun on the final model, with the drawn array and comparator in its block runs.
     - See P14 and "Model draws on the final model" below.
   * - G8
     - The redrawn array is 146.4 × 209.3 µm (0.0306 mm²) against the plan's 0.017 mm² a side.
     - minor
     - None now: the buses above and below the array and the tap ring's clearance take the
       room. Two arrays, the decaps (0.029 mm²) and the comparator (0.0049 mm²) come to
       0.095 mm² of the macro's 0.12 mm², leaving 0.025 mm² for the samplers, the drivers,
       the clock buffer and the routed controller, which the drawing of the top level must
       show.
     - Magic's cell size of the drawn array.
   * - G9
     - In ``make crossings`` with both blocks drawn, the conversion bench at ss_hot_plow gave
       no value: a threshold run of the model's block runs read the NOR latch 3.3 ns after
       ``ck`` fell, while the latch, started balanced, settled 4.6 ns after it at −0.015 LSB
       (doc/notes/model-threshold-window.rst).
     - moderate (for the check)
     - The threshold runs stop at 10 ns and read the outputs 7.3 ns after ``ck`` has fallen.
     - model_params-27 (fails with the old 6 ns stop); the conversion bench rerun alone at
       ss_hot_plow, see "Crossings".
   * - G10
     - The first whole CI run with the comparator drawn (clean clone of e1289ef) missed the row
       agreement at ss_hot by 4 LSB: the model's sampler block run read the plates 30 ns after
       the sample, halfway through the rise of the drawn comparator's cancel node, which moves
       the held difference by about 0.7 % (doc/notes/model-sampler-read.rst). The drawn
       comparator's cancel rises 30.7 ns after en at ss_hot (22.6 ns on the schematic).
     - serious (for the check); moderate (the cancel delay)
     - The block run reads 38 ns after the sample, just before the first decision. No change
       to the comparator: its cancel reaches 90 % 3.7 ns before the first decision at ss_hot,
       a margin for the placement of the macro to keep.
     - model_params-28; conversion bench alone at ss_hot, see below; the CI run.
   * - G11
     - In the same run 2 of 20 mismatch draws at tt gave no DNL or INL: the model's
       comparator integration run stopped on "Timestep too small" (draw 3) or crawled until
       the bench's time ran out (draw 19).
     - serious (for the check)
     - That run uses the gear method. Where the trapezoidal rule ran, gear gave the same
       integration and decision times within 0.05 %; both draws then ran in under 2 s.
     - model_params-29; model bench, 20 draws at tt, see below; the CI run.

The CI run
----------

The first whole CI run with the comparator drawn (clean clone of e1289ef) failed on agreement
at ss_hot and on two lost mismatch draws (G10, G11). After their fixes the CI run on a clean
clone of c3b495a (HOME empty, 2026-12-25) passed: ``make test`` 202 passed, 0 failed, and
SIGNOFF PASS on signoff/sq_cdac.toml, signoff/sq_comparator.toml and signoff/squall.toml,
every row met at every corner with the array and the comparator extracted. Its figures are in
doc/datasheet_rows.rst; the closest to their limits are comparator_cin 249.9 fF at ff_hot
(250), comparator_systematic_offset 0.097 LSB at ff_hot (0.1), comparator_decision 4.879 ns
at ss_cold (5), comparator_memory 0.237 LSB at ss_hot (0.25) and agreement 1 LSB at tt and
ss_hot (1). The stretch row vref_charge gave 19.61 % tt, 16.81 % ss_cold, 16.95 % ss_hot and
23.25 % ff_hot. The whole run took 30 min 5 s, against 30 minutes. Three helpers' simulations
of the next blocks shared the machine for about its first 15 minutes; the spec check of
squall.toml took 1175 s there, against 977 s in the first run, when they were only drawing.
The planted faults took 467 s, almost all of it the DAC array fault's rebuild and 20 model
draws.

Whole-circuit sine
------------------

``make sine`` (``signoff sim benches/sine.toml sine --corner tt,ff_hot -j 2``, 2026-12-25,
drawn array and comparator, other blocks schematic, about 40 minutes a corner) converts a
coherent −0.5 dBFS sine in bin 31 of 64 conversions through the whole macro with its
controller, then runs the model with its noise off, fed by block runs at the same corner, on
the inputs held at the fitted sampling instant.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14 16 16

   * - Corner
     - Transistors (dB)
     - Model (dB)
     - Ideal 10-bit (dB)
     - SFDR (dB)
     - Codes apart
     - Sampling instant
   * - tt
     - 62.33
     - 64.33
     - 61.11
     - 72.3
     - 7 of 64, by 1
     - 2.9 ns before trk falls
   * - ff_hot
     - 62.17
     - 62.17
     - 61.11
     - 70.5
     - none
     - 2.3 ns before trk falls

At ff_hot the model gives every code that the transistors give. At tt it is 2.0 dB off, against
1 dB, although no code is more than one apart: the transistors' line lies 0.08 LSB lower than
the model's (offsets −0.578 and −0.500 LSB, gains 1.0174 and 1.0175), and that moves seven
codes that sit on a transition. A 64-point record near the quantisation limit is that
sensitive: an ideal quantiser on the same tt inputs gives 60.4 to 63.4 dB (median 61.8) as its
gain goes from 1.000 to 1.030 and its offset from −0.5 to +0.25 LSB, 124 records computed from
the run's sine_codes.txt with tools/spectrum.tcl. The row stays a listed miss in
signoff/pending (sine_model_agreement_tt). A longer record (256 conversions, about 2.5 hours a
corner) would judge it better and was not run.

The ff_hot shortfall of 1.5 dB against an ideal quantiser, seen before both blocks were drawn
(60.0 against 61.5 dB), is not in this run: the transistors now give 62.17 dB against the
ideal's 61.11 on the same inputs. Nothing in the circuit costs it. The spread above shows that
a 64-point record's quantisation pattern, set by the converter's gain (1.0198 at ff_hot) and
offset, moves the figure by ±1.5 dB, and the model, which holds no noise and the same gain and
offset, reproduces the ff_hot record exactly.

Model draws on the final model
------------------------------

``make model-draws DRAW_JOBS=3`` (2026-12-25) ran the model bench once at tt with no mismatch,
through signoff with the drawn array and comparator, and then 1000 capacitor-mismatch draws of
the model on those nominal block runs, with the kit's unit σ of 0.149 %, in 33 minutes on three
jobs. The model now holds the comparator's offset and memory terms and the sampler's last
change.

.. table:: 1000 draws, peak over the ramp (LSB)

   =====  ======  ======  ======  ==========  ===========
   Row    p50     p99     Max     Limit       Over limit
   =====  ======  ======  ======  ==========  ===========
   DNL    0.049   0.081   0.110   0.6         0
   INL    0.185   0.231   0.249   1.0         0
   =====  ======  ======  ======  ==========  ===========

Against the first 1000 draws (P14: DNL p99 0.206, INL p99 0.396) both fell. The redrawn
array's groups lie within 0.035 LSB of their nominal weights (cdac_caps at tt), where the first
array's lanes had raised group 4 by 1 % and group 2 by 2 % through their coupling to the top
plate. The
nominal run gave DNL 0.049 LSB and INL 0.185 LSB, α 2.60 % and SNDR 60.47 dB at tt.

The comparator drawn
--------------------

layout/sq_comparator.tcl draws the comparator from the kit's device generators
(doc/notes/comparator-layout.rst). Its coupling budget was written down before drawing: each
shared switching net onto inp less onto inn at most 0.5 fF, the extracted input capacitance at
most 250 fF (row comparator_cin), and no floating node. signoff/sq_comparator.toml judges it
alone (DRC in Magic and KLayout, LVS, capacitance extraction, and the row
comparator_systematic_offset, at most 0.1 LSB either way at every corner), and squall.toml
gives it its layout key, so every bench simulates it from its extraction with the extracted
array. The first draws failed as below; the figures are ``signoff sim`` and ``signoff run`` of
2026-12-25 on the extracted comparator.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - C1
     - The first draw had a systematic offset of −0.80 LSB at tt: single tracks of the drain
       and latch nets ran beside switching nets, and the drainp vertical beside the enl
       vertical (3 fF).
     - serious
     - Mirrored track pairs, crossing tracks between shields, mirrored shared verticals, equal
       drain stubs; the centre logic's order chosen by the offset bench (cancel driver on the
       left gave −0.15 LSB at ff_hot, on the right +0.097 LSB).
     - comparator_systematic_offset: 0.066 tt, 0.034 ss_cold, 0.062 ss_hot, 0.097 ff_hot
       (limit 0.1). About 4 LSB moves with each fF of imbalance between the drains, so any
       edit needs the row rerun.
   * - C2
     - The first drawn comparator's input capacitance was 256.8 fF at ff_hot (row
       comparator_cin, at most 250 fF; the schematic gave 238 fF).
     - serious
     - Top pair row turned over so that both input tracks share one channel, narrow input
       tracks, pair and kick devices contacted over half their width, verticals over the gaps
       between guard rings instead of over gates. Wiring on inp and inn: 10.7 and 11.4 fF.
     - comparator bench at all four corners: worst 249.9 fF at ff_hot. Met with 0.1 fF to
       spare; at ff_hot with an input common mode of 0.55 V, which the row does not judge, it
       reads 250.2 fF.
   * - C3
     - An intermediate draw decided in 5.07 ns at ss_cold with an input common mode of 0.65 V
       (row comparator_decision, at most 5 ns; the schematic gave 2.06 ns), from 33 to 38 fF of
       wiring on the drain and latch nodes.
     - moderate
     - Latch, set and output verticals spread apart, cancel moved away from the drain and
       latch verticals.
     - comparator bench: worst 4.88 ns at ss_cold, cm 0.65 V. Met with 0.12 ns to spare; the
       decision path's wiring is the first thing to shorten when the macro is placed.
   * - C4
     - The offset bench started every trial with the output latch low (an .ic), so it gave
       the threshold after a low only, while the latch's previous decision pulls the threshold
       (comparator_memory finds up to 0.2 LSB at the cold 1.9 V crossing).
     - minor (for the check)
     - The bench searches after a low and after a high set by a pulse into the latch while
       en is low, checks that the latch held it, and takes the mean; half the difference is
       printed as previous_pull_lsb.
     - signoff sim, tt: 0.0665 and 0.0667 LSB, mean 0.0666. With the pulse removed in a copy,
       the run stopped with "the latch did not hold the previous decision 0".

The samplers, drivers and clock buffer drawn
--------------------------------------------

layout/sq_bootstrap.tcl, layout/sq_dacdrv.tcl and layout/sq_clkbuf.tcl draw the remaining
leaf blocks from the kit's device generators (doc/notes/sampler-layout.rst,
dacdrv-layout.rst and clkbuf-layout.rst, each with its budget written before drawing). The
driver, a parameterised subcircuit until now, became one cell a size from
tools/gen_dacdrv.tcl (sq_dacdrv2 serves groups 2 and 1, whose widths are all the 0.42 µm
minimum), so that LVS can match each layout. Each block has its own configuration of kind
analog: signoff/sq_bootstrap.toml (row sampler_gate_stress, at most 1.95 V, benches/
bootstrap_stress.sp), signoff/sq_dacdrv.toml (row dacdrv_msb_residue, at most 0.25 LSB 25 ns
after the edge, benches/dacdrv_msb.sp) and signoff/sq_clkbuf.toml (rows clkbuf_duty, at most
2 %, and clkbuf_edge, at most 0.3 ns, benches/clkbuf.sp; two rows, because one figure would
hide both limits). squall.toml gives every leaf its layout key. The figures below are
``signoff run`` of each block's configuration and ``signoff sim`` of squall.toml benches on
2026-12-25; the whole CI run follows the table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - S1
     - The sampler's first draw put 42.3 fF of wiring on ``sense`` against the divider's
       19.8 and 13 fF, which would cut the divider from about 0.55 to 0.32 and move ``late``.
     - serious
     - The sense detector sits under the divider capacitors and sense runs down the
       capacitor's tab: 15.7 fF, a ratio near 0.45.
     - sampler_gate_stress (extracted, schematic in brackets): 1.923 V tt (1.892), 1.767
       ss_cold (1.773), 1.765 ss_hot (1.762), 1.942 ff_hot (2.068). squall benches with the
       sampler drawn: sampling stress 1.846 / 1.811 / 1.939 V and SFDR 85.33 / 96.29 /
       79.44 dB at tt / ss_cold / ff_hot; sampler_ron 65.2 Ω and droop 0.0070 LSB at ss_hot.
   * - S2
     - With trk from a buf_4, as the controller's output stage drives it in the macro, the trk
       edge kicks ``hold`` past the rails: the trk inverter sees 2.013 to 2.068 V on the
       schematic at 1.9 V and every process, and 1.984 V tt, 2.026 V ss_cold and 2.015 V
       ss_hot on the drawn sampler at 1.9 V. The sampling bench, whose trk comes through
       50 Ω, understates it.
     - serious (at 1.9 V outside the locked corners)
     - None yet: the hold inverter's edge needs a load or a series device against the kick,
       in schematic and layout. Met at the four locked corners.
     - bootstrap_stress with ``--at vdd=1.9``. Open under sampler_stress_1v9.
   * - S3
     - Removing the bottom plate's load (xbottom_load), the planted case first chosen, gave at
       most 1.9488 V at the locked corners and was not caught.
     - minor (for the check)
     - The planted case is the link PMOS drawn 4 µm wide at L 0.15 µm (faster gate rise) in a
       copy of schematic and layout.
     - Caught at ff_hot, 1.967 V against 1.942 V, a margin of 25 mV.
   * - S4
     - SFDR at ff_hot fell from 81.74 dB (schematic sampler) to 79.44 dB with the sampler
       drawn, under the project's goal of 80 dB (the row is 66 dB).
     - minor
     - None: the cause of the 2.3 dB was not found. Shortening the gate net (32.5 to
       25.7 fF) gave 79.28 dB and raised the stress to 1.972 V, so it was reverted.
     - sampling bench at ff_hot. See the CI run for the figure with every block drawn.
   * - D1
     - The drivers' inner gate nets carry 195 fF of wiring in the MSB cell and 90 fF in the
       smallest, so the break-before-make gaps grew (0.78 and 0.41 ns against 0.24 and
       0.17 ns at ss_cold) and the drive energy tripled (0.39 against 0.13 pJ); power at tt
       rose from 38.6 to 43.7 µW.
     - minor
     - None: the gaps only lengthen the vcm-to-vref handover, and settling holds.
     - dacdrv at ss_cold: residue 0.0470 LSB, τ 3.33 ns (schematic 0.0514, 3.34 ns).
       dacdrv_msb_residue: 0.00111 tt, 0.0144 ss_cold, 0.00209 ss_hot, 0.00021 ff_hot LSB.
   * - D2
     - b7's driver puts 22.3 fF on its bottom plate against a budget of 4 fF (what the array
       leaves under 8 % at ff_hot, less the 5 fF bus estimate): b7 comes to 8.8 % at ff_hot.
       About 8.5 fF is the devices' own contacts, so no drawn driver meets 4 fF. b8's driver
       puts 39.6 fF on b8 against 40 fF.
     - moderate
     - Narrow tracks gave 19.1 fF, still over, and took the ground path over its resistance
       budget, so the wide tracks stay.
     - Open under budget_b7_driver. The Vref charge at tt rose to 20.99 % (stretch row).
   * - D3
     - The first draw's MSB ground path was about 9.5 Ω (4.5 % of the switch's on-resistance,
       budget 2 %).
     - moderate
     - NMOS switches as fingers of at most 1.25 µm with more vias: 4.2 Ω (2.0 %), estimated
       from the geometry since the extraction is capacitance only.
     - Hand estimate from the drawn geometry; vref path 3.9 Ω, vcm 7.5 Ω.
   * - K1
     - The clock buffer's own wiring on ck is 12.5 fF against its budget of 10 fF, 6.3 fF of it
       on the PMOS side from the output drain stripes beside their avdd sources.
     - minor
     - None: a multi-finger output PMOS sharing its drain stripes would cut it.
     - clkbuf_duty 0.042 / 0.170 / 0.062 / 0.026 % and clkbuf_edge 0.052 / 0.061 / 0.065 /
       0.049 ns at tt / ss_cold / ss_hot / ff_hot. Open under budget_ck_wiring.
   * - K2
     - The planted case first chosen, the output PMOS at a third of its width, did not fail
       (0.137 ns, 0.124 %), because ck sees about 50 fF in the macro against the 200 fF the
       stage was sized for.
     - minor (for the check)
     - The planted case is the output PMOS at 1.8 µm (a tenth) in schematic and layout.
     - Caught by clkbuf_edge at three corners (0.421 ns at ss_cold; 0.273 ns at ff_hot).
   * - R1
     - With every leaf block drawn, the CI run on a clean clone of 28d4f1a missed
       comparator_memory at ss_hot (0.281 LSB) and ff_hot (0.268 LSB), limit 0.25; tt 0.171,
       ss_cold 0.184. With only the array and the comparator drawn it gave 0.237 and 0.170.
     - serious
     - None yet. At ss_hot, copies of squall.toml gave 0.234 LSB with the drivers as
       schematics and 0.258 LSB with the sampler and clock buffer as schematics, so the drawn
       drivers (D1: slower switching through their gate wiring) add most of the rise to a
       full-run shift that was 0.237 before; how was not traced. The earlier three
       attempts were on the schematic comparator (doc/notes/comparator-memory.rst); none has
       been made on the drawn core.
     - comparator_memory, signoff sim at ss_hot. Open under squall:spec:comparator_memory.
   * - R2
     - In the same CI run the planted fault bootstrap_bottom_held failed to fail: its patch
       changed the sampler's schematic, and the benches now simulate the drawn sampler.
     - serious (for the check)
     - The patch changes layout/sq_bootstrap.tcl too (the ground device's gate on avdd) and
       the fault rebuilds the layout.
     - sampling bench on a patched copy: sfdr 52.4 dB at ss_cold and 54.2 dB at ff_hot
       (row 66 dB), so the fault fails spec:sfdr; the CI run.

The CI run with every leaf block drawn
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The CI run on a clean clone of 28d4f1a failed on R1 and R2. After R2's fix and with R1 listed
as pending, the CI run on a clean clone of c1ac776 (HOME empty, idle machine, 2026-12-25)
passed: ``make test`` 210 passed, 0 failed; SIGNOFF PASS on the five block configurations
and SIGNOFF OPEN on squall.toml, whose one failed row is comparator_memory (0.171 tt, 0.184
ss_cold, 0.281 ss_hot, 0.268 ff_hot LSB). Every other row was met at every corner: conversion
0.491 LSB at worst, offset −2.84 to +3.24 LSB, DNL 0.110 and INL 0.318 LSB, SNDR 60.15 dB at
worst, SFDR 79.44 dB at ff_hot, power 47.2 µW, agreement 1 LSB, sampler_stress 1.939 V,
comparator_cin 249.9 fF, dacdrv_residue 0.047 LSB. The stretch row vref_charge gave 21.1 %
tt, 17.8 % ss_cold, 18.3 % ss_hot and 25.0 % ff_hot. The planted faults all failed their
rows. The run took 30 min 34 s, over the 30 minutes of CI: the blocks' configurations 231 s,
squall's spec check 1125 s (conversion 388 to 436 s a corner, end_scale 406 to 492 s,
comparator_memory 308 to 331 s) and its faults 469 s. The CI run on a clean clone of eb6ec3a
(the drawing helpers shared, the same cells) gave the same figures and verdicts in 28 min 53 s
(spec check 1017 s, faults 466 s). Open under ci_wall_time, since the margin is under a minute.

Crossings
---------

``make crossings`` runs the block benches outside CI at five crossings that the
specification's ranges allow, with the corners defined in benches/crossings.toml, and the MSB
threshold check at ss_hot. The run below (2026-12-25, three jobs, 31 minutes) simulated the
drawn and extracted array and comparator; the samplers, drivers and clock buffer are
schematics. The comparator columns give the worst of the three input common modes (0.55, 0.6
and 0.65 V); the row comparator_cin judges the runs at 0.6 V.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 11 12 14 9 12

   * - Crossing
     - sampling: stress_v, sfdr_db
     - comparator: decision_ns, cin_ff
     - comparator_memory (LSB)
     - dacdrv: residue_lsb, tau_ns
     - conversion: code_err_lsb, vref_charge_err_pct
     - end_scale (LSB)
     - Result
   * - ss_cold_hv (ss, −40 C, 1.9 V)
     - 1.940, 89.6
     - 3.11, 249.9 (250.5 at 0.55 V)
     - 0.052
     - 0.008, 2.77
     - 0.427, 16.8 %
     - 0
     - met
   * - ff_hot_lv (ff, 85 C, 1.7 V)
     - 1.727, 83.5
     - 2.75, 248.2 (248.7 at 0.55 V)
     - 0.388
     - 0.0001, 1.87
     - 0.455, 23.0 %
     - 0
     - memory missed
   * - ff_cold_hv (ff, −40 C, 1.9 V)
     - 1.930, 84.9
     - 2.19, 252.1 (252.4 at 0.55 V)
     - 0.277
     - 0.0003, 2.11
     - 0.455, 22.5 %
     - 0
     - cin and memory missed
   * - ss_hot_plow (ss, 85 C, 1.7 V, res and cap low)
     - 1.728, 85.5
     - 3.92, 244.2 (245.5 at 0.55 V)
     - 0.239
     - 0.005, 2.66
     - 0.382, 22.9 % (rerun, below)
     - 0
     - model agreement missed
   * - ff_hot_phigh (ff, 85 C, 1.9 V, res and cap high)
     - 1.927, 83.2
     - 2.23, 249.8 (250.1 at 0.55 V)
     - 0.361
     - 0.0004, 2.19
     - 0.382, 17.1 %
     - 0
     - memory missed

Every comparator run held its value through reset (hold failures 0), and the conversions' codes
agreed with the model's within one LSB (model_diff_lsb 0, and 1 at ff_cold_hv). The sampler's
stress stayed under 1.95 V at every crossing (1.940 V at ss_cold_hv), so the sampler row that
an earlier run missed at that crossing is met. The misses:

- comparator_cin at ff_cold_hv: 252.1 fF against 250 fF. The drawn comparator meets the row
  at the four locked corners with 0.1 fF to spare at ff_hot (C2); cold and 1.9 V adds about
  2 fF of gate capacitance. Open under crossing_comparator_cin in signoff/pending; it needs
  the input wiring shortened when the macro is placed, or a smaller kick-cancel device.
- comparator_memory at ff_hot_lv, ff_cold_hv and ff_hot_phigh: 0.388, 0.277 and 0.361 LSB
  (limit 0.25). At ff_hot_lv and ff_cold_hv the worst is a full run (nine equal decisions);
  at ff_hot_phigh it is the run after a low and eight highs (−0.361 LSB, and −0.319 after a
  high and eight lows), with the sign decision's own threshold 0.254 LSB from zero. With the
  schematic comparator and the latch readout (before G5) the two 1.9 V crossings gave 1.398
  and 2.231 LSB and ff_hot_lv 0.171. Open under crossing_comparator_memory.
- The conversion at ss_hot_plow first gave no value: its transistor run finished, but a
  threshold run of the model's block runs read the NOR latch before it had settled
  (doc/notes/model-threshold-window.rst). After the fix the bench ran alone at that crossing
  (``signoff sim benches/crossings.toml conversion --corner ss_hot_plow``, 2026-12-25): code
  error 0.382 LSB, power 34.0 µW and Vref charge 22.9 % over the MCS figure, but the model
  missed the transistors by up to 5 LSB (row agreement, at most 1 LSB): the model's codes span
  10 to 1012 where the transistors' span 15 to 1008, a gain 0.9 % higher. The model's sampler
  block run at that crossing gives a held-plate gain of 0.9995, against 0.990 to 0.992 at the
  other four crossings, while the transistors' fitted gain (1.0211) is the same as at
  ff_hot_lv (1.0208), where the model agreed. A scratch run of the sampler block alone showed
  the plates held 2.2 mV below their inputs on both sides, an injection that does not depend
  on the level. Why the whole conversion samples with about 1 % less gain than that block run
  at this crossing only was not found. Open under crossing_model_agreement.

The MSB threshold check at ss_hot (``make crossings``, extracted array, schematic comparator
with kick cancellation, 7 min 6 s) fitted gain 1.0147 and placed its inputs at −252.79,
+251.79, −251.79, +252.79 and −252.79 LSB. They gave 255, 767, 256, 768 and 255, every code as
expected (msb_code_misses 0, row msb_threshold_misses met). With both blocks drawn it gave 0
misses at gain 1.0156 (2026-12-25).

Crossings with every leaf block drawn
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The same block benches ran again once the samplers, drivers and clock buffer were drawn
(``signoff sim benches/crossings.toml sampling comparator comparator_memory dacdrv conversion
end_scale`` at the five crossings, three jobs, 2026-12-25, 37 minutes), so that every leaf
block was simulated from its extraction.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 11 12 16 9 10

   * - Crossing
     - sampling: stress_v, sfdr_db
     - comparator: decision_ns, cin_ff
     - comparator_memory (LSB)
     - dacdrv: residue_lsb, tau_ns
     - conversion: code_err_lsb, agreement, vref_charge_err_pct, power_uw
     - end_scale (LSB)
     - Result
   * - ss_cold_hv
     - 1.961, 89.5
     - 3.11, 249.9
     - 0.098
     - 0.008, 2.77
     - 0.427, 1, 17.6 %, 49.8
     - 0
     - stress missed
   * - ff_hot_lv
     - 1.738, 82.0
     - 2.75, 248.1
     - 0.275
     - 0.0001, 1.94
     - 0.455, 1, 24.9 %, 47.6
     - 0
     - memory missed
   * - ff_cold_hv
     - 1.944, 85.5
     - 2.19, 252.1
     - 0.684
     - 0.0003, 2.09
     - 0.427, 1, 23.8 %, 51.0
     - 0
     - cin and memory missed
   * - ss_hot_plow
     - 1.747, 84.9
     - 3.93, 244.2
     - 0.289
     - 0.006, 2.69
     - 0.455, 0, 24.8 %, 41.6
     - 0
     - memory missed
   * - ff_hot_phigh
     - 1.943, 80.2
     - 2.23, 249.8
     - 0.242
     - 0.0006, 2.23
     - 0.382, 1, 18.4 %, 64.1
     - 0
     - met

The model now agrees with the transistors within 1 LSB at every crossing, ss_hot_plow included
(G10), so crossing_model_agreement was removed from signoff/pending. The misses:

- sampler_stress at ss_cold_hv: 1.961 V against 1.95 V in the sampling bench (1.940 V with the
  schematic sampler), the trk inverter's kick of S2. Open under sampler_stress_1v9.
- comparator_cin at ff_cold_hv: 252.1 fF, as before. Open under crossing_comparator_cin.
- comparator_memory at ff_hot_lv (0.275, full run), ss_hot_plow (0.289, full run) and
  ff_cold_hv (0.684 LSB, the full run after highs). At ff_cold_hv the sign decision's own
  threshold sits 0.417 LSB from zero, against 0.04 at the same crossing before the drivers
  were drawn; that shift was not traced. Open under crossing_comparator_memory.

Offset at the extreme corners
-----------------------------

``make offset-corners`` runs the offset bench over 30 fixed-seed draws at ss_cold and ff_hot,
outside CI. With the drawn and extracted comparator and array (2026-12-25, four jobs, about
2 minutes a corner, 13.4 to 18.0 s a draw), each draw's offset being the mean of the searches
after a low and after a high held in the latch (C4):

.. table:: Offset over 30 draws, drawn comparator and array

   ========  =================  ============  ====================  ========
   Corner    Draws (LSB)        σ             Mean ± 3σ (LSB)       Limit
   ========  =================  ============  ====================  ========
   ss_cold   −2.48 to +1.70     2.54 mV       −3.40 to +3.10        ±6 LSB
   ff_hot    −2.91 to +2.61     2.76 mV       −3.69 to +3.38        ±6 LSB
   ========  =================  ============  ====================  ========

Met at both corners. With the schematic comparator the same draws gave −3.79 to +3.28 LSB
(ss_cold) and −3.93 to +3.37 LSB (ff_hot) as mean ± 3σ, searched after a low only.

Bench wall times
----------------

Against the B5 budget. The first three columns are from whole CI runs on clean clones
(``.ci/run``, eight parallel jobs, empty HOME, 2026-12-24) of the schematic array: the first on
commit 8edd068, the second on 34fcd6f, the third on 238b05e. The last column is from the whole
run of 2026-12-25 (five jobs, extracted array, kick-cancelling comparator). Each time is from
a run folder's first file to its last.

.. list-table::
   :header-rows: 1
   :widths: 22 10 17 17 17 17

   * - Bench
     - Budget
     - First run
     - Second run
     - Third run
     - Whole run, 2026-12-25
   * - conversion, a corner
     - 8 min
     - 344 to 369 s
     - 350 to 403 s
     - 474 to 503 s
     - 358 to 399 s
   * - offset, a draw
     - 20 s
     - 22 to 27 s
     - 11.7 to 17.6 s
     - 14.1 to 19.5 s
     - 12 to 22 s (over budget in some draws)
   * - sampling, a corner
     - 2 min
     - 30 to 41 s
     - 34 to 40 s
     - 44 to 51 s
     - 35 to 42 s
   * - comparator, a corner and input common mode
     - 2 min
     - 7 to 10 s
     - 8 to 12 s
     - 9 to 15 s
     - 9 to 11 s
   * - dacdrv, a corner
     - 2 min
     - 12 to 13 s
     - 10 to 14 s
     - 11 to 17 s
     - 10 to 14 s
   * - sampler, a corner
     - 2 min
     - --
     - --
     - --
     - 3 to 4 s
   * - comparator_memory, a corner
     - 2 min
     - --
     - --
     - --
     - 153 to 168 s (over budget)
   * - extremes, a corner (whole circuit)
     - 8 min
     - --
     - --
     - --
     - 175 to 211 s
   * - signoff run signoff/squall.toml
     - --
     - --
     - --
     - --
     - 14 min 22 s (user 63 min 52 s)
   * - whole CI (.ci/run)
     - 30 min
     - 6 min 50 s
     - 7 min 21 s
     - 8 min 57 s
     - not run on this tree before the commit

The CI run of c3b495a (both blocks drawn, eight jobs, helpers' runs on the machine for its
first half) took: conversion 503 to 546 s a corner (its limit is 600 s), comparator_memory 251 to 319 s,
extremes 164 to 190 s, end_scale 323 to 354 s, model 55 to 64 s a draw and offset 16 to 19 s a
draw; the spec check 1175 s and the faults 467 s, 30 min 5 s in all. The conversion bench is
within 10 % of its limit, so the next drawn blocks must be run against it first.

comparator_memory goes over the 2-minute budget of a block bench. It needs ten decisions a run
at a 0.2 ns step and six runs a corner; fewer runs would drop a DAC state. It stays open.

The whole run of the commit that adds the model (six jobs, 2026-12-25) took 16 min 23 s. Its
bench times: conversion 268 to 283 s a corner (now with the model's block runs and the model on
its eleven inputs), model 26.5 to 38.9 s a draw against the 30 s budget (over it in some
draws, since the threshold search took 14 to 32 decisions), offset 11.2 to 12.9 s a draw,
comparator_memory 117 to 123 s, extremes 113 to 118 s, ctrl_flow 72 s, ctrl_bench 1.4 s and
ctrl_reset 0.2 s. Its planted faults took 321 s.

The three CI runs of 629e1a5 (every leaf block drawn, eight jobs, 2026-12-26) failed on
time-outs alone, on a machine that ran the benches about 2.5 times slower than the day before:
conversion had not finished after 10 minutes at one, four and four corners, end_scale at two,
four and four, and comparator_memory after 8 minutes at none, two and four. In the second,
extremes took 275 to 317 s a corner and model 77 to 108 s a run, and the runs took 40 min 24 s,
45 min 54 s and 47 min 9 s. Alone, conversion took 16 min 12 s at ss_cold with the same figures
as on 2026-12-25. The time-outs are now 30 minutes for conversion and end_scale and 20 for
comparator_memory and extremes (doc/notes/conversion-bench-time.rst, "Time-outs"). With them,
the CI run on a clean clone of 48cdf11 (eight jobs, 2026-12-26) passed in 56 min 50 s: the
build, the tests and the blocks' configurations took about 5 minutes, squall's spec check 2429 s
(conversion 1078 to 1130 s a corner, end_scale 843 to 871 s, comparator_memory 640 to 702 s,
extremes 433 to 470 s) and its faults 669 s, and every figure equalled the day before's. The
budgets above are missed on such a machine, and ci_wall_time stays open.
