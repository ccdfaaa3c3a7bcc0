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
