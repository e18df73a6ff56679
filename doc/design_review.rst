Design review
=============

The plan was reviewed before any circuit existed, and a second reading of it added three more
cases. Each failing case below is kept with its severity, the fix that the design carries, and the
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
     - The model is to take the sampled transfer from a short transistor run at each corner.
       Sampling nonlinearity budget 0.5 LSB after endpoint fit.
     - ``adc_dc`` row converts covers the curvature on transistors. The model and its
       agreement row are not built yet (pending rows ``boule:spec:model_agreement``,
       ``boule:spec:dnl``).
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
     - The clock stage is a replica of the gating gate, register, force mux, port cell and a
       VREF driver with a finger load. Bridge delays are taken per corner from ngspice runs of
       the kit cells.
     - ``adc_dc`` at every corner. The split-supply crossings of the comparator bench are
       recorded in ``doc/crossings.md``. The whole converter at split supplies has not been
       run yet (pending row ``crossings``).
   * - 6
     - The locked corners leave out sf and fs, where PMOS-only paths and the metastable level
       are worst.
     - risk to converts and conversion_time
     - Comparator, driver and switch benches are to run at sf and fs in the crossings run.
     - Not run yet (pending row ``crossings``).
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
     - CPU time per conversion and CI time are recorded in the README.
   * - 9
     - A 20 pF VREF decap behind 5 ohm and 2 nH leaves 0.32 LSB of droop after the worst
       trial.
     - breaks vref_droop
     - At least 50 pF of MOS and MIM decoupling with series damping.
     - ``adc_dc`` row vref_droop at every corner.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - Sixteen inputs at codes 32 + 64k all lie 32 LSB from every threshold of bits 9 to 6 and
       share low bits 00000, so a DAC that settles to only 90% of each step passes every row.
     - hides a failure of converts
     - The inputs of ``adc_dc`` vary their low bits, and six lie 5 to 6 LSB from a quarter- or
       eighth-scale threshold on the side where a lagging DAC decides wrongly.
     - ``adc_dc`` rows converts and converts_tt.
   * - 11
     - The replica's driver section ran from vddd while the real drivers run from VREF, so at
       ss, -20 C and both supplies at 1.98 V the delay shrinks and the DAC is left unsettled.
     - risk to converts
     - The replica's driver is an inverter on VREF with a finger load.
     - Comparator bench at split and high supplies, recorded in ``doc/crossings.md``. The whole
       converter at ss, -20 C and both supplies at 1.98 V is not run yet (pending row
       ``crossings``).
   * - 12
     - Nothing ties the routed control's ready-to-DAC delay to the replica. Extra gates, clock
       tree and wires at the slow corner let the comparator fire before the DAC settles.
     - risk to converts
     - The replica carries the gating gate and the force mux as well as the register. The flow
       must constrain the routed ready-to-dac and ready-to-conv delays to the replica's
       allowance at each corner, and the co-simulation delays must come from that routed
       timing.
     - The flow is not built yet (pending rows ``boule:spec:flow_setup_slack`` and ``flow``).

Findings on the first landing
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - The weights bench read its expected weights from the estimate's file, not from the
       netlist that sign-off simulates, so once the array is drawn test_pin_weights would
       compare the test pin with the estimate.
     - makes test_pin_weights meaningless once drawn
     - ``boule/weights.py`` reads the finger-to-top-plate capacitors of a named file and
       subcircuit, and the bench names them in one place and checks that its decks include
       that file. It names the estimate until ``boule_cdac`` carries the extracted capacitors.
     - ``tests/test_weights.py`` on flat extraction-style cases and on the estimate as a known
       answer; ``weights`` bench at tt.
   * - 14
     - Test conversions back to back at a 150 ns period moved the test-pin weights by 0.11 to
       0.145 LSB. The cause was the comparator's floating tail, which shifted a threshold by
       up to 0.665 LSB after another conversion. VREF recovery was ruled out.
     - risk to test_pin_weights and to any code that follows another
     - The tail is precharged to vdda during reset.
     - ``make memory``, recorded in ``doc/failures.md`` (largest shift 0.0003 LSB after the
       fix).
