# Real-number model of the stage

The model (model/gadres_stage.sv) converts one sample per rising clock edge. It samples the input onto
Cs and Cf, lets the two comparators choose D, and computes the output at the read time into the
amplify phase. The amplifier follows the revised settling model of H. Aminzadeh, R. Lotfi and
K. Mafinezhad, "Design of low-power single-stage operational amplifiers based on an optimized settling
model" (Section 4.1), which sizing/settling.py also implements. The output slews at SR while the
small-signal slope would exceed it, which is while the remaining error is above SR·τ, and then settles
exponentially with τ = 1/(β·GBW). The target is the finite-gain value plus the input offset carried to
the output:

    Vout(∞) = (2·Vin − D·Vref + Vos/β) · T0/(1 + T0),   T0 = A0·β

The read is 20 ns into P2 because the settling still shows there. On the residue bench's inputs the
model reads 0.015% of full scale at tt, and 0.65% with GBW halved. At the end of P2 both would sit
near their static error.

## Parameters

| parameter | meaning | tt value |
|---|---|---|
| GBW | gain-bandwidth of the OTA in its load, rad/s | 1.03e9 |
| SR | slew rate of the differential output, V/s | 1.46e8 |
| A0 | DC gain | 14800 (83.4 dB) |
| BETA | feedback factor Cf/(Cs + Cf + Cin + Cp) | 0.441 |
| OFFSET | input offset of the OTA, V | 0 at nominal |
| NOISE_RMS | amplify-phase noise referred to the stage input, V rms | 107e-6 |
| HIGH_OFFSET, LOW_OFFSET | comparator thresholds less ±Vref/4, V | −0.2e-3, +0.2e-3 |
| VREF | differential reference, V | 0.4 |
| READ_TIME | read time after P2 rises, s | 20e-9 |
| CS, CF, C_NEXT, C_OUT | capacitances a side for the charge sharing, F | 1p, 1p, 1p, 0.93p |
| TEMPERATURE | for the kT/C noise, K | 300.15 |
| NOISE_ON, SEED | noise switch and seed of $dist_normal | 0 or 1, 1 |

With NOISE_ON set, each sample gets the kT/C noise of the sampling capacitors, sqrt(2kT/(Cs + Cf))
differential (64 µV at 27 °C), plus NOISE_RMS. The noise bench's sampled part reads 64.2 µV at tt, so
the model computes that part itself and only the amplify part is a parameter.

## Charge sharing at the start of P2

The next stage's capacitors arrive holding a level of their own, so the OTA does not start from zero.
In P1 our output is reset to zero differential, the summing node sits at zero and the bottom plates
of Cs and Cf hold Vin. When P2 closes, Cs goes to D·Vref, Cf joins the output, and the next stage's
capacitor C_NEXT (holding the level Vh across it) joins too. Before the OTA delivers any charge, we
conserve charge at two nodes, the summing node X and the output O:

    (Cs + Cf + Csum)·X − Cf·O = Cs·D·Vref − (Cs + Cf)·Vin
    −Cf·X + (Cf + C_NEXT + C_OUT)·O = Cf·Vin + C_NEXT·Vh

Csum is the OTA input and the summing-node parasitics, taken as Cf/β − Cs − Cf so that it matches
the measured β. C_OUT is the rest of the output load (CMFB sense and refresh capacitors, junctions and
wiring), and 0.93 pF puts the whole effective load at the 2.5 pF a side of the plan. The solution O is
where the settling starts. For example, Vin = −0.4 V with the next stage holding +0.4 V starts at
+0.07 V, so the OTA has to cover 0.47 V, against 0.31 V for Vin = +0.4 V with an empty next stage.

Since C_OUT is an estimate, we checked its weight. At tt the start value only reaches the read through
e^(−20 ns/τ), which is below 50 µV for every input. With half the tail current it matters more (see
below).

## Parameter extraction

measure/model_params.py reads four block simulations that the bench runs at the corner signoff gives.
Every deck prints its results as `figure NAME = VALUE` lines, and the script refuses a missing log, a
figure line it can't parse, a value that is not a finite number, a repeated or missing figure, an
ngspice error line, and a failed measure (left at −1 by the deck).

| deck | set-up taken from | figures | parameters |
|---|---|---|---|
| benches/model/ota.sp | the OTA AC bench | servo input at `.op`, gain at 1 Hz, slew times | OFFSET, A0, SR |
| benches/model/loop.sp | the loop bench | loop gain T and OTA gain A at 1 MHz, crossover | BETA, GBW |
| benches/model/noise.sp | the noise bench | amplify, sampled and total input noise | NOISE_RMS |
| benches/model/comparator.sp | the comparator bench | both thresholds of the sub-ADC alone | HIGH_OFFSET, LOW_OFFSET |

The slew rate comes from the OTA in its amplify-phase load, open loop, with the input swinging
between −0.4 V and +0.4 V. The pair is fully steered, and we time the output difference from −0.1 V
to +0.1 V in both directions and take the mean.

β is the loop gain over the OTA gain, both read at 1 MHz in the Middlebrook run, and the crossover is
β·GBW, so GBW = ωc/β. T0 = A0·β then follows.

## The model command bench

`python3 benches/model/run.py` runs in $SIGNOFF_DIR. It writes a .spiceinit with the kit's OSDI
models there, because the header that signoff gives a command bench loads none. It then runs the four
block decks, the whole stage on transistors and the model in Icarus. The transistor run is
benches/residue.sp as it stands, with our header and cells, the stage top from design/gadres.spice,
and one extra measure that logs the next stage's held level in each cycle. The model gets the same 13
inputs and held levels, noise off, and the pipeline (model/gadres_pipeline.sv) gets a coherent sine of
1031 cycles in 4096 points at 0.39 V amplitude with noise on.

| figure | meaning |
|---|---|
| agreement_pct_fs | worst difference between model and transistors at the read, % of 0.8 V |
| residue_error_pct_fs | worst model residue against 2·Vin − D·Vref, % of 0.8 V |
| circuit_error_pct_fs | the same for the transistors |
| sndr_db | pipeline SNDR from the FFT of the rebuilt codes |
| a0_db, beta, loop_gain_db, gbw_mrad_s, crossover_mhz, phase_margin_deg, sr_v_us, offset_uv, amplify_noise_uvrms, sampled_noise_uvrms, noise_uvrms, threshold_high_error_mv, threshold_low_error_mv | the extracted parameters |

## Results at tt

Run as `signoff sim signoff/gadres.toml model --corner tt --samples 0` with the extracted core, in
about 85 s. The stage on transistors runs in a second process beside the block simulations, one
thread each.

| figure | value |
|---|---|
| agreement_pct_fs | 0.0089 |
| residue_error_pct_fs | 0.0131 |
| circuit_error_pct_fs | 0.0086 |
| sndr_db | 60.47 |
| GBW, crossover | 1065 Mrad/s, 74.6 MHz |
| SR | 154 V/µs |
| A0 | 83.3 dB |
| noise | 124 µV rms (107 amplify, 64 sampled) |

The model reads about 40 µV more error than the transistors at full scale. Most of that is the
finite-gain term 1/(A0·β), which the transistors show less of at the read.

With the PMOS load replica in the bias cell doubled in width (every VBP current halved, tail
included), the planted fault half_tail_bias, the faults check of the CI run on commit 8aa77aa gave
GBW 669 Mrad/s, SR 82 V/µs and residue_error_pct_fs 0.193, against 0.336 on transistors. The agreement
is 0.143 there, because the transistors settle more slowly than the model after the largest steps
(−0.4 V with the next stage holding +0.4 V). The probe of doc/notes/ss-hot-settling.md (commit
b4b3dad, nominal bias) shows where the circuit leaves the model at the start of P2: in the
non-overlap before P2 the output reset is open while the loop is not yet closed, and the charge of
the input switches on the summing nodes (−159 mV at ss_hot) drives the output open loop to +0.40 V,
on the far side of zero from a −0.4 V residue. The OTA then covers about 0.86 V, not the 0.47 V that
the model's charge sharing gives, and slews at 105 V/µs where the model takes the block's 149 V/µs.
After 6 ns the transistors settle as one exponential (2.76 ns at ss_hot, 1.97 ns at tt), with no
slower component. The model carries neither the non-overlap swing nor the lower in-stage slew rate.

## Failures met

**Loop gain at low frequency.** The first loop deck read T0 directly at 10 kHz, with the noiseless
1 MΩ and 1 MH DC paths of the noise bench on the top plates. The inductor resonates with the
summing-node capacitance near 100 Hz, and |T| peaked at 41,000 at 1 kHz, far above A0·β ≈ 6,500. With
plain 10 MΩ paths the path corner (about 7 kHz) lies on top of the OTA's own pole (about 11 kHz), so
there is no clean flat region either. The deck now keeps the 10 MΩ paths of the loop bench and reads β
as T/A at 1 MHz, where both fall as 1/f.

**Stage top missing.** The cells that signoff writes into $SIGNOFF_NETLIST are the library cells only,
so the residue deck could not find the `gadres` subcircuit. The deck now includes
design/gadres.spice after the cells.

**Slew window.** A first slew transient stepped the input up from the servo's operating point, where
the output starts at zero, so a rising crossing of −0.1 V never came. The input now goes to −0.4 V
first and then swings through the window both ways.

**Bias current of the block decks.** The OTA and loop decks first drew their 20 µA out of IBIAS
into ground with the 1 MΩ to ground, while the residue bench pushes 20 µA in from VDD with the 1 MΩ
to VDD. At the 0.37 V of the IBIAS pin that is 19.6 µA against 20.8 µA, 6% less current, and GBW and
SR read 4% and 6% low. Every block deck now feeds IBIAS as the residue bench does, from a parameter
`ibias` that the settling sweep sets.
