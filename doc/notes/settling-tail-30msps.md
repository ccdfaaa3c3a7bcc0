# Settling tail at 30 MS/s

In the amplify phase the OTA drives its load and its feedback network through switches. Cf hangs on
the feedback switch, Cs on the sub-DAC switch to VREFP, VCM or VREFN, and the next stage's 1 pF a side
on its sampling and top-plate switches. At ss_hot these switches stand at 130 to 710 Ω, and their
resistance in series with the capacitors is what makes the tail of a full-scale step slower than the
loop's crossover promises. With the sub-DAC switches three times wider, the tail at 30 µA and ss_hot
is 4% slower than the crossover instead of 14%, and the residue at 30 MS/s reads 0.098% of full
scale instead of 0.141%.

## The gap

The residue of cycle 9 of the residue bench (−0.4 V residue after +0.4 V) falls from 6 ns into P2 to
the read at 13.3 ns as one exponential. At ss_hot and 30 µA it decays with 1.87 ns against its own
final value, while the loop bench crosses at 97.1 MHz with 91.7° of margin, which is 1.64 ns for a
single pole. At tt the same conversion is 8% faster than the crossover, and at ss_hot with 20 µA it is
4% slower.

A resistor R in series with a capacitor C adds the admittance sC/(1 + sRC) to its node. At the
crossover, on the jω axis, that is a little less than ωC and brings phase lead, so the loop crosses
higher and with more margin than the capacitor alone would let it. A tail that decays as exp(−t/τ)
sits on the negative real axis, s = −1/τ, where the same branch looks like C/(1 − RC/τ), a larger
capacitor. As an example, the sub-DAC switch and Cs make RC = 0.3 ns, so with τ = 1.9 ns the tail sees
Cs 19% larger. The next stage's switches and its 1 pF make 0.5 to 0.75 ns, which the tail sees as 38
to 65% more load. Read through the input pair's 2.25 mS and β = 0.43, the loop sees 1.59 pF of load at
its crossover and 1.87 pF in the small step below.

The switches have the least overdrive at ss_hot, 1.08 V, with their terminals near mid-rail, so RC is
largest there. At tt, 1.2 V, every one of them has about half the resistance. At 20 µA the tail is 1.5
times longer, so RC/τ is smaller. This is likely also the 9% that the note on the first 6 ns of a
full-scale step at ss_hot left open at 20 µA, though that commit was not run again.

## Runs

Figures marked A ran on commit 95d9181 with the next stage switched through `nextstage_clock` (the
bench change committed as 95c04a6). Those marked B ran on commit c998590, which also holds the output
reset until PH2 closes the loop. Both ran from copies of the tree with the drawn core extracted
(`python3 layout/ota_core.py`, then signoff's own extraction), never on the core's schematic. Every
figure is cycle 9 at ss_hot, 30 µA, 30 MS/s, read at 13.3 ns, unless a row says otherwise.

| bench | command, from the copy's root |
|---|---|
| probe | `signoff sim benches/probe.toml probe --corner ss_hot --samples 0 --at fs=30e6 --at tamp=13.3e-9 --at ibias=30e-6` |
| trial | the same with `probe_trial` and `--at shunt=MASK`, `--at hold=1` or `--at cmideal=1` |
| static loop | `signoff sim benches/probe.toml static_loop --corner ss_hot --samples 0 --at ibias=30e-6`, with `--at dac=1` where stated |
| static step | the same with `static_step` |
| loop | `signoff sim signoff/gadres.toml loop --corner ss_hot --samples 0 --at ibias=30e-6` |

These runs were made with the sampler on its schematic. Since the sampler is drawn and extracted,
the static decks need `--schematic`, because they read the switches' currents by device name and
the extraction renumbers the devices. That puts every block on its schematic, the core included, so
their figures can differ from those below.

The probe bench is the residue bench with the stage's inner nodes written out. It prints two time
constants of the stretch from 6 ns to the read. `tau_ns` fits ln|error| against the ideal residue,
as the earlier notes did. `tau_final_ns` (benches/probe/tail.py) fits an exponential with its final
value free, so the static error at the read does not stretch it. Here that error is 0.25 mV, about
what the 71 dB of gain at the swing ends leaves. Until now a probe run given `--at fs`, `tamp` or
`ibias` ran at 20 MS/s all the same, because the deck's own defaults came after signoff's header.
benches/probe/run.py now repeats the header's parameters at the end of the deck.

The static decks (benches/probe/static.py) take the loop bench's circuit as it stands in P2 and set
the sub-DAC code with `--at dac`. D = +1 holds the outputs at VCM ∓ 0.2 V, D = −1 at VCM ± 0.2 V.
`static_loop` runs the loop bench there and also prints every crossing, the on-resistance of each
switch, and the transconductance with both outputs shorted at AC. The −3 dB point of the latter is
the folding-node corner. `static_step` drops 10 fC a side onto the summing nodes and fits the output
from 6 ns to 13.3 ns after the charge starts, with its final value free. It gives 1.93 ns, where the
probe gives 1.87 ns against the final value and 1.98 ns against the ideal residue, so the small signal
already carries the whole gap.

## The candidates

Each candidate was tested with a run, state A.

| trial | tau_ns | tau_final_ns | error at the read (mV) | static step (ns) |
|---|---|---|---|---|
| as drawn | 1.98 | 1.87 | 1.13 | 1.93 |
| outputs held at VCM ∓ 0.2 V (D = +1) | | | | 1.89 |
| X boost compensation halved (X loops at 158 MHz) | 2.09 | 2.04 | 1.41 | 2.03 |
| X boost compensation doubled (X loops at 117 MHz) | 1.54 | 1.86 | 0.33 | 1.90 |
| bias lines held (`hold=1`) | 1.92 | 1.82 | 1.01 | |
| ideal CM loop beside the CMFB (`cmideal=1`) | 1.91 | 1.76 | 0.95 | |
| every switch of P2 shunted by 10 Ω (`shunt=15`) | 1.65 | 1.42 | 0.38 | 1.56 |
| sub-DAC switches shunted (`shunt=1`) | 1.84 | 1.66 | 0.66 | 1.77 |
| both of the next stage's switches shunted (`shunt=12`) | 1.82 | 1.48 | 0.64 | 1.56 |
| its sampling switches alone (`shunt=4`) | 1.88 | 1.62 | 0.81 | |
| its top-plate switches alone (`shunt=8`) | 1.84 | 1.68 | 0.80 | |
| feedback switches shunted (`shunt=2`) | 2.06 | 2.00 | 1.37 | 2.09 |

The boost trials ran on copies whose Xcomp capacitor in ota_boost_x was 7.78 µm or 15.56 µm square
in place of 11 µm.

**Swing ends.** With the outputs held at VCM ∓ 0.2 V the loop crosses at 100.0 MHz with 92.7°, where
the balanced point gives 97.1 MHz and 91.7°. The transconductance corner stays at 717 MHz (716 MHz
balanced). The boost loops on the squeezed side cross lower, the X loop of the low output at 118 MHz
and the Y loop of the high output at 112 MHz, against 134 to 138 MHz balanced. The small step settles
with 1.89 ns against 1.93 ns. The loop is no slower at the ends, so the cascodes' headroom is not the
cause.

**Boost doublets.** A doublet would make the tail follow the speed of the boost loops. Moving the X
loops from 134 up to 158 MHz made the small step slower (2.03 ns), and moving them down to 117 MHz left
it at 1.90 ns. In the full step a larger X capacitor makes the X loops recover more slowly from the
slewing. That slow part has the opposite sign and cancels part of the error at the read (0.33 mV),
but the output keeps moving after the read, and its fitted final value lies 0.72 mV beyond the ideal
one. It is a new slow component, not a faster tail. A copy of the state A probe deck edited by hand to
replace the four boost amplifiers with ideal ones (gain 100, no slewing) gave 1.96 ns against the
final value.

**CM loop and bias.** Holding VX, VY, VBN, VBP, VBB, VCMI and VCMREF from 3 ns before P2 moved the
tail by 3%. An ideal CM loop, which kept the output common mode within 9 mV instead of 17 mV, moved
it by 4 to 6%.

**Switches.** Shunting the switches of the amplify phase while they are on brings the tail to
1.42 ns against its final value and the error at the read from 1.13 to 0.38 mV. The loop then crosses
at 91.8 MHz with 83.8°, so the RC branches had been worth 5.3 MHz and 7.9° of lead. Without them the
tail is faster than 1/(2π·fc), 0.82 times it in the probe and 0.90 in the small step, as it is at tt
(0.92 and 0.97). The next stage's switches take the larger share of the gap in the small step and in
the fit against the final value, and about the same share as the sub-DAC switches in the error at the
read. The feedback switch works the other way, since its resistance in series with Cf is lead in the
feedback path, and shunting it slows the tail.

On-resistance of the switches in P2 at ss_hot and 30 µA, state A (static loop):

| switch | in series with | D = 0, outputs at VCM | D = +1, P side at 0.34 V | D = +1, N side at 0.74 V | D = 0 at tt |
|---|---|---|---|---|---|
| sub-DAC | Cs, 1 pF | 301 Ω | 304 Ω | 323 Ω | 156 Ω |
| feedback | Cf, 1 pF | 272 Ω | 132 Ω | 356 Ω | 138 Ω |
| next stage's sampling, each of two | 0.5 pF | 543 Ω | 263 Ω | 712 Ω | 276 Ω |
| next stage's top plate | 1 pF | 388 Ω | 388 Ω | 388 Ω | 237 Ω |

## Remedy

The sub-DAC switches are three times wider in design/sampler.spice, which brings each to about 100 Ω
at ss_hot (52 Ω at tt). Lengths stay as they were.

| switch | before | after |
|---|---|---|
| to VREFP, PMOS | 50 µm | 150 µm |
| to VREFN, NMOS | 10 µm | 30 µm |
| to VCM, NMOS and PMOS | 30 and 20 µm | 90 and 60 µm |

Their gates load EH, EL and EZ three times as much, which delays the sub-DAC by 10 ps at ss_hot.
Their junctions add to the bottom plates of Cs, which slows the tracking by 2%.

| figure | limit | before, A | after, A | before, B | after, B |
|---|---|---|---|---|---|
| tau_final_ns (ns) | | 1.87 | 1.73 | 1.91 | 1.79 |
| tau_ns (ns) | | 1.98 | 1.87 | 2.07 | 1.98 |
| error at the read, cycle 9 (mV) | | 1.13 | 0.78 | 0.97 | 0.73 |
| static step (ns) | | 1.93 | 1.81 | 1.95 | 1.84 |
| loop crossover (MHz) | | 97.1 | 95.7 | 94.9 | 93.7 |
| tau_final_ns · 2π·fc | | 1.14 | 1.04 | 1.14 | 1.05 |
| the same at 20 µA and 20 MS/s | | 1.04 | 0.98 | | |
| the same at tt | | 0.92 | 0.84 | 0.92 | 0.86 |
| residue at 30 MS/s (% FS) | 0.15 | 0.141 | 0.098 | 0.121 | 0.091 |
| residue at 30 MS/s, tt, ss_cold, ff_cold, ff_hot (% FS) | 0.15 | 0.017, 0.053, 0.0070, 0.012 | 0.012, 0.049, 0.0076, 0.011 | 0.014 at tt | 0.011 at tt |
| pm_deg, ss_hot and ff_cold | 60 | 91.7, 86.3 | 88.2, 85.2 | 91.4, 86.3 | 88.0, 85.2 |
| cm_pm_deg, ss_hot and ff_cold | 60 | 82.2, 78.4 | 82.2, 78.4 | 82.4, 80.9 | 82.4, 80.9 |
| boost_pm_deg, ss_hot and ff_cold | 60 | 81.7, 72.5 | 81.6, 72.5 | 81.7, 72.5 | 81.6, 72.5 |
| gain_db and gain_ends_db, ss_cold (dB) | 66 | 82.6, 80.7 | 82.6, 80.7 | | |
| gain_db and gain_ends_db, ss_hot (dB) | 66 | 75.9, 71.2 | 75.9, 71.2 | | |
| the same at 10 µA, ss_cold (dB) | 66 | 86.5, 85.8 | 86.5, 85.8 | | |
| input_uvrms at 20 µA, ff_hot and ss_hot (µV) | 150 | 143.4, 139.3 | 143.2, 139.0 | 141.8, 136.9 | 141.6, 136.5 |
| power_mw, 20 MS/s tt | 1.5 | 1.310 | 1.318 | 1.327 | 1.335 |
| tracking_tau, ss_cold and ss_hot (ns) | 2.3 | 0.95, 1.18 | 0.97, 1.20 | | |

The probe, static and residue figures come from the commands above at each corner and rate. The loop,
ota_ac, noise and tracking figures come from `signoff sim signoff/gadres.toml BENCH --corner C
--samples 0` with the row's `--at`, and the power from the residue bench at tt. The ota_ac bench
carries no sampler, so its figures cannot move, and it was not run on B, whose change is outside the
OTA too. The remedy is design/sampler.spice alone and no part of the drawn core.

## What is left

The next stage's switches still make the tail 4% slower than the crossover at ss_hot and 30 µA.
Shunting them as well takes the small step from 1.81 to 1.40 ns. They are a bench load that stands
for a next stage built like this one, and that stage's switch sizes were left as they are. The boost
loops cross at 1.4 times the differential loop at ss_hot and 30 µA, short of the plan's 2·β·fu. That
does not slow the tail (above), but it is still unmet.
