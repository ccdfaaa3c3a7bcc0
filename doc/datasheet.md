# gadres datasheet

gadres is the first stage of a 10-bit pipelined ADC on IHP SG13G2: a 1.5-bit, gain-of-two
switched-capacitor residue stage. It samples the input on Cs and Cf (1 pF a side each, cap_cmim), and
in the amplify phase it flips Cf around a gain-boosted folded-cascode OTA while Cs goes to VREFP, VCM
or VREFN as the two comparators decide. The output is 2·Vin − D·Vref with D = DH + DL − 1.

The OTA core is drawn, and every stage figure below is taken with its capacitance extraction inside
the stage. The other blocks are simulated from their schematics, with junction areas from the kit's
device cards and estimated wire loads. The source column says which applies. No figure comes from the
model yet.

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
top-plate switches, which fixes the sampled charge. The comparators are strobed about 100 ps later,
from the buffered PH1E, so their kickback is never sampled, and they evaluate only until P2 rises,
about 2 ns, because each evaluation takes charge from the reference taps. Their SR latches hold the
decision through P2. In P2 the sub-DAC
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
| residue error, 20 ns into P2 (residue_typical, residue_error) | ≤ 0.15% of FS | 0.0078% | 0.097% (ss_hot) | extracted core, rest schematic |
| residue error with the stage's own offset removed, mean + 3σ of 30 runs (residue_no_offset, own row) | ≤ 0.15% of FS | 0.033% | tt only | extracted core, rest schematic |
| open-loop DC gain at VCM (dc_gain) | ≥ 66 dB | 83.4 dB | 77.6 dB (ss_hot) | extracted core, rest schematic |
| open-loop DC gain at VCM ± 0.2 V | budget 66 dB | 82.1 dB | 72.1 dB (ss_hot) | extracted core, rest schematic |
| phase margin, amplify-phase loop (phase_margin) | ≥ 60° | 90.0° | 88.3° (ff_cold) | extracted core, rest schematic |
| phase margin, CM loop, worse of P1 and P2 (cm_phase_margin) | ≥ 60° | 78.6° | 76.7° (ff_cold) | extracted core, rest schematic |
| phase margin, worst of four boost loops (boost_phase_margin) | ≥ 60° | 79.9° | 69.5° (ff_cold) | extracted core, rest schematic |
| the three margins in each of 30 mismatch runs at ff_cold and ss_hot (own rows) | ≥ 60° | | 88.1°, 76.2°, 61.9° (ff_cold) | extracted core, rest schematic |
| input-referred noise at 85 C, estimate (noise) | ≤ 150 µV rms | 136.7 µV | 140.6 µV (ss, 1.08 V) | extracted core, rest schematic |
| +Vref/4 threshold error, mean ± 3σ of 30 runs, sub-ADC alone (comparator_high) | ±50 mV | −18.4 to +19.7 mV | tt only | schematic |
| −Vref/4 threshold error, mean ± 3σ of 30 runs, sub-ADC alone (comparator_low) | ±50 mV | −16.6 to +16.5 mV | tt only | schematic |
| both threshold errors inside the stage (own rows) | ±50 mV | ±0.6 mV | ±2.1 mV (ff_cold) | extracted core, rest schematic |
| +Vref/4 and −Vref/4 threshold errors inside the stage, mean ± 3σ of 30 runs (own rows) | ±50 mV | −15.7 to +19.3 mV, −20.4 to +18.4 mV | tt only | extracted core, rest schematic |
| power at 20 MS/s (power) | ≤ 1.5 mW | 1.28 mW | tt only | extracted core, rest schematic |
| tracking time constant (tracking_tau, own row) | ≤ 2.3 ns | 0.99 ns | 1.36 ns (ss_hot) | schematic |
| strobe after PH1E (strobe_lag, own row) | ≥ 0 ps | 102 ps | 65 ps (ff_cold) | extracted core, rest schematic |
| reference drop in 10 Ω, at the residue read | budget 0.005% | 0.0043% | 0.0064% (ff_hot) | extracted core, rest schematic |
| residue error at 30 MS/s, read at 13.3 ns (settling_30msps, stretch) | ≤ 0.15% of FS | 0.32%, not met | 1.05% (ss_hot), met only at ff_cold (0.060%) | extracted core, rest schematic |
| model against transistors (model_agreement) | ≤ 0.05% of FS | not built | | model |
| 10-bit pipeline SNDR on the model (pipeline_sndr, stretch) | ≥ 58 dB | not built | | model |

Every figure in the table comes from `signoff run signoff/gadres.toml` inside `.ci/run` on a clean
clone of commit 54c5f2b (SIGNOFF OPEN, every failure on the pending list). The gain at VCM ± 0.2 V and
the reference drop are figures that the ota_ac and residue benches print beside their rows, taken from
the logs of the same run. The logic rows (logic_bench, logic_reset, logic_setup_slack,
logic_hold_slack, logic_route) wait for the correction RTL and are pending. The stretch row at
30 MS/s is missed at four of the five corners. It is printed and gates nothing.

The noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise bench holds the stage in each phase and runs .noise. The sampled part is the
noise of the charge that P1E traps on Cs and Cf, integrated from 1 kHz to 20 GHz in the tracking
state. The amplify part is the output noise in the amplify state over the same band, divided by the
stage gain of two. The two add in power. The kit's rppd resistor was checked to make 4kTR noise in
.noise (ratio 1.00).

The comparator thresholds are the mean plus and minus three sample sigmas of 30 mismatch runs at tt,
found by a binary search of the input, once on the sub-ADC alone and once inside the running stage,
where the strobe and the reference taps behave as in use.

## Offset and gain error

The residue bench fits the error of its 13 conversions against the ideal residue as a gain error and
an offset. Over the 30 mismatch runs of the same CI run at tt:

| figure | mean | 3σ | range of mean ± 3σ |
|---|---|---|---|
| output offset | −0.58 mV | 6.4 mV | −7.0 to +5.8 mV |
| the same, referred to the stage input | −0.29 mV | 3.2 mV | −3.5 to +2.9 mV |
| gain error | −0.010% | 0.024% | −0.034 to +0.013% |
| worst residue error with the offset removed | 0.014% of FS | 0.018% of FS | up to 0.033% of FS |
| worst residue error with the offset in | 0.23% of FS | 0.50% of FS | up to 0.73% of FS |

Nearly all of the mismatch error is offset. The input pair, the folding sinks and their CMC share
contribute about equally, and the boost amplifiers and loads the rest (the offset-budget note has the
split). A stage offset adds the same voltage to every residue. The next stage's comparators see it
as a shift of their input, which the ±Vref/4 redundancy of the 1.5-bit stages absorbs, since
6 mV is small against 100 mV, and the digital correction then carries it through as a fixed offset of
the converter. It adds no nonlinearity, so the stage is held to its offset-free error, and the
converter's offset is a system figure.

## Power

| part | tt, mW |
|---|---|
| whole stage, supply plus references, VCM and IBIAS | 1.28 |
| OTA core | 0.79 |
| boost amplifiers | 0.23 |
| bias | 0.07 |
| logic, clock drivers, sub-ADC and references | about 0.18 |

The whole-stage figure comes from the residue bench and the OTA, boost and bias figures from the
ota_ac bench at tt, both in the CI run named above. The logic figure is the difference, an estimate. The boost amplifiers draw about three
times their first budget, because the NMOS-cascode boost amplifiers dominated the amplify-phase noise
until their tails were raised from 5 to 28 µA.

## Layout

The OTA core is drawn by layout/ota_core.py (`make layout`) in 72 × 117 µm. The input pair is a
two-dimensional common centroid, four units of each device in ABBA over BAAB with a dummy finger at
each end of both rows. The sinks form a cross-coupled quad, and the loads, cascodes and CMC devices
are interdigitated in pairs. Substrate and well ties run along every row, so no N+ area lies more
than 9.6 µm from a substrate tie (LU.b allows 20 µm). The core is clean in the kit's KLayout DRC
deck and matches its schematic in LVS (`signoff run signoff/ota_core.toml`), and our own script
(`make layout-rules`) measures LU.b and the wide-metal spacing rules again. Extraction is
capacitance only. It puts 69 and 67 fF of wiring on the X folding nodes, 27 and 25 fF on the Y nodes,
31 and 30 fF on the outputs and 20 and 16 fF on the inputs (the extracted netlist of
`signoff run signoff/ota_core.toml` in the same CI run).

![OTA core layout](img/ota_core_layout.png)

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
first two after the wake-up are full-scale jumps in both directions. The inputs of ±0.105 V and
±0.095 V, 5 mV on either side of the thresholds, resolve as D = ±1 and D = 0 at tt.

![settling after full-scale jumps at tt](img/residue_settling.png)

The plots were made by `make plots` (doc/plots.py) from `make sim`, the residue bench at tt.
