Design review
=============

The architecture was reviewed against the requirements before any circuit was drawn, by reading and by
hand calculation. A second reading added two cases (R2-1, R2-2). The first landing was then reviewed by
running copies of its own benches under mismatch and at probe points, and the plan for the drawn core
by reading (R3-1 to R3-12). The landings of the drawn core and of the model, logic and flow were
reviewed on a clean clone with CI run once, the residue waveforms read and copies of the residue
bench run at conditions the benches did not cover (R4-1 to R4-4), and the plan for the rate modes and
the drawn sampler and sub-ADC by reading and by working cases through the netlists (R4-5 to
R4-9). The landing of the rate modes was reviewed on a clean clone with CI run once and the residue
waveforms read (R5-1 to R5-5), and the plan for the 30 MS/s margin and the drawn blocks by working
cases through the decks with operating-point runs of the switches (P5-1 to P5-5). Each finding below
held for the architecture as it was then; the table gives the change that answers it and the bench
or test that shows it. Findings are listed by their identifiers.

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
     - The SR latches are cleared in every P1, so no sub-DAC enable follows the previous cycle's
       decision.
     - residue bench at ±0.095 and ±0.105 V, the inputs nearest the thresholds
   * - R2-1
     - The stage rows are judged with the schematic OTA, while the requirements hold them with the
       OTA core extracted. Layout wiring at the folding nodes could move the phase margin or the
       residue error past its limit with every locked row still passing.
     - blocks the extracted-core rows
     - The core is drawn, and the stage configuration takes its layout, so every locked row is judged
       with the extracted core inside the stage at all five corners.
     - every row of ``signoff/gadres.toml``; the core's own configuration ``signoff/ota_core.toml``
       (DRC, LVS, extraction)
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
   * - R3-1
     - Over 30 mismatch samples at tt the residue error was 0.69% of full scale as mean + 3σ against
       0.032% nominal. Almost all of it is offset (σ about 1.9 mV at the output), and no row or
       document showed it.
     - hidden figure, risks the converter's offset budget
     - The residue measurement fits the stage's offset and gain error over the conversions. The
       error with the offset removed is held as a row of the project's own, and the offset budget by
       device group is in the design notes. The cheapest reduction it shows (longer sinks) takes only
       8% off and was not taken. The datasheet gives offset and gain error as mean ± 3σ.
     - rows ``residue_no_offset`` (30 samples, 3σ, tt); figures ``offset_mv`` and
       ``gain_error_pct``; measure tests in ``tests/test_residue.py``
   * - R3-2
     - The loop and noise benches tied the top plates to VCMI, so at DC the OTA ran open loop. Under
       mismatch the outputs railed and 17 to 24 of 30 samples lost a boost loop.
     - blocks the stability requirement over mismatch
     - Each top plate reaches DC through the level that the sampled charge on Cs and Cf gives it, so
       the OTA is in closed loop at DC. The nominal margins moved by less than 0.02 degrees.
     - rows ``phase_margin_mismatch``, ``cm_phase_margin_mismatch``,
       ``boost_phase_margin_mismatch`` (30 samples at ff_cold and ss_hot, every sample)
   * - R3-3
     - The residue error flattened after 15 ns at tt (0.032% at 20 ns, 0.022% at 23 ns), and at
       ss_hot it reached 0.124%, leaving little for extraction.
     - risks residue_error on the extracted core
     - A probe run found no slow node. Half of the floor was finite gain and the reference drop, the
       other half the comparators' kickback, which STROBE fired 80 to 130 ps before PH1E opened the
       top-plate switches. STROBE now starts from the buffered PH1E.
     - row ``strobe_lag`` (every corner); residue rows (0.0078% at tt, 0.097% at ss_hot with the
       extracted core); probe runs in the design notes (settling tail)
   * - R3-4
     - Inside the stage ±105 mV resolved as D = 0, while the standalone bench put both thresholds
       within 1 mV of nominal.
     - the comparator rows did not see the stage
     - The cause was the reference taps. The reference pairs' channel charge pumped them about 14 mV
       over several cycles, because the strobe stayed high for 27 ns of each 50 ns. The strobe now
       lasts from the fall of P1E to the rise of P2. The thresholds are measured inside the stage by
       bisection in a running conversion.
     - rows ``in_stage_threshold_high`` and ``in_stage_threshold_low`` (five corners)
   * - R3-5
     - Only the sampler carried estimated wire loads.
     - minor, optimistic speed
     - Estimates with their reasons on the boost outputs and folding-node lines, the comparator latch
       and clock nodes, and every clock and enable line of the logic. The drawn core takes its own
       from extraction.
     - residue, loop and threshold rows
   * - R3-6
     - The crossings that the ranges allow (slow and cold at 1.32 V, fast and hot at 1.08 V, each MOS
       corner against the opposite passives) were never run.
     - open requirement
     - Each block's shortest bench was run once at four crossing corners (``make crossings``).
     - runs recorded in the design notes (crossings)
   * - R3-7
     - The sizer accepted gm/ID = 40 S/A, which no device of the kit reaches.
     - minor, bad input accepted
     - The sizer checks every gm/ID against the tables of its device and corner and refuses one
       outside them with the range it found.
     - ``tests/test_sizer.py``, both ends of the range
   * - R3-8
     - Once the core is drawn, every bench simulates its extraction, so a planted slip in
       ``design/ota_core.spice`` or in the layout script would change nothing that runs.
     - blocks the faults check
     - The layout fault patches the layout script and rebuilds the GDS (``build = "make layout"``).
       The circuit slip that must move a model figure patches the bias generator, which is still
       simulated as schematic.
     - fault ``centroid_finger_swap`` in the core's configuration, caught by LVS; faults
       ``half_tail_bias_residue`` and ``half_tail_bias_model`` in the stage's configuration
   * - R3-9
     - The model row read at the end of the amplify phase compares two static errors of under 0.01%
       of full scale, so a model with half the GBW would still agree. With the model's noise on,
       about 130 µV rms of input noise makes the worst of 13 differences near 0.06% on most seeds,
       against a noiseless transient on transistors.
     - the locked row either tests nothing or fails by chance
     - The model bench reads both 20 ns after P2 rises, on the residue bench's inputs in the same
       order and with the same next-stage charge history, with the model's noise off. Noise stays
       on for the pipeline SNDR only.
     - model bench, row ``model_agreement``; the model's own residue row ``model_residue`` and the
       fault ``half_tail_bias_model``
   * - R3-10
     - A logic bench that compares the corrected output with an ideal quantisation of the input,
       around a model with noise and finite gain, sees about one sample in eight off by a code with
       a correct RTL, against a limit of zero failures.
     - blocks logic_bench
     - The bench compares the RTL with an exact reconstruction of the same stage codes, with the
       pipeline's latency. The ideal-quantisation difference is printed as information only. A
       dropped overlap bit still shows as errors of 2^k codes.
     - logic bench, rows ``logic_bench`` and ``logic_reset``; fault ``correction_overlap``
   * - R3-11
     - A missed stretch row listed in signoff/pending covers no failing item, because stretch rows
       are only printed, so the run fails with a pending row that has nothing under it.
     - fails CI
     - Stretch rows never go on the pending list. The datasheet and the README state a missed
       stretch row plainly.
     - every ``signoff run``; the datasheet's stretch rows
   * - R3-12
     - A nominal in-stage threshold row at ±50 mV passes with 45 mV to spare, so an in-stage shift of
       28 mV on top of the standalone spread would break the specification with every row passing.
     - the in-stage row could not catch its fault
     - The in-stage thresholds are also held as 3σ of 30 fixed-seed samples at tt.
     - rows ``in_stage_threshold_high_mismatch`` and ``in_stage_threshold_low_mismatch``
   * - R4-1
     - The sweep and the datasheet said that a slow component which neither single-pole model
       carries appears at ss_hot. The residue waveform at ss_hot (20 MS/s, a step from +0.4 to
       −0.4 V) falls as one exponential from 6 ns to the read, τ = 2.70 to 2.76 ns, against 2.63 ns
       from the loop bench's crossover and 2.53 ns from β·GBW. At 30 MS/s the same settling left
       1.05% of full scale.
     - misleading record; blocked settling_30msps
     - Probe runs show what sets the first 6 ns: the output starts P2 on the wrong side of zero,
       driven open loop in the non-overlap before P2, and then slews. The 4% between β·GBW and the
       loop crossover was the loop bench's bias feed, which now matches the stage benches. The
       sweep prints the prediction from the loop crossover beside the one from β·GBW and runs to
       30 µA. The stage was made fast enough at 30 µA (R4-5).
     - probe bench ``benches/probe.toml`` and the note on settling at ss_hot; ``make
       settling-sweep``; row ``settling_30msps``
   * - R4-2
     - IBIAS 10% low (18 µA) at ss_hot gave 0.130% of full scale against 0.098% at 20 µA, so 13% of
       the limit was left for the bench current's tolerance, and no row held it.
     - risks residue_error
     - Rows with IBIAS 10% low at ss_hot and 10% high at ff_cold. The resized stage reads 0.018%
       at 18 µA and ss_hot.
     - rows ``residue_bias_low`` and ``residue_bias_high``
   * - R4-3
     - ``.ci/run`` took 43 min on 8 cores on a clean clone (308 CPU minutes), against 1170 s where
       it landed, and the 35 in-stage threshold runs were about a third of the CPU time.
     - risks the 30-minute aim
     - CPU seconds of ``signoff run`` are measured by bench with ``doc/cpu_by_bench.py``, side by
       side on one machine, and the threshold bench was made cheaper where a recorded comparison
       showed no threshold moving by 0.5 mV or more. With the rate modes and the core drawn with
       wide fingers, the benches and faults took 7575 CPU seconds against 7018 for 2029096 (+7.9%),
       and ``.ci/run`` took 1101 s on 8 cores here.
     - the CI-time note, with both tables
   * - R4-4
     - logic_lvs stood pending as a tool row with nothing in its place, while the kit's KLayout LVS
       deck and the standard cells' CDL are on the machine.
     - open requirement without a stand-in
     - ``flow/lvs.sh`` runs the kit's deck in deep mode on the routed GDS against a CDL of the
       final netlist, and the flow bench prints ``lvs_mismatches``. The pending row stays, with a
       reason that names the stand-in.
     - row ``logic_lvs_deck``; the flow note
   * - R4-5
     - VX, VDD − VY and the tail's drop in the VCMI replica were I·R levels, so they grew with
       IBIAS. At 30 µA VX reached 0.30 V at ss_hot, and a full-scale residue at 1.08 V left the NMOS
       cascode 0.05 V. The swing-end gain fell to 44.9 dB at ss_hot.
     - blocked settling_30msps at the slow corners
     - VX and VY are taps of a divider at 0.19 VDD from each rail, with feeds that return the
       replica diodes' current. The core is drawn for 30 µA at the first cut's densities at 20 µA,
       with a quarter more tail. The tail's drop stays I·R and keeps the tail saturated at 10 µA.
     - rows ``swing_gain_30ua`` (ss_cold, ss_hot) and ``swing_gain_10ua`` (ss_cold); the ota_ac
       bench prints ``vx_v``, ``vy_drop_v`` and ``tail_drop_v``
   * - R4-6
     - half_tail_bias_model was caught at 0.19% against 0.15%. A wider input pair adds β·GBW at
       half current, so the fault can stop being caught.
     - risks the faults check
     - Both half-tail faults were re-run on a patched copy after the resize. With the bias halved
       the stage reads 0.040% and the model 0.065% at tt, so neither residue row catches it there.
       half_tail_bias_model now aims at an own row that holds the model bench's slew rate at the
       122 V/µs that the sizer assumes (90 V/µs under the fault, 150 V/µs without), and
       half_tail_bias_residue at the residue with IBIAS 10% low at ss_hot (0.32% under the fault).
     - rows ``model_slew_rate`` and ``residue_bias_low``; faults ``half_tail_bias_model`` and
       ``half_tail_bias_residue``
   * - R4-7
     - 308 CPU minutes cannot pack into 30 minutes on 8 cores of that speed, and a cut judged to
       0.1 mV could never count, since one bisection step is 0.39 mV.
     - blocks the completion condition
     - CPU time measured side by side, with at most 10% growth for the rate modes and 15% for the
       drawn sampler and sub-ADC, and each cut judged at its bench's own resolution (0.002% of full
       scale, 0.5 mV, 0.2°, 0.5 µV).
       Measured side by side inside ``.ci/run`` on clean clones, the drawn sampler and sub-ADC
       (commit 1964628) took 5933 CPU seconds against 9075 at d56461f, 35% less, because the merged
       extraction simulates the core as 13 devices instead of 219.
     - the CI-time note, with the stage's extracted device count beside each table
   * - R4-8
     - Extraction covers only the inside of a drawn cell. The sampler's estimates were the only
       wiring on the summing nodes (15 fF) and the outputs (30 fF), and design/gadres.spice had none
       between blocks, so drawing the sampler would have dropped them.
     - minor: optimistic figures
     - Every estimate on a net between blocks sits in one wiring cell, design/wiring.spice (11 fF on
       each summing node, 38 fF on each output, the boost ports, the clock lines, strobe and clear),
       which design/gadres.spice instantiates. The drawn blocks lost their own estimates, and the
       blocks still on schematic lost those on nets that leave them.
     - every stage row, judged with the sampler, sub-ADC and core extracted; the wiring note
   * - R4-9
     - comparator_high and comparator_low state their thresholds on schematic, and gadres.toml gives
       a cell one netlist, so once the sub-ADC is drawn no configuration judges them on schematic.
     - minor: a row judged harder than written
     - CI judges both on the extracted sub-ADC, and the datasheet says so.
       ``make comparator-schematic`` runs the 30-sample comparator bench once on the schematic,
       outside CI. On commit 1964628 the extraction read −15.4 to +12.4 mV and −18.9 to +17.0 mV,
       the schematic −18.2 to +22.3 mV and −18.9 to +16.3 mV, so here the schematic is the closer
       of the two to ±50 mV.
     - ``make comparator-schematic``, recorded in the datasheet
   * - R5-1
     - The residue at 30 MS/s with IBIAS 27 µA (10% low) at ss_hot read 0.18% against 0.140% at
       30 µA, where the 20 MS/s mode keeps 0.044% with its current 10% low. The fastest mode had no
       tolerance for the bench current.
     - the fastest mode fails in use
     - The output reset is held until the loop closes, the sub-DAC switches are three times wider
       and the input pair is drawn at 360 µm, with IBIAS still at 1 µA per MS/s. Eight attempts
       with their figures are in the note on the 30 MS/s tolerance.
     - rows ``residue_30msps_bias_low`` (27 µA, ss_hot) and ``residue_30msps_bias_high`` (33 µA,
       ff_cold)
   * - R5-2
     - At 30 µA and ss_hot a −0.4 V residue after +0.4 V started from +0.44 V. The output reset
       opened with P1 while PH2 had not closed the loop, so the OTA ran its output open loop to the
       far side of the residue on the 110 mV that the input switches leave on the summing nodes.
     - about a sixth of the error
     - The reset is set by P1 and released by P2, two gates after PH2 closes Cf, through an SR latch
       in the logic. It is sized at about 160 Ω against the steered pair's 200 µA (P5-2). The output
       where PH2 closes fell from 489 to 38 mV at 27 µA and ss_hot.
     - figure ``excursion_mv`` of the residue bench; the 30 MS/s rows
   * - R5-3
     - From 6 ns on, the settling at 30 µA and ss_hot fell with τ 1.9 to 2.0 ns, against 1.64 ns from
       the loop's crossover (97.1 MHz, 91.7°). The gap was 3% at 20 µA and nil at tt.
     - the larger part of the 30 MS/s loss
     - Probe runs found the cause in the switches of the amplify phase, not in the cascodes' headroom,
       the boost loops or the CM loop. A switch in series with Cs or with the next stage's capacitors
       adds lead at the crossover but load in a decaying tail. The sub-DAC switches are three times
       wider (about 100 Ω at ss_hot). The next stage's switches are the bench's load and stay.
     - the note on the settling tail at 30 MS/s (probe, trial and static-step benches); the 30 MS/s
       rows; ``make settling-sweep``
   * - R5-4
     - The sweep's measured time started at P2 at the bench and held the PH2 delay and the non-overlap
       excursion, which neither model carries, so the revised prediction ran from +18.8% (12 µA, tt)
       to −18.6% (30 µA, ss_hot) of it.
     - the sizing technique cannot size the stage at its slow corner
     - The sweep reads the stage's waveform: the time from PH2, τ fitted after 6 ns beside
       1/(2π·fc), the slew rate, and a prediction from those with the revised model's end of
       slewing. The sizer takes the stage's fixed delay (0.61 ns to the reset's release at ss_hot)
       with its source and sizes for the time left.
     - ``make settling-sweep``, recorded in the settling-sweep report; sizer and sweep tests
   * - R5-5
     - ``.ci/run`` stopped at its first pip step with "externally-managed-environment" where python3
       is the distribution's.
     - CI fails on a fresh machine
     - ``make venv`` makes build/venv from python3 and installs requirements.txt into it. The Makefile
       puts it first on PATH for every recipe, so signoff's post commands and command benches run
       from it too.
     - ``.ci/run`` on a clean clone with the distribution's python3 first on PATH
   * - P5-1
     - The decks switched the next stage from the raw bench P2, 0.28 to 0.41 ns before PH2 closes.
       With the reset held, the next stage would drain through the shorted outputs before the loop
       closed, and a remedy could meet the rows on a bench artifact.
     - risks rows met on the bench alone
     - The residue, threshold, sweep and probe decks switch the next stage through
       ``nextstage_clock``, a copy of the stage's P2 clock path. It closes 38 to 85 ps before PH2
       (83 ps at ss_hot), since its load is half of ours. Judged before any design change: 0.140% and 0.179%
       at 30 and 27 µA before, 0.141% and 0.179% after.
     - figure ``nextstage_lag_ps`` of the residue bench; the note on the 30 MS/s tolerance
   * - P5-2
     - Holding the reset until PH2 leaves about 0.16 V on the outputs, because the steered pair
       drives about 200 µA a side through the reset's 780 Ω at ss_hot.
     - the plan overstated a remedy
     - The reset is about 160 Ω (50 µm NMOS, 100 µm PMOS at L = 0.4 µm). The outputs stand 27 to
       41 mV apart where PH2 closes at 27 to 33 µA (38 mV at 27 µA, ss_hot), and the added
       junctions are in every stage run.
     - figure ``excursion_mv`` of the residue bench at the 30 MS/s tolerance corners
   * - P5-3
     - No constant delay brings the crossover-based predictions within ±10% at both ends of either
       corner, because the small-signal τ differs from 1/(β·GBW) with a sign that changes with the
       corner.
     - an aim that delays alone cannot meet
     - The prediction from the stage's own SR and τ is the one aimed at ±10%. The crossover-based
       columns stay, with their error split into its causes.
     - ``make settling-sweep``; a test of the generator on synthetic waveforms
   * - P5-4
     - The loop, noise, ota_ac and tracking decks and the model's block decks wire the blocks
       themselves and never include design/gadres.spice, so wiring estimates placed only there would
       not reach boost_phase_margin, noise, tracking_tau or the model's β·GBW. The model bench also
       ran its decks at 20 MS/s and 20 µA whatever a row set, so a 30 MS/s model row would be judged
       at 20 MS/s.
     - optimistic rows; a row judged at the wrong rate
     - Each of those decks includes the wiring cell and instantiates the parts on the nets that it
       joins, and a pytest fails where a deck joins two blocks without them. The model bench applies
       the row's fs, tamp and ibias to every deck that depends on them, with IBIAS at 1 µA per MS/s
       unless set, checks that the stage deck ran at them, and fails on any setting it does not
       apply.
     - tests/test_wiring.py; rows ``model_agreement_ss_hot`` and ``model_agreement_ss_hot_30msps``;
       tests of the model bench's settings
   * - P5-5
     - An extracted device costs about 0.17 to 0.19 CPU s in every residue run, and drawn finger by
       finger the sampler would have gone from 24 to about 150 devices.
     - breaks the CPU caps and the 30-minute aim
     - Every drawn block is simulated as Magic's netlist with each device's fingers merged into the
       one instance of its schematic (layout/merge_fingers.py), summing widths and junction areas.
       The core, the sampler and the sub-ADC extract to 219, 262 and 108 MOS fingers and are
       simulated as 13, 24 and 74 devices, as many as their schematics have.
       The stage runs 313 transistors instead of 519 and 660 wiring capacitors instead of 126, and
       a residue run takes 55 CPU seconds on average against 86 (2595 and 4026 over 47 runs).
     - the CI-time note; tests/test_merge_fingers.py
   * - I-23
     - A comparator undecided when STROBE fell left both latch outputs low: no sub-DAC level, Cs
       floating (ss_cold).
     - blocks residue_error
     - Enables decoded from DH, DL and their inverses, true literals delayed.
     - metastable bench
