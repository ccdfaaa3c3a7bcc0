# Settling sweep bench

The sweep (`make settling-sweep`, benches/sweep/) times a full-scale step of the whole stage at each
bench current and compares it with both settling models, using the model bench's block simulations
for GBW, SR and β. The table it writes is doc/settling-sweep.md. Three failures were met on the way.

**Step read at the P2 edge.** The first deck took the start of the step at the instant P2 rises. The
output kicks there, when Cf flips and the sub-DAC switches close, and it read −0.62 V for a step to
+0.4 V. The start is now read 2 ns before P2 rises, where the output is still shorted by P1.

**`>` in a control-block expression.** The band test `let outside = (abs(v(vout) - vfinal) > band)`
failed with "PPerror: syntax error", because ngspice takes `>` in a `let` line as output redirection.
The deck uses `gt`, `ge` and `le` there.

**Bias substitution matched the run folder.** The bench passes the swept current to the block decks
by replacing `.param ibias=20u`. It first decided which decks take the current by looking for
"ibias" in the deck after the header and netlist paths were filled in. Those paths contain the run
folder's name (for example tt_ibias_1.2e-05), so the sub-ADC deck, which has no bias current, was
picked too and every point failed. The test now looks for the `.param ibias=` line in the deck's own
text before the paths go in.

## The loop bench's crossover beside β·GBW

The sweep now also runs the loop bench (benches/loop.sp) at each point and prints a second pair of
predictions with β·GBW replaced by 2π·fc, fc being that bench's differential crossover
(`loop_crossover_mhz`, `revised_loop_ns`, `conventional_loop_ns`), and `make settling-sweep` covers
12 to 30 µA in 2 µA steps on two cores. The loop bench used to draw IBIAS into ground
beside 1 MΩ to ground, about 1.1 µA less at 20 µA than the stage decks, which feed it from VDD. That
alone put its crossover 4% below β·GBW (60.55 against 62.86 MHz at ss_hot, see the note on settling
at ss_hot). The loop and ota_ac benches now feed IBIAS from VDD as the stage decks do. Fed so, the
two agree: at 20 µA
and tt the loop bench reads 74.636 MHz and β·GBW 74.63 MHz, at 30 µA 95.02 MHz for both
(`signoff sim benches/sweep.toml settling --corner tt,ss_hot --samples 0 --at ibias=20e-6,30e-6
-j 2`, commit b4b3dad). β·GBW is the crossover of the model bench's loop deck, so the two columns
can only differ where the two decks do.

## What the measured time holds

The measured time starts at P2 rising, but the step does not start from the P1 reset as the table's
step column says. In the non-overlap before P2 the output reset is open while the loop is not yet
closed, and the charge of the input switches on the summing nodes drives the output open loop to
the far side of zero (+0.40 V at ss_hot before a −0.4 V residue on the residue bench), so the OTA
covers about twice the step. It then slews at about 70% of the block's SR, and from 6 ns on it
settles as one exponential, 9% slower than the loop's crossover at ss_hot and 7% faster at tt
(doc/notes/ss-hot-settling.md). The predictions carry none of that. How each part moves with the
bias current has not been probed; the probe ran at 20 µA only.

## Settling read from the waveform

The settling deck also writes its waveform (`settling_wave.txt` in the run folder, with time,
v(vout), the bench's v(p2) and the stage's own v(xdut.ph2)), and measure/settling_wave.py reads
it for each of the four steps. It finds where PH2 closes (v(xdut.ph2) rising through VDD/2) and
counts the settling time from there as well as from P2. It fits τ to ln|error| from 6 ns after P2
to the settling time, reads SR as the largest slope of the output over 0.2 ns from 0.5 ns after
PH2 on, and predicts the settling time with the revised model's rule for the end of slewing
(error SR·τ) from the output where PH2 closes. The step that settles last is reported, and the
bench refuses a waveform whose settling time disagrees with the deck's by more than 0.05 ns.
doc/settling_sweep.py splits the error of the crossover predictions into the parts that the
waveform prediction carries and they don't.

Six points were run one at a time on commit 95d9181 with the output reset held through the
non-overlap (design/logic.spice and design/sampler.spice not yet committed), for example
`signoff sim benches/sweep.toml settling --corner tt --samples 0 --at ibias=12e-6 --out build/helperB/tt12`.

| corner | IBIAS (µA) | measured (ns) | PH2 after P2 (ns) | SR, waveform / block (V/µs) | τ, fit / 1/(2π·fc) (ns) | waveform prediction (ns) | revised, loop (ns) |
|---|---|---|---|---|---|---|---|
| tt | 12 | 18.98 | 0.291 | 70 / 86 | 2.435 / 2.864 | 19.18 (+1.0%) | 22.47 (+18.4%) |
| tt | 20 | 13.46 | 0.291 | 118 / 142 | 1.717 / 1.949 | 13.30 (−1.2%) | 14.94 (+11.0%) |
| tt | 30 | 10.68 | 0.291 | 163 / 223 | 1.353 / 1.466 | 10.46 (−2.1%) | 10.92 (+2.2%) |
| ss_hot | 12 | 24.15 | 0.431 | 71 / 81 | 3.206 / 3.473 | 24.36 (+0.9%) | 26.54 (+9.9%) |
| ss_hot | 20 | 17.42 | 0.434 | 118 / 148 | 2.327 / 2.285 | 17.59 (+1.0%) | 16.92 (−2.9%) |
| ss_hot | 30 | 14.15 | 0.431 | 173 / 251 | 1.915 / 1.677 | 14.46 (+2.2%) | 12.11 (−14.4%) |

With SR and τ taken from the waveform, the rule for the end of slewing predicts every point within
2.2%. The crossover predictions miss because the tail's τ is shorter than 1/(2π·fc) at tt and at
ss_hot with 12 µA, and longer at ss_hot from 20 µA up, while the block's SR is 14 to 45% above the
stage's. Counting n = 7.22 time constants from SR·τ adds 0.4 to 2.1 ns more, since the band lies
only ln(SR·τ/band) = 6.4 to 7.0 of them away. We have not isolated the cause of the τ difference.

**Kick where PH2 closes.** The switches' charge jumps the output by about 70 mV within 0.2 ns of
PH2 closing (tt, 12 µA), far steeper than any slewing, so the largest slope taken from PH2 on read
the kick, 414 V/µs, and the prediction came out 1.1 ns short. The search now starts 0.5 ns after
PH2. Starting it 0.3, 0.5 or 0.8 ns after PH2 gave the same SR on the run at tt and 12 µA (70.2 to
71.3 V/µs over the four steps), and the unit tests put a 600 V/µs kick on a synthetic step and
recover its 100 V/µs.

**Two slopes at ss_hot, 30 µA.** On the last step of build/helperB/ss_hot30 (v(vout)), the local
time constant, error over slope, is 1.5 to 1.7 ns from 1.5 to 2.5 ns after P2, rises to 2.4 ns at
3 ns and settles near 1.9 ns from 4 ns on. The fit from 6 ns reads only the slow part (1.915 ns),
and the prediction still lands within 2.2%.
