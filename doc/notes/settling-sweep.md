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
