# CI time

CI must finish in under 30 minutes on 8 cores, and the landing of the drawn-core work took 1938 s
there against 1445 s on a clean clone here. The residue bench is most of it: 40 runs (five corners,
five at 30 MS/s and 30 mismatch samples) of about 160 s each were 6370 of the 10570 CPU seconds of
`signoff run`, and the threshold bench another 2580.

## Residue bench tolerance

The residue bench ran with the project's reltol of 1e-4 and a 0.1 ns step limit. We ran the deck of
the clean-clone run once more by hand, with only the tolerance and the step limit changed, and
compared the 13 residues read 20 ns into P2.

| corner | reltol, step limit | run time | largest change of a residue |
|---|---|---|---|
| tt | 1e-4, 0.1 ns (as before) | 206 s (under load) | |
| tt | 1e-4, 0.2 ns | 152 s | 1 µV |
| tt | 1e-3, 0.2 ns | 94 s | 8 µV |
| ss_hot | 1e-4, 0.1 ns (as before) | 175 s | |
| ss_hot | 1e-3, 0.2 ns | 98 s | 8 µV |

8 µV is 0.001% of full scale, against a limit of 0.15% and a worst error of 0.097% at ss_hot. The
residue bench now sets reltol 1e-3 and a 0.2 ns step limit in its control block, as the threshold
bench already did. The other benches keep 1e-4.

## With the model, logic and flow benches

`.ci/run` on a clean clone of commit 8aa77aa took 1296 s here, of which `signoff run` spent 1083 s
on the rows and 182 s on the four faults. Over the rows the residue bench took 3490 CPU seconds, the
threshold bench 2840, the loop bench 1350, the model bench 130, the flow 72 (on up to two threads)
and the logic bench 2. The model bench now runs the stage on transistors beside its block
simulations, which took it from about 120 s to 83 s at tt with the same figures.

`.ci/run` on a clean clone of commit 1686219 took 1263 s: 1027 s on the rows and 204 s on the
faults. The four faults run side by side on two workers each, so the comparator fault
(swapped_high_taps, 30 samples of about 13 s) sets their time, and the two half-tail faults finish
in 84 s.
