# gadres datasheet

gadres is the first stage of a 10-bit pipelined ADC on IHP SG13G2: a 1.5-bit, gain-of-two
switched-capacitor residue stage. It samples the input on Cs and Cf (1 pF a side each, cap_cmim), and
in the amplify phase it flips Cf around a gain-boosted folded-cascode OTA while Cs goes to VREFP, VCM
or VREFN as the two comparators decide. The output is 2·Vin − D·Vref with D = DH + DL − 1.

The stage converts from 10 to 30 MS/s with IBIAS at 1 µA per MS/s, which every current of the stage
follows, and its residue is read at 0.8 of the half period. The OTA core, the sampler and the
sub-ADC are drawn, and every stage figure below is taken with their capacitance extraction inside the
stage. The boost amplifiers, the CMFB, the bias generator and the logic are simulated from their
schematics, with junction areas from the kit's device cards, and the wires between blocks are
estimated from the floorplan in one wiring cell. The model rows come from the real-number model, whose
parameters are simulated on the same netlists, and the logic rows from the correction RTL in Icarus and
its routed layout. The source column says which applies.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply domain |
| VINP, VINN | input | VCM ± 0.2 V | input, 0.8 Vppd full scale |
| VOUTP, VOUTN | output | VCM ± 0.2 V | residue, into the next stage's 1 pF a side |
| VREFP, VREFN | input | VCM ± 0.2 V | Vref = 0.4 V |
| VCM | input | VDD/2 | common mode of input, output and the sub-DAC middle level |
| IBIAS | input | 1 µA per MS/s into the pin (10 to 30 µA) | every bias current is mirrored from it |
| P1, P1E, P2 | input | CMOS | non-overlapping clocks |
| DH, DL | output | CMOS | decisions Vin > +Vref/4 and Vin > −Vref/4, valid in P2 |

## Operation

P1 tracks the input on Cs and Cf through transmission gates while the top plates sit at the OTA's
input common mode VCMI and the OTA outputs are shorted. P1E falls 0.5 ns before P1. Its edge opens the
top-plate switches, which fixes the sampled charge. The comparators are strobed about 100 ps later,
from the buffered PH1E, so their kickback is never sampled, and they evaluate only until P2 rises,
about 2 ns, because each evaluation takes charge from the reference taps. Their SR latches, cleared
while P1E is high, hold the decision through P2. In P2 each Cs goes to the level that the code on
DH and DL names, Cf closes around the OTA and the next stage samples the output. A comparator still
undecided when STROBE falls leaves its latch clear, which the pins and the sub-DAC alike read as not
above its threshold; if it decides later in P2, the pin and the sub-DAC level move up together, the
old level's switch opening before the new one's closes. The output reset is set by P1 and released by P2, two gates after PH2
closes Cf, so the outputs stay shorted through the non-overlap. Without it the OTA would run its
output open loop, on the charge that the input switches leave on the summing nodes, to the far side
of the coming residue.

| clock | at 20 MS/s | in general |
|---|---|---|
| P1 high | 0 to 23.5 ns | half period less 1.5 ns |
| P1E high | 0 to 23.0 ns | falls 0.5 ns before P1 |
| P2 high | 25.0 to 48.5 ns | starts at the half period |
| residue valid | 20 ns after P2 rises | 0.8 of the half period (40 ns at 10 MS/s, 13.3 ns at 30 MS/s) |

After power-up the stage needs eight cycles (400 ns at 20 MS/s) before its residue is within
specification, because the CMFB's stored level converges over several refresh cycles. The residue
bench simulates those cycles from every node at 0 V and judges the conversions after them.

## Performance

Conditions: VDD 1.08 to 1.32 V, −40 to 85 C, 20 MS/s with 20 µA of IBIAS unless a row says otherwise,
1 pF a side of next-stage load holding its previous residue, references and VCM through 10 Ω, input
through 50 Ω. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, −40 C), ss_hot (1.08 V, 85 C), ff_cold
(1.32 V, −40 C) and ff_hot (1.32 V, 85 C), with the kit's resistor and capacitor corners.

| row | limit | tt | worst corner | source |
|---|---|---|---|---|
| residue error, 20 ns into P2 (residue_typical, residue_error) | ≤ 0.15% of FS | 0.0060% | 0.021% (ss_hot) | drawn blocks extracted, rest schematic |
| residue error with the stage's own offset removed, mean + 3σ of 30 runs (residue_no_offset, own row) | ≤ 0.15% of FS | 0.037% | tt only | drawn blocks extracted, rest schematic |
| residue error at 30 MS/s and 30 µA, read 13.3 ns into P2 (settling_30msps, stretch) | ≤ 0.15% of FS | 0.012%, met | 0.0741% (ss_hot), met at every corner | drawn blocks extracted, rest schematic |
| the same with IBIAS 10% low at ss_hot and 10% high at ff_cold (residue_30msps_bias_low, residue_30msps_bias_high, own rows) | ≤ 0.15% of FS | | 0.088% (27 µA, ss_hot), 0.0098% (33 µA, ff_cold) | drawn blocks extracted, rest schematic |
| residue error at 10 MS/s and 10 µA, read 40 ns into P2 (residue_10msps, own row) | ≤ 0.15% of FS | 0.0079% | 0.0091% (ff_hot) | drawn blocks extracted, rest schematic |
| residue error at 20 MS/s with IBIAS 10% low at ss_hot and 10% high at ff_cold (residue_bias_low, residue_bias_high, own rows) | ≤ 0.15% of FS | | 0.0265% (18 µA, ss_hot), 0.012% (22 µA, ff_cold) | drawn blocks extracted, rest schematic |
| open-loop DC gain at VCM (dc_gain) | ≥ 66 dB | 85.7 dB | 80.3 dB (ss_hot) | extracted core, rest schematic |
| the same in signoff/ota_core.toml at tt, ss_hot and ff_cold (core_dc_gain, own row) | ≥ 66 dB | 85.7 dB | 80.3 dB (ss_hot) | extracted core, rest schematic |
| open-loop DC gain at VCM ± 0.2 V, 20 µA | budget 66 dB | 84.6 dB | 77.0 dB (ss_hot) | extracted core, rest schematic |
| the same at 30 µA (ss_cold, ss_hot) and at 10 µA (ss_cold) (swing_gain_30ua, swing_gain_10ua, own rows) | ≥ 66 dB | | 71.8 dB (ss_hot) at 30 µA, 86.3 dB at 10 µA | extracted core, rest schematic |
| phase margin, amplify-phase loop (phase_margin) | ≥ 60° | 86.6° | 85.5° (ff_cold) | extracted core and sampler, rest schematic |
| phase margin, CM loop, worse of P1 and P2 (cm_phase_margin) | ≥ 60° | 81.2° | 79.9° (ss_cold) | extracted core and sampler, rest schematic |
| phase margin, worst of four boost loops (boost_phase_margin) | ≥ 60° | 78.4° | 71.6° (ff_cold) | extracted core and sampler, rest schematic |
| the three margins in each of 30 mismatch runs at ff_cold and ss_hot (own rows) | ≥ 60° | | 85.4°, 80.5°, 66.8° (ff_cold) | extracted core and sampler, rest schematic |
| the three margins at 30 µA and ff_cold (own rows) | ≥ 60° | | 85.6°, 80.9°, 68.8° | extracted core and sampler, rest schematic |
| input-referred noise at 85 C, an estimate from .noise plus sampled-capacitor noise (noise) | ≤ 150 µV rms | 135.4 µV | 143.5 µV (ff_cold, ff_hot) | extracted core and sampler, rest schematic |
| +Vref/4 threshold error, mean ± 3σ of 30 runs, sub-ADC alone (comparator_high) | ±50 mV | −15.4 to +12.4 mV | tt only | extracted sub-ADC (stated on schematic, see below) |
| −Vref/4 threshold error, mean ± 3σ of 30 runs, sub-ADC alone (comparator_low) | ±50 mV | −18.9 to +17.0 mV | tt only | extracted sub-ADC (stated on schematic, see below) |
| both threshold errors of the sub-ADC alone at each corner (subadc_threshold_high, subadc_threshold_low, own rows) | ±50 mV | −1.0 mV, +0.2 mV | −4.1 mV, +3.7 mV (ss_cold) | extracted sub-ADC |
| the same, held to the 5 mV systematic budget at tt, ss_cold, ss_hot and ff_cold (drawn_threshold_high, drawn_threshold_low, own rows of signoff/subadc.toml) | ±5 mV | −1.0 mV, +0.2 mV | −4.1 mV, +3.7 mV (ss_cold) | extracted sub-ADC |
| comparator decision 5 mV past its threshold, from the strobe (drawn_decision_time, own row of signoff/subadc.toml) | ≤ 1.5 ns | 0.75 ns | 1.25 ns (ss_hot) | extracted sub-ADC |
| both threshold errors inside the stage (own rows) | ±50 mV | −0.2 mV, −0.2 mV | −2.1 mV, +1.8 mV (ss_cold) | drawn blocks extracted, rest schematic |
| +Vref/4 and −Vref/4 threshold errors inside the stage, mean ± 3σ of 30 runs (own rows) | ±50 mV | −18.4 to +19.7 mV, −16.4 to +16.8 mV | tt only | drawn blocks extracted, rest schematic |
| Cs/Cf of the drawn array, read as charge into the held summing nodes, the worse side (cs_cf_ratio, own row of signoff/sampler.toml) | ≤ 0.02% | 0.0016% | 0.0019% (ff_cold) | extracted sampler |
| power at 20 MS/s (power) | ≤ 1.5 mW | 1.34 mW | tt only | drawn blocks extracted, rest schematic |
| power at 10 and 30 MS/s (power_10msps, power_30msps, own rows) | ≤ 0.75 and 2.25 mW | 0.70 and 1.99 mW | tt only | drawn blocks extracted, rest schematic |
| tracking time constant (tracking_tau, own row) | ≤ 2.3 ns | 0.862 ns | 1.21 ns (ss_hot) | extracted sampler, rest schematic |
| strobe after PH1E (strobe_lag, own row) | ≥ 0 ps | 115 ps | 73 ps (ff_cold) | drawn blocks extracted, rest schematic |
| cycles without exactly the sub-DAC level that DH and DL name, inputs bisected to 1.5 nV of each threshold, read 20 ns into P2 (metastable_high, metastable_low, own rows) | 0 | 0, 0 | 0, 0 (tt, ss_cold and ss_hot) | drawn sub-ADC and sampler extracted, logic schematic |
| output where PH2 closes the loop, 20 MS/s | | 28 mV | 35 mV (ss_cold) | drawn blocks extracted, rest schematic |
| the next stage's switches closing against PH2, 20 MS/s | | −56 ps | −85 ps (ss_hot) | drawn blocks extracted, rest schematic |
| reference drop in 10 Ω, at the residue read | budget 0.005% | 0.0043% | 0.0064% (ff_hot) | drawn blocks extracted, rest schematic |
| model against transistors, 20 ns into P2, model noise off (model_agreement) | ≤ 0.05% of FS | 0.013% | tt only | model, against drawn blocks extracted, rest schematic |
| the same at ss_hot, at 20 MS/s and at 30 MS/s with 30 µA, read 13.3 ns into P2 (model_agreement_ss_hot, model_agreement_ss_hot_30msps, own rows) | ≤ 0.05% of FS | | 0.012% and 0.016% | model, against drawn blocks extracted, rest schematic |
| the model's own residue error, 20 ns into P2 (model_residue, own row) | ≤ 0.15% of FS | 0.0076% | tt only | model |
| slew rate of the OTA in its load from the model bench's block run (model_slew_rate, own row) | ≥ 122.2 V/µs | 145 V/µs | tt only | extracted core, rest schematic |
| correction logic around the pipeline model, failed checks (logic_bench) | 0 | 0 | no corner | RTL in Icarus |
| outputs unknown after reset (logic_reset) | 0 | 0 | no corner | RTL in Icarus |
| setup slack of the routed logic, slow and fast, 5% derate (logic_setup_slack) | ≥ 0 ns | | 37.2 ns (slow) | routed layout, stock OpenROAD flow |
| hold slack of the routed logic, slow and fast, 5% derate (logic_hold_slack) | ≥ 0 ns | | 0.0559 ns (fast) | routed layout, stock OpenROAD flow |
| routing violations of the logic (logic_route) | 0 | | 0 | routed layout, stock OpenROAD flow |
| routed logic against its final netlist, the kit's KLayout LVS deck (logic_lvs_deck, own row) | 0 mismatches | | 0 | routed layout |
| 10-bit pipeline SNDR, this stage's model first, ideal back end (pipeline_sndr, stretch) | ≥ 58 dB | 60.5 dB, met | tt only | model |

Every figure in the table comes from `signoff run` of signoff/gadres.toml, signoff/ota_core.toml,
signoff/sampler.toml and signoff/subadc.toml inside `.ci/run` on a clean clone of commit f6b6195 (CI=true, an empty HOME and the
distribution's python3 first on PATH; SIGNOFF PASS on all four configurations). The
gain at VCM ± 0.2 V at 20 µA, the output where PH2 closes (`excursion_mv`), the next stage's lag
(`nextstage_lag_ps`) and the reference drop are figures that the ota_ac and residue benches print
beside their rows, taken from the logs of the same run. The next stage's switches are driven by a
copy of the stage's own P2 clock path, and close before PH2 because their load is half of ours. The flow's
own `make lvs` compares nothing on this platform, so the kit's KLayout LVS deck is run on the routed
logic by flow/lvs.sh in its place, and the row logic_lvs stays on the pending list with that reason.

The noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise bench holds the stage in each phase and runs .noise. The sampled part is the
noise of the charge that P1E traps on Cs and Cf, integrated from 1 kHz to 20 GHz in the tracking
state. The amplify part is the output noise in the amplify state over the same band, divided by the
stage gain of two. The two add in power. The kit's rppd resistor was checked to make 4kTR noise in
.noise (ratio 1.00).

The comparator thresholds are the mean plus and minus three sample sigmas of 30 mismatch runs at tt,
found by a binary search of the input, once on the sub-ADC alone and once inside the running stage,
where the strobe and the reference taps behave as in use. comparator_high and comparator_low state
their thresholds on schematic. Since the sub-ADC is drawn, CI judges them on its extraction, and
`make comparator-schematic` runs the same 30 samples once on the schematic, outside CI. On commit f6b6195 it gave −18.2 to +22.3 mV for the +Vref/4 threshold and −18.9 to +16.3 mV for
the −Vref/4 threshold, against −15.4 to +12.4 and −18.9 to +17.0 mV on the extraction, so the
schematic is the closer of the two to ±50 mV here (27.7 mV of margin against 31.1 mV). The
schematic has no wiring inside the sub-ADC since its estimates moved to the extraction.

## Rate modes

IBIAS sets the rate: 1 µA per MS/s, with every current of the stage mirrored from it, and the
residue read at 0.8 of the half period. The cascode levels are fractions of VDD, not of IBIAS, so
the OTA keeps its headroom from 10 to 30 µA, and the core is drawn for 30 µA (the rate-mode note
has the design).

| | 10 MS/s | 20 MS/s | 30 MS/s |
|---|---|---|---|
| IBIAS | 10 µA | 20 µA | 30 µA |
| read after P2 rises | 40 ns | 20 ns | 13.3 ns |
| worst residue error, nominal IBIAS | 0.0091% (ff_hot, of tt, ss_cold and ff_hot) | 0.021% (ss_hot) | 0.0741% (ss_hot) |
| worst residue error, IBIAS 10% low at ss_hot | | 0.0265% | 0.088% |
| worst residue error, IBIAS 10% high at ff_cold | | 0.012% | 0.0098% |
| model against transistors at ss_hot | | 0.012% | 0.016% |
| power at tt | 0.70 mW | 1.34 mW | 1.99 mW |
| energy per conversion at tt | 70 pJ | 67 pJ | 66 pJ |

Every residue figure is in % of full scale, limit 0.15%. The power limit at 20 MS/s, 1.5 mW, is 75 pJ
a conversion, and the own power rows hold 10 and 30 MS/s to the same energy. At 10 MS/s the stage
spends a little more a conversion, since the cascode divider and the ladder draw the same current at
every rate. The 30 MS/s mode keeps its limit with the bench current 10% off at both ends, as the
20 MS/s mode does, because the output reset holds the outputs until the loop closes, the sub-DAC
switches are wide enough that their resistance in series with Cs no longer lengthens the settling
tail, and the input pair is drawn at 360 µm (the note on the 30 MS/s tolerance). The figures come
from the run named under Performance.

## Offset and gain error

The residue bench fits the error of its 13 conversions against the ideal residue as a gain error and
an offset. Over the 30 mismatch runs at tt of the run named under Performance:

| figure | mean | 3σ | range of mean ± 3σ |
|---|---|---|---|
| output offset | −0.25 mV | 5.1 mV | −5.4 to +4.9 mV |
| the same, referred to the stage input | −0.13 mV | 2.6 mV | −2.7 to +2.4 mV |
| gain error | +0.004% | 0.020% | −0.015 to +0.024% |
| worst residue error with the offset removed | 0.011% of FS | 0.026% of FS | up to 0.037% of FS |
| worst residue error with the offset in | 0.19% of FS | 0.35% of FS | up to 0.54% of FS |

Nearly all of the mismatch error is offset. The input pair, the folding sinks and their CMC share
contribute about equally, and the boost amplifiers and loads the rest (the offset-budget note has the
split). A stage offset adds the same voltage to every residue. The next stage's comparators see it
as a shift of their input, which the ±Vref/4 redundancy of the 1.5-bit stages absorbs, since
5 mV is small against 100 mV, and the digital correction then carries it through as a fixed offset of
the converter. It adds no nonlinearity, so the stage is held to its offset-free error, and the
converter's offset is a system figure.

## Power

| part | tt, mW at 20 MS/s |
|---|---|
| whole stage, supply plus references, VCM and IBIAS | 1.34 |
| OTA core | 0.87 |
| boost amplifiers | 0.24 |
| bias | 0.06 |
| logic, clock drivers, sub-ADC and references | about 0.17 |

The whole-stage figure comes from the residue bench and the OTA, boost and bias figures from the
ota_ac bench at tt, both in the run named under Performance. The logic figure is the difference, an
estimate. The output reset's driver and the gates of the wider sub-DAC switches raised it from about
0.12 mW. The OTA core stays inside its first budget of 0.89 mW although its tail was raised by a
quarter for 30 MS/s (the rate-mode note), and the boost amplifiers draw about three times their first
budget, because the NMOS-cascode boost amplifiers dominated the amplify-phase noise until their tails
were raised from 5 to 28 µA.

## Real-number model

model/gadres_stage.sv is a real-number SystemVerilog model of the stage for system simulation, and
model/gadres_pipeline.sv puts it in front of seven ideal 1.5-bit stages and an ideal 2-bit flash.
Each conversion samples the input with the kT/C noise of Cs and Cf, picks D with the two comparators
and their threshold errors, and works out the output at the read time. The loop takes over at the
later of PH2 closing Cf and the output reset letting go. With the reset held past PH2, as in this
design, the output starts from zero there. It slews at SR while the remaining error is above SR·τ,
where the small-signal slope would exceed SR, and then settles with τ = 1/(β·GBW) towards the
finite-gain value (2·Vin − D·Vref + Vos/β)·T0/(1 + T0), with T0 = A0·β.

The model bench (`model`) takes every parameter from block simulations of the same netlists at the
same corner, rate and bench current as its row, then runs the whole stage on transistors on the
residue bench's 13 inputs, in the same order and with the same next-stage history, and the model on
the same inputs in Icarus, its noise off. Both are read at 0.8 of the half period. The bench applies
a row's fs, tamp and ibias to every deck that depends on them and fails on a setting it does not
apply.

| parameter | block simulation | tt, 20 MS/s | ss_hot, 20 MS/s | ss_hot, 30 MS/s |
|---|---|---|---|---|
| GBW | 1/(β·τ), τ from a 10 mV step of the amplify-phase loop, timed from 10% to 1% of the step | 1447 Mrad/s | 1102 Mrad/s | 1403 Mrad/s |
| the same from the loop's crossover, ωc/β (printed, not used) | loop gain of the amplify-phase loop, β from the loop gain over the OTA gain at 1 MHz | 1353 Mrad/s | 1120 Mrad/s | 1553 Mrad/s |
| SR | OTA in its amplify-phase load, input swung through ±0.4 V | 145 V/µs | 151 V/µs | 264 V/µs |
| A0 | OTA with its CMFB and amplify-phase load, at 1 Hz | 85.7 dB | 80.3 dB | 76.5 dB |
| β | as for the crossover | 0.389 | 0.399 | 0.395 |
| offset | OTA held at zero output by a servo | 0 (below 1 µV at nominal) | 0 | 0 |
| noise | amplify-phase part of the noise bench, referred to the input (the model adds kT/C itself) | 106 µV rms | 121 µV rms | 129 µV rms |
| comparator threshold errors | sub-ADC alone, bisection | −1.0, +0.2 mV | −2.9, +2.1 mV | −2.9, +2.1 mV |
| PH2_DELAY, RELEASE_DELAY | clock deck: logic with the sampler and CMFB as load, P2 to PH2 rising and to RESET falling | 0.30, 0.41 ns | 0.45, 0.61 ns | 0.45, 0.61 ns |

| figure | tt, 20 MS/s | ss_hot, 20 MS/s | ss_hot, 30 MS/s |
|---|---|---|---|
| model against transistors (limit 0.05%) | 0.013% | 0.012% | 0.016% |
| model's own residue error | 0.0076% | 0.022% | 0.063% |
| transistors' residue error | 0.0060% | 0.021% | 0.0741% |

The crossover overstates the loop's speed where the switches in series with Cs and the next stage's
capacitors add lead, and understates it at tt, so the model takes GBW from the step. With GBW = ωc/β
and no clock delays the model read 0.075% off the transistors at 30 MS/s and ss_hot (the model note).
With its noise on (kT/C of Cs and Cf and the amplify-phase noise), a 10-bit pipeline with this
stage's model first and an ideal back end reaches 60.5 dB SNDR at tt on a coherent sine of 0.39 V
amplitude, 1031 cycles in 4096 points (60.3 and 59.9 dB at ss_hot at 20 and 30 MS/s).

With the PMOS load replica of the bias generator drawn at twice its width, every current mirrored
from it halves, the OTA tail among them. The core drawn for 30 MS/s still settles at tt with half its
bias: on a patched copy the stage read 0.040% and the model 0.065% of full scale there, inside the
limit (measured at commit ed83b81, before the core took its wide fingers). So the planted fault
(half_tail_bias) is aimed at the model bench's slew rate, held at the 122.2 V/µs that the sizer
assumes (89 V/µs under the fault), and at the residue at ss_hot with IBIAS 10% low (0.59% under the
fault, in a faults check at commit 76b5a73). The faults check of the run named under Performance
catches both.

## Correction logic

rtl/gadres_correction.sv aligns the codes of the eight 1.5-bit stages and the 2-bit flash of the
pipeline and adds them with one bit of overlap into 10 bits, Dout = Σ c_k·2^(9−k) + flash with
c_k = D_k + 1. It registers the codes, delays stage k by 9 − k cycles, and gives a sample on dout 9
cycles after its first-stage code is registered. Reset is asynchronous and active low, dout is held
at zero until dout_valid rises on the 10th edge after release, and a code of 2'b11 is read as 2.

| port | width | direction | function |
|---|---|---|---|
| clk | 1 | in | conversion clock, 50 ns at 20 MS/s |
| rst_n | 1 | in | reset, active low, released synchronously to clk |
| stage_codes | 16 | in | code of stage k in bits [2k−1:2k−2] |
| flash_code | 2 | in | back-end flash |
| dout | 10 | out | corrected word |
| dout_valid | 1 | out | dout holds a whole sample |

The logic bench runs it around the pipeline model with noise on and compares every word with an exact
reconstruction of the same stage codes, and a second bench checks reset and X propagation. The flow
bench takes it through the kit's stock OpenROAD flow and times the routed design at the slow
(1.08 V, 125 C) and fast (1.32 V, −40 C) Liberty corners with a 5% derate: 283 cells in 7245 µm², with
37.2 ns of setup slack at the slow corner and 0.0559 ns of hold slack at the fast corner, and no
routing or antenna violation. The flow's own `make lvs` compares nothing on this platform, so
flow/lvs.sh runs the kit's KLayout LVS deck in deep mode on the routed GDS against a CDL of the final
netlist, which reports 0 mismatches. The row logic_lvs stays on the pending list with that reason.

## Settling sweep

`make settling-sweep` sweeps IBIAS from 12 to 30 µA at tt and ss_hot on the whole stage, with the
drawn blocks extracted (run at commit 0883128, the design of this datasheet). At each point the
model bench's block simulations give GBW, SR and β, the loop bench gives its crossover, and a
settling run times a full-scale step (0 to ±0.4 V) to 0.073% of the step. doc/settling-sweep.md has
the tables that the command wrote, and doc/notes/settling-sweep.md the method.

The sweep also reads the stage's own waveform: the delay from P2 to PH2 closing, the output where PH2
closes, the slew rate and the time constant of the tail fitted after 6 ns. A prediction from those
with the revised model's rule for the end of slewing, where the exponential's slope has fallen to
SR, lies within −1.5% to +2.0% of the measured time at tt and −0.1% to +2.3% at ss_hot, over the
whole sweep. The predictions from the block figures alone miss by more, by +9.8 to +21.2% at tt and
by −7.1 to +13.9% at ss_hot for the revised model. The report splits that error into its causes.
They count the settling from P2 rather than from PH2, and they count n = ln(1/ε) time constants from
the end of slewing where the band lies fewer of them away. They also take the block deck's slew
rate, which is higher than the stage's own (the stage slews into about 3 pF a side), and
1/(2π·fc) in place of the tail's τ. At tt the tail is 14 to 16% faster than the crossover suggests,
and at 30 µA and ss_hot it is 5% slower, because the switches in series with Cs and the next stage's
capacitors add lead at the crossover but load in a decaying tail (the note on the settling tail at
30 MS/s).

| IBIAS | tt, measured | tt, predicted from the waveform | ss_hot, measured | ss_hot, predicted from the waveform | revised model from block figures, tt / ss_hot |
|---|---|---|---|---|---|
| 12 µA | 18.30 ns | 18.67 ns (+2.0%) | 22.96 ns | 22.93 ns (−0.1%) | +21.2% / +13.9% |
| 16 µA | 14.74 ns | 14.99 ns (+1.7%) | 18.63 ns | 18.65 ns (+0.1%) | +18.6% / +8.5% |
| 20 µA | 12.56 ns | 12.67 ns (+0.9%) | 16.05 ns | 16.13 ns (+0.5%) | +16.2% / +3.3% |
| 24 µA | 11.11 ns | 11.06 ns (−0.4%) | 14.35 ns | 14.50 ns (+1.1%) | +13.8% / −1.7% |
| 30 µA | 9.66 ns | 9.51 ns (−1.5%) | 12.69 ns | 12.98 ns (+2.3%) | +9.8% / −7.1% |

The times run from P2 rising at the bench to the last time outside 0.073% of the step, and the
report has every point of the sweep.

![settling time against IBIAS](img/settling_sweep.png)

## Layout

The OTA core is drawn by layout/ota_core.py (`make layout`) in 100 × 175 µm. The input pair is a
two-dimensional common centroid, four units of four 22.5 µm fingers of each device in ABBA over BAAB with a dummy finger at
each end of both rows. The sinks form a cross-coupled quad, and the loads, cascodes and CMC devices
are interdigitated in pairs. Substrate and well ties run along every row, so no N+ area lies more
than 10.2 µm from a substrate tie (LU.b allows 20 µm), and an NWell tie runs between every two PMOS
rows for LU.a. The core is clean in the kit's KLayout DRC
deck and matches its schematic in LVS (`signoff run signoff/ota_core.toml`), and our own script
(`make layout-rules`) measures LU.b and the wide-metal spacing rules again. Extraction is
capacitance only. It puts 110 and 109 fF of wiring on the X folding nodes, 38 and 37 fF on the Y nodes,
46 and 46 fF on the outputs and 35 and 29 fF on the inputs, with 219 fingers (the extracted netlist
of the stage in the run named under Performance).

![OTA core layout](img/ota_core_layout.png)

The sampler is drawn by layout/sampler.py in 118 × 190 µm. Its sixteen 250 fF cap_cmim units fill
the 4 × 4 middle of a 6 × 6 array inside a ring of dummies with their plates tied. Each side holds
two opposite 2 × 2 blocks, N mirroring P, and each of Cs P, Cf P, Cs N and Cf N has one unit in every
row and column, so a gradient along x or y cancels in Cs/Cf and between the sides, and both sides
meet the dummy ring on as many edges. The top plates are collected on TopMetal2 spines north of the
array towards the top-plate, reset and feedback switches, and the bottom-plate switches form a bank
south of it. The extraction keeps every unit as its own cap_cmim with no m=, and puts 39.6 and
40.1 fF from TOPP and TOPN to VSS, 11.4 fF between them and 9.4 fF from each to its own bottom
plates (the sampler layout note). Cs/Cf of the extracted array, read as charge into the held summing
nodes, is 0.0016% from one at tt and 0.0019% at ff_cold (row cs_cf_ratio of signoff/sampler.toml,
limit 0.02%).

![sampler layout](img/sampler_layout.png)

The sub-ADC is drawn by layout/subadc.py in 113 × 79 µm. Each comparator is one slice with its
decision latch, and the low comparator's slice mirrors the high one's. The input and reference pairs
are split into two-finger units placed symmetrically about the slice's axis with a dummy at each end,
and the latch and output branches face each other. The eight rhigh segments of the ladder are
interdigitated with a dummy at each end, and the taps reach each slice only on its reference lanes,
clear of the strobe and latch nodes. Both nets of every mirror pair carry the same metal and
crossings: P and Q carry 10.7 fF of wiring each and A and B 8.4 fF (the sub-ADC layout note, which
has the two design failures that set this drawing). Alone and without mismatch, the extracted
sub-ADC's thresholds lie within 4.1 mV of nominal and it decides 5 mV past a threshold in
at most 1.25 ns (ss_hot), both figures over tt, ss_cold, ss_hot and ff_cold in the rows of
signoff/subadc.toml.

![sub-ADC layout](img/subadc_layout.png)

Magic extracts every gate finger as a device. `make extract` merges each device's fingers back into
the one instance of its schematic, so the stage simulates 13 devices of the core, 24 switches and 16
units of the sampler and 74 transistors, 8 ladder segments and 3 capacitors of the sub-ADC. The
sampler and the sub-ADC are clean in the kit's DRC deck and match in LVS (`signoff run
signoff/sampler.toml`, `signoff run signoff/subadc.toml`), and `make layout-rules` measures LU.b and
the wide-metal rules on all three blocks.

## Sizing

The input pair is sized with the revised settling model (Aminzadeh, Lotfi, Mafinezhad, "Design of
low-power single-stage operational amplifiers based on an optimized settling model", Section 4.1).
The sizer takes the stage's fixed delay as an input with its source, here the 0.61 ns from P2 to the
output reset's release at ss_hot (the model bench's clock deck), and sizes for the time that is left
of the read. `make size` reports, for the read 20 ns into P2, ε = 7.3e-4, β = 0.43, CL = 2.5 pF a
side, a 0.44 V step and gm/ID = 15:

| model | GBW | gm | tail |
|---|---|---|---|
| revised | 145.9 MHz | 2.29 mS | 305.5 µA |
| conventional | 165.0 MHz | 2.59 mS | 345.5 µA |

For 30 MS/s (the read at 13.33 ns less the same delay) the same command reports:

| model | GBW | gm | tail |
|---|---|---|---|
| revised | 222.4 MHz | 3.49 mS | 465.7 µA |
| conventional | 251.5 MHz | 3.95 mS | 526.6 µA |

The two GBW figures differ by exactly 1/(β·ts), and the revised tail is 11.6% lower at both rates.
The core is drawn for 30 µA: its tail runs about 390 µA at 20 µA and tt, and about 600 µA at 30 µA and
ss_hot. That is more than the revised model asks for at ss_hot, because the stage's β is 0.39 rather
than 0.43, it slews into more load than the block deck, and the switches in series with its
capacitors lengthen the tail (see the settling sweep).

![tail current under both models](img/tail_current.png)

## Plots

![residue transfer at tt](img/residue_transfer.png)

The input steps to a new value in every P2, so each conversion tracks from the previous one, and the
first two after the wake-up are full-scale jumps in both directions. The inputs of ±0.105 V and
±0.095 V, 5 mV on either side of the thresholds, resolve as D = ±1 and D = 0 at tt.

![settling after full-scale jumps at tt](img/residue_settling.png)

The plots were made by `make plots` (doc/plots.py) from `make sim`, the residue bench at tt, on
commit 1964628.
