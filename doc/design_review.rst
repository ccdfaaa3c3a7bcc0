Design review
=============

The architecture was reviewed against the requirements before any circuit was drawn, by reading and by
hand calculation. A second reading added two cases (R2-1, R2-2). Each finding below held for
the architecture as it was then; the table gives the change that answers it and the bench or test that
shows it. Findings are listed by their identifiers, and a finding whose cover is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - The load budget left out the switches. A 300 Ω feedback gate at ss_cold needs 50 to 120 µm
       of width, so the output load grows to 2.5 to 3 pF, and the next stage arrives holding its own
       residue, which makes the step up to about 0.44 V. With a 270 µA tail the error reaches 0.18%
       at ss_hot.
     - blocks residue_error
     - Feedback and sub-DAC gates are sized for 600 Ω at ss_cold, the load is budgeted at 2.5 pF a
       side with switch channels and junctions, and the tail is sized from the revised model for
       that load (307 µA at ss_hot, about 350 µA at tt).
     - residue bench with the charged next-stage load; the sizer's report of CL and both tail
       currents (``make size``)
   * - DR-2
     - The static gain error was budgeted at 70 dB against a 66 dB floor, and at full-scale output
       at 1.08 V the PMOS cascode half keeps only about 0.34 V, where the gain falls near 60 dB.
     - risks residue_error at ss corners
     - Both cascode halves are gain-boosted, and 0.06% of the residue budget goes to static error.
     - ota_ac prints the gain at VCM and at VCM ± 0.2 V; residue bench at ±0.40 V input
   * - DR-3
     - A low-ohmic ladder on VREFP and VREFN draws 37 to 75 µA through the 10 Ω reference
       impedance, an error of 0.09 to 0.19% that no budget line held.
     - blocks residue_error with 10 Ω references
     - The ladder is 200 kΩ or more with decoupled taps, and the reference drop has a budget line
       of 0.005%.
     - residue bench with 10 Ω references and its ``ref_drop_pct`` figure
   * - DR-4
     - The CM loop was checked in P2 only. In P1 the outputs carry about 0.35 pF, so the CM
       crossover rises about 5.5 times and the margin falls to 14 to 52 degrees. Sense capacitors
       that left the outputs in P1 would let the CM drift by up to 0.5 V.
     - risks cm_phase_margin and residue_error
     - The CMFB sense capacitors stay across the outputs in every phase and only the refresh set
       switches. The CM loop is sized for the P1 load.
     - loop bench, ``cm_pm_deg`` as the worse of the P1 and P2 states
   * - DR-5
     - A boost loop with 30 degrees of margin passes every other row while ringing at 200 to
       300 MHz.
     - blocks the stability requirement
     - Each boost loop is broken at its cascode gate and held to 60 degrees.
     - loop bench, ``boost_pm_deg``
   * - DR-6
     - A comparator budget of σ = 12 mV and 10 mV systematic put mean plus three sample sigmas over
       50 mV in about one seed set in five.
     - risks comparator_high and comparator_low
     - σ(offset) ≤ 9 mV and systematic ≤ 5 mV.
     - comparator bench, 30 mismatch samples
   * - DR-7
     - A comparator that resolves after P2 rises would first connect the previous cycle's level.
     - minor, settling loss
     - The SR latches are cleared in every P1 and each sub-DAC enable waits for a fresh decision.
     - residue bench at ±0.095 and ±0.105 V, the inputs nearest the thresholds
   * - R2-1
     - The stage rows are judged with the schematic OTA, while the requirements hold them with the
       OTA core extracted. Layout wiring at the folding nodes could move the phase margin or the
       residue error past its limit with every locked row still passing.
     - blocks the extracted-core rows
     - The drawn core's own configuration will run the residue, ota_ac, loop and noise benches with
       the extracted core inside the stage, at all five corners and to the same limits. The core is
       not drawn yet, so the case is on the pending list.
     - not built yet (pending row ``ota_core_extracted_stage``)
   * - R2-2
     - Each 1 pF capacitor tracks through its own input gate and both share one top-plate gate. At
       1 kΩ each the tracking time constant is 3.1 ns, and a full-scale jump leaves 0.12% of full
       scale. A held or slowly stepped bench input hides it, because the errors of Cs and Cf cancel.
     - blocks residue_error at ss_cold
     - Input and feedback gates are sized for 600 Ω at ss_cold, and the whole tracking path is
       held to 2.3 ns by a row of the project's own. The residue bench steps the input in every P2
       and reads the first samples after full-scale jumps in both directions.
     - tracking bench, row ``tracking_tau`` (1.36 ns at ss_hot, the worst corner); residue bench, the second and
       third conversions after the wake-up (+0.4 to −0.4 V and back)
