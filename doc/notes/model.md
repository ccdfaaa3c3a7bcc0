# Real-number model of the stage

The model (model/gadres_stage.sv) converts one sample per rising clock edge. It samples the input onto
Cs and Cf, lets the two comparators choose D, and computes the output at the read time into the
amplify phase. The amplifier follows the revised settling model of H. Aminzadeh, R. Lotfi and
K. Mafinezhad, "Design of low-power single-stage operational amplifiers based on an optimized settling
model" (Section 4.1), which sizing/settling.py also implements. The output slews at SR while the
small-signal slope would exceed it, which is while the remaining error is above SR·τ, and then settles
exponentially with τ. The target is the finite-gain value plus the input offset carried to the output:

    Vout(∞) = (2·Vin − D·Vref + Vos/β) · T0/(1 + T0),   T0 = A0·β

The settling starts when the loop takes over, not at the rise of P2. PH2 closes Cf a few hundred
picoseconds after P2 rises, and the output reset lets go of the outputs later still, so the model
counts the read time from the later of the two:

    t = READ_TIME − max(PH2_DELAY, RELEASE_DELAY)

τ = 1/(β·GBW), where GBW is the bandwidth that gives the loop's own closed-loop time constant,
measured with a small step in the loop deck. The crossover alone would give ωc/β, but the switches in
series with Cs and the next stage's capacitors add lead at the crossover and load in the tail (the
note on the settling tail at 30 MS/s), so the stage settles up to 18% slower than its crossover
suggests (see below). At 30 MS/s and ss_hot the model with GBW = ωc/β reads 0.075% of full scale off
the transistors, and 0.020% with GBW from the step.

## Parameters

| parameter | meaning | tt value, 20 µA |
|---|---|---|
| GBW | 1/(β·τ) with τ the closed-loop step's time constant in the amplify phase, rad/s | 1.33e9 (τ 1.87 ns) |
| SR | slew rate of the differential output, V/s | 1.42e8 |
| A0 | DC gain | 18000 (85.1 dB) |
| BETA | feedback factor Cf/(Cs + Cf + Cin + Cp) | 0.403 |
| OFFSET | input offset of the OTA, V | 0 at nominal |
| NOISE_RMS | amplify-phase noise referred to the stage input, V rms | 105e-6 |
| HIGH_OFFSET, LOW_OFFSET | comparator thresholds less ±Vref/4, V | −0.2e-3, +0.2e-3 |
| PH2_DELAY | from P2 rising to PH2 closing Cf, s | 0.30e-9 |
| RELEASE_DELAY | from P2 rising to the output reset opening, s (negative if before P2) | 0.41e-9 |
| VREF | differential reference, V | 0.4 |
| READ_TIME | read time after P2 rises, s | 20e-9 |
| CS, CF, C_NEXT, C_OUT | capacitances a side for the charge sharing, F | 1p, 1p, 1p, 0.93p |
| TEMPERATURE | for the kT/C noise, K | 300.15 |
| NOISE_ON, SEED | noise switch and seed of $dist_normal | 0 or 1, 1 |

With NOISE_ON set, each sample gets the kT/C noise of the sampling capacitors, sqrt(2kT/(Cs + Cf))
differential (64 µV at 27 °C), plus NOISE_RMS. The noise bench's sampled part reads 64.0 µV at tt, so
the model computes that part itself and only the amplify part is a parameter.

## Where the settling starts

The stage now holds its output reset from P1 until two gates after PH2 has closed Cf. The outputs are
still shorted when the loop closes, so the model starts the settling from zero at RELEASE_DELAY. The
next stage's capacitors, which arrive holding a level of their own, are shorted out by the reset too.
On transistors the output at the release lies within ±40 mV of zero, set by the summing nodes across
the 160 Ω of the reset, and the model leaves that out.

A design that opens the reset with P1 (RELEASE_DELAY below PH2_DELAY) starts from charge sharing
instead. In P1 our output is reset to zero differential, the summing node sits at zero and the bottom
plates of Cs and Cf hold Vin. When P2 closes, Cs goes to D·Vref, Cf joins the output, and the next
stage's capacitor C_NEXT (holding the level Vh across it) joins too. Before the OTA delivers any
charge, we conserve charge at the summing node X and the output O:

    (Cs + Cf + Csum)·X − Cf·O = Cs·D·Vref − (Cs + Cf)·Vin
    −Cf·X + (Cf + C_NEXT + C_OUT)·O = Cf·Vin + C_NEXT·Vh

Csum is the OTA input and the summing-node parasitics, taken as Cf/β − Cs − Cf so that it matches
the measured β. C_OUT is the rest of the output load (CMFB sense and refresh capacitors, junctions and
wiring), and 0.93 pF puts the whole effective load at the 2.5 pF a side of the plan. The solution O is
where the settling starts. The model does not carry the open-loop excursion of such a design in the
non-overlap (see the note "The first 6 ns of a full-scale step at ss_hot"), which the held reset
removes.

## Why the loop settles slower than its crossover

At ss_hot and 30 µA the loop deck's crossover is 94.9 MHz, which gives 1/(2π·fc) = 1.68 ns, but a
10 mV step in the same deck falls with 1.98 ns from 10% to 1%, and the whole stage's residue falls
with 1.97 to 1.98 ns from 6 to 11 ns (VOUTP − VOUTN in cycles 9 and 10, full-scale steps, of a rerun of
run ss30_a's stage deck that wrote the waveform, in build/helperC/ana30). The
loop gain is not a clean 1/f near the crossover. |T|·f reads 89.4 MHz at 1 MHz and rises to 94.9 MHz
at the crossover and 122 MHz at 300 MHz, because the next stage's 1 pF sits behind its sampling
switches and drops out of the load at high frequency. That lifts the crossover, while the next stage's
capacitors still charge through the switches at the slower rate.

We tested this on a copy of run ss30_a's loop deck with each of the next stage's switches bypassed by
1 Ω, all capacitors kept. The low-frequency loop gain stayed at 89.4, the crossover fell to 90.8 MHz
(1.75 ns), and the step now falls with 1.62 ns, faster than the crossover. The same deck computed from
its AC transfer (the closed-loop step integrated from the AC result) follows the transient to within
0.5% of the step up to 6 ns, so the slow settling is the small-signal loop and not a transient effect.

At tt and 20 µA the step time constant is 1.87 ns against 1.95 ns from the crossover, and at ss_hot
and 20 µA 2.44 ns against 2.28 ns. The higher the current, the nearer the crossover comes to the
switches' own corner.

## Parameter extraction

measure/model_params.py reads five block simulations that the bench runs at the corner signoff gives.
Every deck prints its results as `figure NAME = VALUE` lines, and the script refuses a missing log, a
figure line it can't parse, a value that is not a finite number, a repeated or missing figure, an
ngspice error line, and a failed measure (left at −1, or 1e9 for a delay, by the deck).

| deck | set-up taken from | figures | parameters |
|---|---|---|---|
| benches/model/ota.sp | the OTA AC bench | servo input at `.op`, gain at 1 Hz, slew times | OFFSET, A0, SR |
| benches/model/loop.sp | the loop bench | loop gain T and OTA gain A at 1 MHz, crossover, step times | BETA, GBW |
| benches/model/noise.sp | the noise bench | amplify, sampled and total input noise | NOISE_RMS |
| benches/model/comparator.sp | the comparator bench | both thresholds of the sub-ADC alone | HIGH_OFFSET, LOW_OFFSET |
| benches/model/clock.sp | the residue bench's clocks | P2 to PH2 rising, P2 to RESET falling | PH2_DELAY, RELEASE_DELAY |

The slew rate comes from the OTA in its amplify-phase load, open loop, with the input swinging
between −0.4 V and +0.4 V. The pair is fully steered, and we time the output difference from −0.1 V
to +0.1 V in both directions and take the mean.

β is the loop gain over the OTA gain, both read at 1 MHz in the Middlebrook run, and the crossover is
β times the crossover's GBW, ωc/β, which the bench prints as gbw_mrad_s. T0 = A0·β then follows. The loop deck's voltage injection sources also carry a
10 mV differential step at 2 ns, and the deck times the output error through 10% and 1% of the step
(the last crossing of each). τ is the time between the two over ln 10, and the model's GBW is
1/(β·τ), printed as settling_gbw_mrad_s.

The clock deck drives the logic with the residue bench's clock sources (50 Ω, 0.2 ns edges) at the
run's rate, with the sampler and the CMFB as the load of its drivers and every analog node on a source.
It measures the third cycle of a cold start, all edges at mid-rail. At ss_hot it gives 0.44 ns and
0.61 ns, where the whole stage shows 0.43 to 0.45 ns and 0.60 to 0.61 ns.

## The model command bench

`python3 benches/model/run.py` runs in $SIGNOFF_DIR. It writes a .spiceinit with the kit's OSDI
models there, because the header that signoff gives a command bench loads none. It then runs the five
block decks, the whole stage on transistors and the model in Icarus. The transistor run is
benches/residue.sp as it stands, with our header and cells, the stage top from design/gadres.spice,
and one extra measure that logs the next stage's held level in each cycle. The model gets the same 13
inputs and held levels, noise off, and the pipeline (model/gadres_pipeline.sv) gets a coherent sine of
1031 cycles in 4096 points at 0.39 V amplitude with noise on.

A row's `at` values reach the bench as SIGNOFF_FS, SIGNOFF_TAMP and SIGNOFF_IBIAS. The bench runs at
20 MS/s and reads at 0.8 of the half period unless they are set, and IBIAS follows the rate at 1 µA per
MS/s unless SIGNOFF_IBIAS is set, as in the residue bench. Each deck gets `.param` lines just before its
`.end` for the settings that it depends on, and a deck that declares no such parameter fails.

| deck | takes |
|---|---|
| residue (whole stage) | fs, tamp, ibias |
| ota, loop, noise | ibias |
| comparator, clock | fs |

The model's READ_TIME is tamp, and the bench checks that the stage deck wrote the same fs and tamp into
its sample file. Any other SIGNOFF_ variable than the ones signoff always sets (DIR, HEADER, NETLIST,
CORNER, PROCESS, VDD, TEMP, SEED, RES, CAP, HBT) makes the bench fail, so that no row is reported at a
setting the bench never applied. The OTA deck's slew run uses fixed windows that do not depend on the
rate.

| figure | meaning |
|---|---|
| agreement_pct_fs | worst difference between model and transistors at the read, % of 0.8 V |
| residue_error_pct_fs | worst model residue against 2·Vin − D·Vref, % of 0.8 V |
| circuit_error_pct_fs | the same for the transistors |
| sndr_db | pipeline SNDR from the FFT of the rebuilt codes |
| a0_db, beta, loop_gain_db, gbw_mrad_s, crossover_mhz, phase_margin_deg, tau_ns, crossover_tau_ns, sr_v_us, offset_uv, amplify_noise_uvrms, sampled_noise_uvrms, noise_uvrms, threshold_high_error_mv, threshold_low_error_mv, ph2_delay_ns, release_delay_ns | the extracted parameters (crossover_tau_ns is 1/(2π·fc), for comparison with tau_ns) |
| fs_mhz, read_ns, ibias_ua | the settings the bench ran at |

## Results

All three runs are on commit 95d9181 with the uncommitted change of the working tree that holds the
output reset until after PH2 (RESET from design/logic.spice to design/sampler.spice) and drives the
benches' next stage through nextstage_clock, with the extracted OTA core. design/*.spice was the same
in all three. The stage's residue deck printed excursion_mv of 27.6 (tt), 34.8 (ss_hot, 20 MS/s) and
42.8 (ss_hot, 30 MS/s) in these runs.

| run | command |
|---|---|
| tt20 | `signoff sim signoff/gadres.toml model --corner tt --samples 0 --out build/helperC/tt20` |
| ss20_b | `signoff sim signoff/gadres.toml model --corner ss_hot --samples 0 --out build/helperC/ss20_b` |
| ss30_c | the same at ss_hot with `--at fs=30e6 --at tamp=13.3e-9 --out build/helperC/ss30_c` |

| figure | tt, 20 MS/s | ss_hot, 20 MS/s | ss_hot, 30 MS/s |
|---|---|---|---|
| agreement_pct_fs | 0.0117 | 0.0112 | 0.0202 |
| residue_error_pct_fs | 0.0084 | 0.0303 | 0.1007 |
| circuit_error_pct_fs | 0.0038 | 0.0314 | 0.1209 |
| sndr_db | 60.50 | 60.28 | 59.53 |
| IBIAS (µA) | 20 | 20 | 30 |
| GBW (Mrad/s) | 1272 | 1063 | 1459 |
| β | 0.403 | 0.412 | 0.409 |
| tau_ns, crossover_tau_ns | 1.87, 1.95 | 2.44, 2.28 | 1.98, 1.68 |
| SR (V/µs) | 142 | 148 | 251 |
| PH2, release after P2 (ns) | 0.30, 0.41 | 0.44, 0.61 | 0.44, 0.61 |

Each run took about 80 s. An earlier run of ss30_c's command (ss30_b, the same design and model
equations) gave the same figures to every printed digit. At tt the model reads about 90 µV more error than the transistors at full
scale, which is the finite-gain term 1/(A0·β) that the transistors show less of at the read. At ss_hot
and 30 MS/s the model reads 0.81 mV at full scale where the transistors read 0.65 to 0.97 mV. What is
left there comes from the ±40 mV that the outputs hold at the release, which helps or hurts depending
on the cycle.

With the same stage run, the model's parameters changed one at a time (Icarus only, on the files of
ss30_b) gave this agreement at ss_hot and 30 MS/s:

| model | agreement_pct_fs |
|---|---|
| as built | 0.0202 |
| τ = 1/(2π·fc) | 0.0754 |
| no delay, charge sharing from the rise of P2 | 0.0379 |
| SR at 70% of the block's | 0.0201 |

The step from the held reset is at most about 0.45 V, below SR·τ = 0.50 V, so the model does not slew
at 30 µA and the lower in-stage slew rate changes nothing at the read. We therefore left SR as the
block deck gives it.

Before these terms, with the block decks already at 30 µA, the model read 0.080% against the
transistors at ss_hot and 30 MS/s (`--out build/helperC/ss30_a`, the same design state). With the
block decks still at 20 µA, as the bench ran before it took the row's settings, the parameters came
from the wrong current for every row at 30 MS/s.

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
SR read 4% and 6% low. Every block deck now feeds IBIAS as the residue bench does.

**Settings of a row.** The block decks set `.param ibias=20u` after the header, which overrode the
header's ibias, and the comparator deck was timed for 20 MS/s. A row at 30 MS/s got the stage at
30 µA and the model's parameters at 20 µA. The bench now appends every setting at the end of each deck
that takes it and fails on one it does not apply.

**A new line in the residue bench.** The bench used to extend the residue deck's `.save` line, and
failed with "no '.save v(xdut.ph1e) v(xdut.strobe)' to replace" once that line gained more nodes. It
now adds a `.save` line of its own before `.control`.

**Icarus.** A conditional expression `first = RESET_HELD ? 0.0 : shared_start(...)` made vvp crash
(segmentation fault, Icarus 13.0) whenever the function branch was taken, so the model uses if/else.
iverilog also keeps the default of a parameter whose -P value it cannot parse and only prints
"error: invalid value specified for defparam", with exit status 0. The bench now fails on any
"error:" in the Icarus log.
