Design review
=============

The plan was reviewed before any circuit existed, a second reading of it added three cases on the
test inputs and the loop timing, the first landing was then reviewed together with the revised
plan, the landing that completed the specification was reviewed with the plan's third revision
(sampling network, drawn front end, CPU time), and the landing of the CPU work was reviewed with the
plan's fourth revision (the model's top plate, the cost of CI). Each failing case below is kept with its severity, the fix that the design carries, and the
test or run that covers it. Where no test covers a case yet, the line says so and names the row of
``signoff/pending`` that holds it open.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The top plate carries about 250 fF once end-dummy rows, switch with dummies, comparator
       and comb are counted, so attenuation falls to 0.60 to 0.62 at a unary ratio of 0.8 and
       full scale to 1.75 to 1.86 V.
     - breaks full_scale
     - Unary ratio of at least 0.85, a 40 fF top-plate table, and an estimate netlist that
       carries every term. ``design/gen_cdac.py`` prints the estimated attenuation and fails
       below 0.63 at ss_cold.
     - ``cdac`` bench at every corner on the extracted array (row full_scale), and
       ``cdac_array`` in ``signoff/boule_cdac.toml`` on the drawn core alone. The low- and
       high-capacitance extractions of the crossings are not run yet.
   * - 2
     - The switch charge at turn-off depends on the input, a 2% gain error with 0.4 to 1.3 LSB
       of curvature, so a model scaled by the stepped CDAC misses the transistor codes by about
       10 LSB at the ends.
     - breaks model_agreement
     - The model takes the held samples of the sampling network at each corner: the near-Nyquist
       record for SNDR and the slow ramp as its static transfer for DNL. In adc_dc it takes the
       held top plates of the same conversions. Sampling nonlinearity budget 0.5 LSB after
       endpoint fit.
     - ``adc_dc`` row model_agreement at every corner, and ``model`` rows dnl and sndr, which
       run the model on the transistor records.
   * - 3
     - Both StrongARM outputs fall together towards vdda/2 during evaluation. A NAND-type
       detector reads that as a decision when the residue is small.
     - breaks converts
     - Ready is the XOR of the two StrongARM outputs after their inverters.
     - ``comparator`` bench case with a 0.05 LSB residue, row ``comparator_residue`` of the
       project's own configuration, at every corner.
   * - 4
     - The 512 reset acted only on the rising sample edge, so a late ready during tracking
       stepped the register, and the first conversion after reset started from an unknown
       code.
     - risk to converts and ripple_hold
     - The register is held at 512 while sample is high or rst_n is low. Ready is ignored and
       the clock request is low while conv is low. Benches discard the first conversion.
     - Icarus test with a ready after sample has risen (``tests/test_control.py``).
       ``adc_ripple`` and ``adc_dc`` discard their first conversion.
   * - 5
     - The loop delay sat on vdda and the register on vddd. At ss, -20 C, vdda 1.98 V and
       vddd 1.62 V the delay is fastest while the register is slowest.
     - breaks converts and conversion_time
     - The clock stage is a replica of the gating gate, clock tree, register, force mux, port
       cell and a VREF driver with a finger load, all on vddd but the driver. Bridge delays are
       taken per corner from the routed control's timing (finding S3).
     - ``adc_dc`` at every corner. The split-supply crossings of the comparator bench are
       recorded in ``doc/crossings.md``. The whole converter at split supplies has not been
       run yet (pending row ``crossings``).
   * - 6
     - The locked corners leave out sf and fs, where PMOS-only paths and the metastable level
       are worst.
     - risk to converts and conversion_time
     - Comparator, CDAC and sampling benches run at sf and fs at both temperature ends in the
       crossings run.
     - ``make crossings``, recorded in ``doc/crossings.md``.
   * - 7
     - The weights bench had no LSB of its own, and scaling by the CDAC alone left out 6% of
       the top plate. The default reltol cannot resolve 0.25 LSB.
     - risk to test_pin_weights
     - The bench also searches the span codes 32 and 992 and divides by the measured span. It
       runs at reltol 1e-5 with tightened vntol and chgtol.
     - ``weights`` bench, compared with the weights of the estimate netlist, which are known
       exactly. Python known-answer cases in ``tests/test_weights.py``.
   * - 8
     - CI time: a whole-converter conversion may cost 11 to 70 CPU s, and the plan's sum was
       nearer 100 CPU minutes.
     - breaks the 30-minute aim
     - ``adc_dc`` is the one bench that runs the sixteen transistor inputs. Faults aim at short
       benches.
     - CPU time per conversion, CPU time per bench and CI time are recorded in the README.
   * - 9
     - A 20 pF VREF decap behind 5 ohm and 2 nH leaves 0.32 LSB of droop after the worst
       trial.
     - breaks vref_droop
     - At least 50 pF of MOS and MIM decoupling with series damping.
     - ``adc_dc`` row vref_droop at every corner.

Cases on the test inputs and loop timing
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Sixteen inputs at codes 32 + 64k all lie 32 LSB from every threshold of bits 9 to 6 and
       share low bits 00000, so a DAC that settles to only 90% of each step passes every row.
     - hides a failure of converts
     - The inputs of ``adc_dc`` vary their low bits, and six lie 5 to 6 LSB from a quarter- or
       eighth-scale threshold on the side where a lagging DAC decides wrongly.
     - ``adc_dc`` rows converts and converts_tt.
   * - S2
     - The replica's driver section ran from vddd while the real drivers run from VREF, so at
       ss, -20 C and both supplies at 1.98 V the delay shrinks and the DAC is left unsettled.
     - risk to converts
     - The replica's driver is an inverter on VREF with a finger load.
     - ``adc_dc`` and the comparator bench at ss, -20 C with both supplies at 1.98 V and at split
       supplies, in ``make crossings`` (``doc/crossings.md``).
   * - S3
     - Nothing ties the routed control's ready-to-DAC delay to the replica. Extra gates, clock
       tree and wires at the slow corner let the comparator fire before the DAC settles.
     - risk to converts
     - The replica copies the routed path cell for cell (conv gate, two-level clock tree, register,
       force mux, port cell into a share of a dac line's load, the tree and port cell scaled
       down with their loads) with two delay cells of margin. The flow bounds ready to every dac, dac_n and clkreq port by the
       replica timed in the same Liberty file, and ``flow/bridge_delays.py`` takes the
       co-simulation delays from the routed timing.
     - ``flow`` bench, row flow_setup_slack (0.070 ns, worst of five Liberty files; at least
       0.196 ns left under the allowance on every trial port), bridge_cover_ns at least 0; then
       ``adc_dc`` at every corner on those bridge delays (rows converts, conversion_time).

Findings of the second review
-----------------------------

Findings 10 to 12 come from reading the first landing, 13 to 20 from a review of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - The first switch (wells on the rails) held a -0.5 dBFS near-Nyquist sine with an SNDR of
       61.8 dB at tt, 29.7 dB at ss_cold and 74.9 dB at ff_hot, because body effect left the
       gate near 128 kohm at mid-range. DC inputs and slow ramps never show it.
     - breaks sndr at ss_cold
     - Switch with switched wells, sized on ss_cold records. The model bench holds the sampling
       network to 62 dB at every corner.
     - ``model`` bench, row ``sampling_sndr``. Met at tt and ff_hot, missed at ss_cold (54.3 dB)
       after three recorded attempts; the half-size dummies limit it (``doc/failures.md``).
       Pending row ``boule:spec:sampling_sndr``.
   * - 11
     - The weights bench read its expected weights from the estimate's file, not from the
       netlist that sign-off simulates.
     - makes test_pin_weights meaningless once drawn
     - ``boule/weights.py`` reads the finger-to-top-plate capacitors of the drawn array from
       ``$SIGNOFF_NETLIST`` and refuses a finger that reaches no transistor. The bench checks
       that its decks include that file.
     - ``weights`` bench at tt on the extracted array; ``tests/test_weights.py`` on flat
       extraction-style cases; the known-answer run on the estimate (``make weights-estimate``).
   * - 12
     - Test conversions back to back at a 150 ns period moved the test-pin weights by 0.11 to
       0.145 LSB. The cause was the comparator's floating tail, which shifted a threshold by
       up to 0.665 LSB after another conversion. VREF recovery was ruled out.
     - risk to test_pin_weights and to any code that follows another
     - The tail is precharged to vdda during reset.
     - ``make memory``, recorded in ``doc/failures.md`` (largest shift 0.0003 LSB after the
       fix).
   * - 13
     - A 66 dB sampling share needs about seven times the switch width, which would drop the
       full scale near 1.5 V.
     - breaks full_scale or sndr
     - Sampling share of 62 dB and a 26 fF switch line in the top-plate table.
     - The switch adds 24.4 fF at ss_cold in hold (AC runs of the switch alone). ``cdac`` and
       ``cdac_array`` rows full_scale at every corner.
   * - 14
     - Half-size dummies in the switched wells release about 0.9 LSB of kinked charge when the
       wells step after sampling.
     - breaks sampling nonlinearity
     - Dummies in wells of their own, on the rails.
     - ``model`` bench, row ``sampling_inl``. Missed at tt (0.54 LSB) and ss_cold (1.21 LSB) in the final CI run;
       the dummies' own charge, not the well step, sets it (``doc/failures.md``). Pending row
       ``boule:spec:sampling_inl``.
   * - 15
     - Sign-off extracts nominal metal at every corner, so the CDAC's metal never follows the
       cap corner while the switch and comparator do.
     - breaks full_scale unseen
     - Full scale of at least 1.8 V also with Magic's low-capacitance extraction.
     - ``make crossings``: ``cdac_array`` on lrlc and hrhc extractions at the three corners
       (``doc/crossings.md``).
   * - 16
     - The near-Nyquist record with the extracted CDAC, repeated by several benches and faults
       at three corners, would take CI to about 270 CPU minutes.
     - breaks the 30-minute aim
     - The records run once per corner in the model bench and are 64 samples long. The weight
       search and the conversion cost were cut.
     - CPU table per bench and CI time in the README.
   * - 17
     - The plan named the n+ to p-well diode for the p-well to deep n-well junction.
     - minor
     - The switch uses the pw2dn, ps2dn and ps2nw well diodes with areas and perimeters. The
       combined library's versions stop a transient, so the kit's ngspice-library models are
       used under project names (``design/gen_junctions.py``).
     - ``model`` bench sampling records.
   * - 18
     - If the wells follow the input at once at the start of tracking, the drain junctions
       conduct into the wells and the substrate.
     - minor
     - The wells join the input about 20 ns into tracking at ss_cold, after the gate has pulled
       the top plate near the input.
     - One run of the switch pair with ammeters in the body leads: no junction forward biased by
       more than 11 mV, body currents displacement only (README).
   * - 19
     - Budget arithmetic slips (58.9 dB summed, not 59.1 dB; 0.62, not 0.64).
     - minor
     - Budgets restated from the estimate and measured figures.
     - None needed.
   * - 20
     - The benches' nominal LSB comes from the estimate's attenuation formula, 2.2% off the
       converter's, so a model built from capacitances alone misses by about 10 LSB at the ends.
     - breaks model_agreement
     - The model's top-plate capacitance of each half is fitted to top-plate steps of a transistor
       run at its corner: the model bench steps the held ramp record to codes 0 and 1023, and
       adc_dc fits the residues before every comparator clock of its own searches. The weights
       come from the extracted finger capacitances.
     - ``adc_dc`` row model_agreement at every corner.

Findings on the first landing
-----------------------------

The first landing was read once more against the revised plan. R1 to R3 are findings 10 to 12
above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4
     - The comparator bench's noise copy repeated the input pair's sizes by hand, so the two
       could drift apart.
     - risk to comparator_noise
     - The input pair and tail are the subcircuit ``boule_comparator_pair``, which the
       comparator and the bench's noise copy both instance.
     - ``comparator`` bench, row comparator_noise (213 uV at tt, as before the change; 201 uV with the latch of the final
       design).
   * - R5
     - The cdac bench metered the sampled charge on the switch's input side, so the switch's
       input-side diffusion counted towards the sampled capacitance.
     - overstates sampled_capacitance by a few fF
     - The meters sit between each switch and its top plate.
     - ``cdac`` bench, row sampled_capacitance.
   * - R6
     - LVS proves each driver's gate and supplies, but a finger cut from its driver still
       matches, because a finger carries no device in the schematic.
     - hides a broken finger from converts and full_scale
     - The weights bench refuses a finger net that reaches no transistor in the extracted
       netlist.
     - ``weights`` bench at tt; ``tests/test_weights.py`` (undriven finger case).
   * - R7
     - The drawn array's dac bus lines add up to 73 fF of wiring per line, which the estimate
       did not carry. With buf_2 port cells the VREF drivers conducted from rail to rail on
       every edge and the droop at ff_hot reached 0.27 LSB.
     - breaks vref_droop
     - The control's dac and dacn ports are buf_4.
     - ``adc_dc`` row vref_droop at every corner on the extracted array.
   * - R8
     - The comparator, cdac and cdac_array decks set ``vdd=1.8`` below the corner's header, and
       ngspice keeps the last definition, so those decks ran at 1.8 V at every corner.
     - hides a supply-dependent miss of comparator_residue, comparator_noise and full_scale
     - The decks take vdd and vref from the header alone.
     - ``comparator`` and ``cdac`` benches at ss_cold and ff_hot (``doc/failures.md``, Block decks
       at 1.8 V at every corner).
   * - R9
     - In the model, a decision that resolves 200 ns late raises ready just before the next
       sampling edge. Ready gated by conv then gives the register a clock edge when conv
       rises, and the new conversion takes the stale decision as its MSB.
     - minor. The circuit cannot produce the case, because the rising sample drops clkreq and
       the clock gate resets the StrongARM.
     - None. The case stays in the control's bench as a listed miss.
     - ``tests/logic/tb_adc_model.sv``, case "conversion after a ready late across the next
       sampling edge" (``tests/logic/listed_misses.txt``, ``doc/logic_bench.md``).
   * - R10
     - In the power bench, whose control is the synthesized kit-cell netlist, each conversion at
       tt took 11 or 12 comparator cycles for its ten decisions (15 or 16 with the earlier,
       smaller latch), with ready pulses of 440 to 1,280 ps against at least 1,115 ps in
       adc_dc, and runt register clocks. The gate-level deck ran at ngspice's default trtol of
       7, while the co-simulated decks get 1 from their XSPICE devices, so its steps through
       the comparator's edges were about five times longer.
     - counted extra cycles in the power figure (55.6 uW against 50.7 uW with the fix) and
       showed a loop timing that the circuit does not have
     - Every whole-converter deck sets trtol to 1. The same deck then takes ten comparator cycles
       per conversion with ready pulses of 1,120 to 1,140 ps.
     - ``adc_power`` at tt (row power); one-off rerun of its deck with the loop's nodes saved
       (``doc/failures.md``, Extra comparator cycles in the gate-level control).

Findings of the third review
----------------------------

Findings 21 to 28 come from a review of the plan's third revision against the landed netlists and
records. Most of them guard parts that are not built yet (the symmetric input split and the
bootstrapped gate of the sampling network, and the drawn sample switch and comparator); their lines
name the pending row that holds them open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - With the nfet's gate bootstrapped, a half-size dummy gated from vdda still takes 2.5 fF per
       volt of overdrive below about 1.0 V and nothing above: 0.58 LSB after an endpoint fit at
       ss_cold, 64.1 dB for a -0.5 dBFS sine.
     - breaks the sampling static transfer at ss_cold
     - The dummy of a bootstrapped nfet is boosted the same way, from the held top plate.
     - ``model`` bench ramp and sine at ss_cold and at every 1.62 V crossing. Not built yet: the
       bootstrapped gate is open in ``signoff/pending`` (row ``sampling_network_revision``).
   * - 22
     - A boost that starts with tracking meets a p-well still on vssa for the 20 ns well-join
       delay: 2.9 to 3.0 V gate to body at ff_hot, 2.6 V at ss_cold, and about 2.5 V gate to drain.
     - breaks the 1.98 V device limit
     - Boost only once the wells have joined, gate at vdda until then.
     - A row on the largest gate-source, gate-drain and gate-body voltage of a switch device over
       the first 30 ns of each tracking phase. Not built yet (pending row
       ``switch_device_voltage``).
   * - 23
     - The drawn front end cannot match in LVS: the comparator's kit cells have VNB on vssd while
       one p-substrate joins them to vssa, Magic does not extract the well diodes as devices, and
       the replica's 6 fF finger load is an ideal capacitor.
     - breaks LVS of both new cells
     - VNB on vssa, well diodes in a bench-side include for the schematic view, and the finger
       load drawn or a kit MIM.
     - LVS of the drawn sample switch and comparator. Not drawn yet (pending rows
       ``drawn_sample_switch`` and ``drawn_comparator``).
   * - 24
     - At 35 CPU s a conversion the benches that the specification fixes come to about 184 CPU
       minutes against a 150 budget, about 92 minutes of simulation on two cores, before the drawn
       front end adds its checks.
     - breaks the CPU budget, risks landing on a two-core machine
     - Budget of 170 CPU minutes, a cheaper conversion, fewer weight runs, a shorter model bench,
       the model fault on a short bench, and side-by-side runs sized by the cores (R11 to R13).
     - The README's CPU table from clean CI runs pinned to two cores (``taskset -c 0,1``). The
       landing of that round missed (146.1 minutes and 283 CPU minutes on two cores). After the
       levers of finding 30 CI took 72.2 minutes and 58% of the landed tree's user time on the
       same machine (``doc/failures.md``, CI time after the curve and the device count).
   * - 25
     - A sigma over 30 fixed seeds cannot see a systematic layout asymmetry, and the extracted
       netlist draws new samples, so a locked bound at the schematic's sigma would fail about half
       the time on a perfect layout.
     - risk to the drawn comparator's row
     - The locked row reports the sigma. A project row bounds the drawn comparator's offset without
       mismatch to 0.45 mV at every corner.
     - The drawn comparator's own configuration. Not drawn yet (pending row
       ``drawn_comparator``).
   * - 26
     - The full-scale allowance was worked at tt only. At the fs_hot crossing (1.900 V) a switch
       that adds 10 fF and 2 fF of wiring leaves 1.817 V.
     - minor
     - The switch and its input network may add 9 fF to each top plate, from the worst crossing.
     - ``cdac`` bench at the crossings (``doc/crossings.md``) once the new input network exists
       (pending row ``sampling_network_revision``).
   * - 27
     - A kit MIM input capacitor moves by +14% and -13% at the cap corners while the extracted
       array stays nominal, so the charge split moves by up to 0.3 LSB.
     - minor
     - Judge the split at the cap corners, and prefer a capacitor of the CDAC's finger metal once
       drawn.
     - ``model`` bench sampling records at the tt_rc_high and tt_rc_low crossings. Not built yet
       (pending row ``sampling_network_revision``).
   * - 28
     - Once the leaf cells are extracted alone, the top-plate wires between them are in no netlist,
       so their load and any P to N difference are never simulated.
     - minor
     - The top netlist carries an estimated, equal wire load on each top plate until the front end
       and the CDAC are extracted together.
     - ``cdac`` bench full scale. Not built yet (pending row ``top_plate_wire_estimate``).

Findings on the second landing
------------------------------

The landing that completed the specification was read from its netlists, benches and the logs of a
clean CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - The weights bench ran nine test conversions side by side and the model bench four runs,
       while the sign-off command ran every other bench at the same time. The load reached 20 to
       23 on eight cores, and every run took 1.5 to 2.6 times its unloaded time.
     - breaks the CI time on a loaded or two-core machine
     - ``boule/jobs.py`` caps each bench's side-by-side runs at the cores that the process may use
       (``taskset`` is followed) and at its number of runs. The weights, model and memory benches
       use it. Every deck runs ngspice in one thread, since its second thread cost more CPU time
       than it saved once runs shared the cores (``doc/failures.md``, One ngspice thread a run).
     - ``tests/test_jobs.py``; the README's CPU table from the eight-core and two-core CI runs.
       The load of the eight-core run still reached 17, from the sign-off command's job a core
       with the weights, model and comparator benches running together.
   * - R12
     - The model's planted fault reran the model bench at three corners, about 45 CPU minutes,
       because the locked dnl row reads that bench.
     - breaks the CPU budget
     - The ``weight_dnl`` bench runs the model's code-density test on the extracted weights with a
       straight sampled transfer, and its project row holds the DNL to 0.5 LSB. The unary length
       fault aims at that row. The locked dnl, missing_codes and sndr rows stay on the model bench.
     - ``[[fault]]`` of ``tests/faults/cdac_unary_length.patch`` in ``signoff/boule.toml``;
       ``tests/test_density.py``.
   * - R13
     - The model bench's full scale was typed in from another run (1.913 V), and it set both the
       -0.5 dBFS level and the LSB of the sampling rows.
     - a change of the array or the switch leaves both wrong with no error
     - The bench measures the full scale from its own steps to codes 0 and 1023, takes the sampling
       rows' LSB from it, prints the sine's level against it, and fails when the level is off
       -0.5 dBFS by more than 0.1 dB.
     - ``model`` bench at every corner (figures full_scale_v and level_dbfs);
       ``tests/test_sampling.py``.
   * - R14
     - The crossing runs predated the loop clock stage's copy of the routed path, the delay cells
       on ready and the larger latch.
     - the crossings no longer describe the design
     - ``make crossings`` rerun on the final design.
     - ``doc/crossings.md``.
   * - R15
     - The comparator's memory test set the output precharge devices, and was not rerun after the
       latch tripled the gate load on outn and outp.
     - risk to converts and to the test-pin weights
     - None needed. The trip point after a large decision of each sign differs by 2.8 uV at
       ff_hot and 1.0 uV at tt, at a resolution of 1 uV.
     - ``make comparator-memory`` (``benches/comparator_memory.sp``), recorded in
       ``doc/failures.md`` (Comparator memory at ff_hot).
   * - R16
     - Model agreement sat at its 1 LSB limit at every corner, with misses of opposite sign at the
       two end inputs: the model's gain was about 0.2% below the transistors'.
     - risk to model_agreement
     - The top plate's charge is not linear in its voltage (the switch's dummy and junctions, the
       comparator's input). The model carries a charge curve per top plate, which adc_dc fits to
       the top-plate steps of its own searches, and adc_dc prints the transistors' residue where
       the two searches part for every input whose codes differ.
     - ``adc_dc`` row model_agreement at every corner; ``tests/test_model.py``.
   * - R17
     - ``benches/cdac_array.sp`` repeated ``benches/cdac.sp`` without its meters.
     - minor
     - The cdac_array bench runs ``benches/cdac.sp``.
     - ``cdac_array`` in ``signoff/boule_cdac.toml`` (same full scale, 1.9128 V at tt).
   * - R18
     - The comparator deck printed no analysis time.
     - minor
     - Every deck prints ngspice's analysis time of each run, and every command bench prints the
       CPU time of its child processes. ``sweeps/bench_times.py`` reads both.
     - ``tests/test_cost.py``; the README's CPU table.

Findings of the fourth review
-----------------------------

Findings 29 to 44 come from a review of the landing that brought the earlier repairs and the CPU
work (the model and its benches, the comparator deck, the CPU records) and of the plan's revision
for the next two steps. Findings 31, 33, 38, 40, 41 and 43 guard the revised sampling network and
the drawn front end, which are not built yet. Their lines stay open, and their rows stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 29
     - adc_dc fitted the top plate's charge curve to the steps of the same sixteen searches that
       model_agreement judges, so a smooth error could not fail the row, while the model bench,
       which sets sndr, dnl and missing_codes, converted with straight top plates. With the curve
       the model's SNDR moved from 54.1 to 56.4 dB at ss_cold in a trial on the landed records.
     - the locked sndr figure 2.3 dB off where it misses; model_agreement blind to smooth errors
     - Both benches take each half's curve from a code-step run of their own on a held mid-scale
       sample (``boule/top_plate.py``). adc_dc prints its fit on the searches as a diagnostic only.
     - ``model`` bench (curve printed, used by the sine and density runs, the curve alone on ideal
       samples printed) and ``adc_dc`` row model_agreement at every corner;
       ``tests/test_model.py`` recovers a known curve and table.
   * - 30
     - CI did not fit a two-core machine (146.1 minutes and 283 CPU minutes in the landing's pinned
       run against CI's 120 minutes), and the comparator's 31 runs carried the held array and its
       304 drivers where a mismatch sample needs only the top plate's capacitance.
     - CI refused on a two-core machine
     - The comparator's mismatch samples are loaded by the extracted top-plate capacitance, the
       nominal run at every corner keeps the array, the bench-side cells leave the whole-converter
       view, and the port cells' parallel fingers are merged.
     - Seed-by-seed comparison of the two loads (``doc/failures.md``); the README's CPU table with
       the pinned two-core run of the landed tree and of this one.
   * - 31
     - Dummies whose bodies follow the top plate added about 6.7 fF of well junction, so the 9 fF
       budget of the switch is nearly spent before wiring, and the junctions grow the curve.
     - risks full_scale at fs_hot and sndr
     - The switch's hold capacitance is measured at 0.27, 0.75 and 1.23 V at ss_cold and fs_hot
       before any switch attempt is recorded, and the switch is judged by the model's SNDR with
       the curve.
     - Open: the hold-capacitance bench comes with the revised switch (pending row
       ``sampling_network_revision``). The model bench's SNDR already carries the curve.
   * - 32
     - The model bench's steps to codes 0 and 1023 started from a held sample at +FS/2 and drove
       the top plates to 1.70 and -0.19 V, and the sine level was planned on a typed 1.913 V.
     - breaks the device-voltage row and the level check by construction
     - Code steps from a held mid-scale sample give the full scale, and a short code-step run at
       the start of the model bench plans the sine's level.
     - ``model`` bench (full_scale_v and level_dbfs at every corner). The device-voltage figures
       and the hold-then-track period in single-track benches come with the boost (pending rows
       ``switch_device_voltage`` and ``sampling_network_revision``).
   * - 33
     - The comparator's offset sigma is 5.79 mV with the pair alone at 3.9 mV, so the cause of the
       rest is untested, and the planned layout fault on an input wire moves the offset below the
       0.45 mV row.
     - the offset budget rests on an untested cause; the layout fault would not be caught
     - A 30-seed diagnostic run with mismatch on one device group at a time before the layout, and
       the layout fault on a latch or integration node.
     - Open until the comparator is drawn (pending rows ``drawn_comparator`` and
       ``comparator_offset_budget``).
   * - 34
     - The comparator deck typed its LSB (1.85 mV against 1.868 mV measured at tt), which sets the
       1 LSB loop input, the 0.05 LSB residue and kickback_lsb.
     - minor
     - The LSB comes from the corner's netlist.
     - ``comparator`` bench at every corner.
   * - 35
     - The loop clock stage's settle-margin inverters run on vdda, and its tree, port and settle
       loads are MIM, which follows the cap corner while the routed metal does not.
     - minor
     - Noted, and carried by the crossings.
     - ``make crossings`` (``doc/crossings.md``), and every whole-converter row at every corner.
   * - 36
     - The records gave 160 curve steps a half where adc_dc fitted 144, and the model bench's 25
       CPU-minute target was missed (31.8 minutes on two cores) without a line.
     - minor
     - Records corrected.
     - None needed.
   * - 37
     - The draft budget asked for 65% of the landed tree's user time where the named levers reach
       about 70%, the next steps still carried old budgets, and the plan credited one delay cell
       into a MIM with 18% of the steps where the record shows 3.6% of the steps and 4.9% of the
       iterations.
     - contradictory budget, unreachable target
     - One budget: 70% of the landed tree's user time on the same machine and 100 minutes pinned
       to two cores, with the next steps' work booked in the CPU table before they start.
     - The README's CPU table, with both pinned runs and the booked work.
   * - 38
     - A device-voltage figure over gate-source, gate-drain and gate-body only misses a bootstrap's
       gate pull-down, which sees the input plus vdda across drain and source.
     - the device-voltage row would pass a device over its rating
     - All six terminal pairs of every device in the switch's subcircuit, naming the device.
     - Open: comes with the bootstrapped gate (pending row ``switch_device_voltage``).
   * - 39
     - A three-term C(v) cannot follow a curve with a step, which the dummies' channels make inside
       the range at ss_cold, and a seven-step fit then reports HD3 1.5 dB low and no HD5.
     - the locked sndr figure 0.5 to 1 dB off where it decides pass or fail
     - The fit's residual is printed at every step and held within 0.05 LSB, or the model takes
       the charge as a monotone table. The curve is judged by its harmonics alone on ideal
       samples.
     - ``model`` and ``adc_dc`` benches print the residuals and the curve-alone figures;
       ``tests/test_model.py`` known-answer cases for the three-term curve and the table.
   * - 40
     - A boost capacitor floats at DC, so an AC run of the hold capacitance and every deck that
       starts from its operating point meet an undefined boost.
     - wrong hold capacitance; undefined first samples
     - Hold capacitance by transient charge after a real cycle, boost nodes set by ``.ic``, and
       one deck compared with a full hold-then-track period.
     - Open: comes with the bootstrapped gate (pending row ``sampling_network_revision``).
   * - 41
     - The cheaper loop clock stage (one delay cell into a MIM) lost 5 to 7% of its allowance at
       four Liberty files and tracked temperature unlike the cells it replaces.
     - weakens the race check of finding 5
     - The loop clock stage stays as it is. Its 6 fF finger load becomes a drawn finger with the
       drawn comparator.
     - ``flow`` bench and the crossings for the stage. The drawn finger is open (pending row
       ``drawn_comparator``).
   * - 42
     - The SNDR budget was not summed again with the curve (56.9 dB with the curve at -65 dBc).
     - minor
     - Budget restated.
     - None needed.
   * - 43
     - The extracted view would replace the top-plate wells' kit diodes with Magic's linear well
       capacitance, so the extracted curve would read smaller for the wrong reason.
     - minor
     - For wells tied to the top plate, the kit diodes with the layout's areas.
     - Open until the sample switch is drawn (pending row ``drawn_sample_switch``).
   * - 44
     - The kit's nfet_01v8 is a subcircuit, so a multiplier may not merge a buf_4's parallel
       fingers.
     - minor
     - A one-cell run of the merged against the kit's buf_4 at three corners, and vref_droop at
       ff_hot within its noise.
     - That run and the adc_dc runs at three corners, recorded in ``doc/failures.md``.

Findings on later landings
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R19
     - Read at ready, VREF hid a 0.29 LSB dip at ff_hot before the clock edges, from the loop
       stage's replica and margin on vref.
     - breaks vref_droop
     - Both run from vrep: 2 kohm, 10.6 pF.
     - ``adc_dc`` vref_droop, vref_droop_clock_edges.
