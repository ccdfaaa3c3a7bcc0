# gadres datasheet

gadres is the first stage of a 10-bit pipelined ADC on IHP SG13G2: a 1.5-bit, gain-of-two
switched-capacitor residue stage. It samples the input on Cs and Cf (1 pF a side each, cap_cmim), and
in the amplify phase it flips Cf around a gain-boosted folded-cascode OTA while Cs goes to VREFP, VCM
or VREFN as the two comparators decide. The output is 2·Vin − D·Vref with D = DH + DL − 1.

Every figure below comes from the schematic (the whole stage on transistors, junction areas from the
kit's device cards, estimated wire loads) unless it says model. No block is drawn yet, so no figure
comes from an extracted layout.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply domain |
| VINP, VINN | input | VCM ± 0.2 V | input, 0.8 Vppd full scale |
| VOUTP, VOUTN | output | VCM ± 0.2 V | residue, into the next stage's 1 pF a side |
| VREFP, VREFN | input | VCM ± 0.2 V | Vref = 0.4 V |
| VCM | input | VDD/2 | common mode of input, output and the sub-DAC middle level |
| IBIAS | input | 20 µA into the pin | every bias current is mirrored from it |
| P1, P1E, P2 | input | CMOS | non-overlapping clocks |
| DH, DL | output | CMOS | decisions Vin > +Vref/4 and Vin > −Vref/4, valid in P2 |

## Operation

P1 tracks the input on Cs and Cf through transmission gates while the top plates sit at the OTA's
input common mode VCMI and the OTA outputs are shorted. P1E falls 0.5 ns before P1. Its edge opens the
top-plate switches, which fixes the sampled charge, and strobes both comparators. In P2 the sub-DAC
switch of each Cs closes only once this cycle's decision is latched, Cf closes around the OTA and the
next stage samples the output.

| clock | at 20 MS/s | in general |
|---|---|---|
| P1 high | 0 to 23.5 ns | half period less 1.5 ns |
| P1E high | 0 to 23.0 ns | falls 0.5 ns before P1 |
| P2 high | 25.0 to 48.5 ns | starts at the half period |
| residue valid | 20 ns after P2 rises | 0.8 of the half period |

After power-up the stage needs eight cycles (400 ns at 20 MS/s) before its residue is within
specification, because the CMFB's stored level converges over several refresh cycles. The residue
bench simulates those cycles from every node at 0 V and judges the conversions after them.

## Performance

Conditions: VDD 1.08 to 1.32 V, −40 to 85 C, 20 MS/s, 1 pF a side of next-stage load holding its
previous residue, references and VCM through 10 Ω, input through 50 Ω. Corners are tt (1.2 V,
27 C), ss_cold (1.08 V, −40 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, −40 C) and ff_hot
(1.32 V, 85 C), with the kit's resistor and capacitor corners.

| row | limit | tt | worst corner | source |
|---|---|---|---|---|
| residue error, 20 ns into P2 (residue_typical, residue_error) | ≤ 0.15% of FS | 0.032% | 0.124% (ss_hot) | schematic |
| open-loop DC gain at VCM (dc_gain) | ≥ 66 dB | 83.4 dB | 77.6 dB (ss_hot) | schematic |
| open-loop DC gain at VCM ± 0.2 V | budget 66 dB | 82.1 dB | 72.1 dB (ss_hot) | schematic |
| phase margin, amplify-phase loop (phase_margin) | ≥ 60° | 90.4° | 88.6° (ff_cold) | schematic |
| phase margin, CM loop, worse of P1 and P2 (cm_phase_margin) | ≥ 60° | 79.7° | 77.9° (ff_cold) | schematic |
| phase margin, worst of four boost loops (boost_phase_margin) | ≥ 60° | 79.3° | 69.2° (ff_cold) | schematic |
| input-referred noise at 85 C, estimate (noise) | ≤ 150 µV rms | 137.8 µV | 142.6 µV (ff, 1.32 V) | schematic |
| +Vref/4 threshold error, mean ± 3σ of 30 runs (comparator_high) | ±50 mV | −18.2 to +22.3 mV | tt only | schematic |
| −Vref/4 threshold error, mean ± 3σ of 30 runs (comparator_low) | ±50 mV | −18.9 to +16.3 mV | tt only | schematic |
| power at 20 MS/s (power) | ≤ 1.5 mW | 1.26 mW | tt only | schematic |
| tracking time constant, own row (tracking_tau) | ≤ 2.3 ns | 0.99 ns | 1.36 ns (ss_hot) | schematic |
| reference drop in 10 Ω, at the residue read | budget 0.005% | 0.004% | | schematic |
| residue error at 30 MS/s, read at 13.3 ns (settling_30msps, stretch) | ≤ 0.15% of FS | 0.34% | 1.06% (ss_hot), met only at ff_cold (0.086%) | schematic |
| model against transistors (model_agreement) | ≤ 0.05% of FS | not built | | model |
| 10-bit pipeline SNDR on the model (pipeline_sndr, stretch) | ≥ 58 dB | not built | | model |

The figures come from `signoff run signoff/gadres.toml` inside `.ci/run` on a clean clone of commit
930a5b0 (SIGNOFF OPEN, every failure on the pending list). The gain at VCM ± 0.2 V is the ota_ac bench's
own figure (gain_low_db, gain_high_db) from `signoff sim signoff/gadres.toml ota_ac` on the same
design. The logic rows (logic_bench, logic_reset,
logic_setup_slack, logic_hold_slack, logic_route) wait for the correction RTL and are pending.

The noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise bench holds the stage in each phase and runs .noise. The sampled part is the
noise of the charge that P1E traps on Cs and Cf, integrated from 1 kHz to 20 GHz in the tracking
state. The amplify part is the output noise in the amplify state over the same band, divided by the
stage gain of two. The two add in power. The kit's rppd resistor was checked to make 4kTR noise in
.noise (ratio 1.00).

The comparator thresholds are the mean plus three sample sigmas of 30 mismatch runs at tt, found by a
binary search of the input on the sub-ADC alone.

## Power

| part | tt, mW |
|---|---|
| whole stage, supply plus references, VCM and IBIAS | 1.26 |
| OTA core | 0.79 |
| boost amplifiers | 0.23 |
| bias | 0.07 |
| logic, clock drivers and sub-ADC | about 0.19 |

The whole-stage figure comes from the residue bench. The OTA, boost and bias figures come from the
ota_ac bench at tt. The logic figure comes from runs outside the benches, with estimated gate loads
in place of the sampler's real gates, and is an estimate. The boost amplifiers draw about three
times their first budget, because the NMOS-cascode boost amplifiers dominated the amplify-phase noise
until their tails were raised from 5 to 28 µA.

## Sizing

The input pair is sized with the revised settling model (Aminzadeh, Lotfi, Mafinezhad, "Design of
low-power single-stage operational amplifiers based on an optimized settling model", Section 4.1).
`make size` reports, for ts = 19.5 ns, ε = 7.3e-4, β = 0.43, CL = 2.5 pF a side, a 0.44 V step and
gm/ID = 15:

| model | GBW | gm | tail |
|---|---|---|---|
| revised | 145.0 MHz | 2.28 mS | 304 µA |
| conventional | 164.0 MHz | 2.58 mS | 344 µA |

The two GBW figures differ by exactly 1/(β·ts), and the revised tail is 11.6% lower. The core runs a
330 µA tail at tt, which leaves 2.55 mS of input gm at ss_hot.

![tail current under both models](img/tail_current.png)

## Plots

![residue transfer at tt](img/residue_transfer.png)

The input steps to a new value in every P2, so each conversion tracks from the previous one, and the
first two after the wake-up are full-scale jumps in both directions. The ±0.105 V inputs were resolved
as D = 0 in the stage at tt, which redundancy allows. Their residue of ±0.21 V stays within the next
stage's range and is judged against the decided D.

![settling after full-scale jumps at tt](img/residue_settling.png)

The plots were made by `make plots` (doc/plots.py) from `make sim`, the residue bench at tt.
