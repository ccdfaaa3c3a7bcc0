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

## CPU time by bench

Wall time depends on the machine and on whatever else runs on it, so we compare the cost of CI as CPU
seconds by bench, with both sides measured on one machine. `doc/cpu_by_bench.py` runs a command and
samples /proc every 0.25 s while it runs:

    python3 doc/cpu_by_bench.py --table cpu.md -- signoff run signoff/gadres.toml -j 4

Every process below the command is charged to the bench whose run folder it works in
(build/signoff/NAME/spec/BENCH/CORNER, or `$SIGNOFF_DIR` for the command benches), and everything
below a fault's run (build/signoff/NAME/faults/FAULT) to that fault. When a run ends, the time its
parent collects from it beyond the last sample still goes to the run. The total is the command's
own rusage, and the rest (signoff itself, netlisting, the faults' copies) is what no bench or fault
took. A run is charged to within about one sampling period of its CPU time.

### Baseline at 2029096

We measured both configurations on a clean clone of commit 2029096 (`make tables layout` first), one
after the other on this machine while other simulations shared it, from the clone's root:

    python3 doc/cpu_by_bench.py -- signoff run signoff/gadres.toml -j 4 --out build/signoff/gadres-4
    python3 doc/cpu_by_bench.py -- signoff run signoff/ota_core.toml -j 4 --out build/signoff/ota_core-4

Both ended in SIGNOFF PASS. gadres took 1975 s of wall time and 7010 CPU seconds, ota_core 31 CPU
seconds. An earlier run of the same command gave 7250 CPU seconds, but the script then counted a
process twice when it ended within one sampling period of a child that it had reaped, as a shell
does around a simulator. The script now charges a reaped child with all that was charged below it,
and a test holds that case.

| gadres bench | CPU s | runs | CPU s a run |
|---|---:|---:|---:|
| residue | 2701 | 40 | 68 |
| threshold | 2170 | 35 | 62 |
| loop | 1091 | 65 | 17 |
| comparator | 335 | 30 | 11 |
| model | 103 | 1 | |
| flow | 69 | 1 | |
| ota_ac | 29 | 5 | 6 |
| noise | 16 | 5 | 3 |
| tracking | 7 | 5 | 1 |
| logic | 1 | 1 | |
| fault swapped_high_taps | 318 | | |
| fault half_tail_bias_model | 92 | | |
| fault half_tail_bias_residue | 67 | | |
| fault correction_overlap | 2 | | |
| rest | 10 | | |
| total | 7010 | | |

The ota_core run spent 15 s in its ota_ac rows (3 runs), 2 s in its fault and 13 s in signoff
itself (extraction, LVS, DRC).

### With the rate modes

The rate modes add 5 residue runs (three at 10 MS/s, which simulate twice as long, and two with the
bias current off nominal), 1 loop run and 6 ota_ac runs, and the core drawn for 30 µA first carried
285 devices in its extraction, one a finger, against 174 before. A clean clone of commit c323326,
measured as the baseline was (`-j 4`), took 8923 CPU seconds, 27% over the baseline, and every
stage simulation was slower: a residue run 86 s against 68 s, a loop run 24 s against 17 s. Two cuts
were tried on that design and did not count:

- The loop bench's sweeps from 1 MHz in place of 10 kHz gave the same margins to 0.0001°, but no
  time: a run is 14 operating points and almost nothing else (a copy with two points a decade took
  26.1 s against 25.5 s).
- Six wake-up cycles in place of eight in the residue bench moved the error by up to 0.008% of full
  scale (30 MS/s at ss_hot), four times the 0.002% a residue is judged by.

The core is now drawn with wide fingers (205 devices, the layout note), a change of the design that
was judged again in full. The final head was measured inside `.ci/run` on a clean clone of commit
a4234f1 with CI=true and an empty HOME, where signoff uses every core:

    python3 doc/cpu_by_bench.py --table ci.md -- bash .ci/run

It ended SIGNOFF PASS for both configurations in 1101 s of wall time. Side by side, in CPU seconds:

| bench | 2029096 | c323326 | a4234f1 |
|---|---:|---:|---:|
| residue | 2701 | 3891 | 3309 |
| threshold | 2170 | 2254 | 1923 |
| loop | 1091 | 1601 | 1214 |
| comparator | 335 | 324 | 326 |
| model | 103 | 120 | 98 |
| flow | 69 | 76 | 74 |
| ota_ac (both configurations) | 44 | 87 | 99 |
| noise | 16 | 28 | 21 |
| tracking | 7 | 9 | 7 |
| logic | 1 | 1 | 1 |
| faults | 480 | 517 | 502 |
| benches and faults | 7018 | 8908 | 7575 |
| growth over 2029096 | | +27% | +7.9% |

The column of c323326 holds gadres alone (its ota_core run was not taken by the script), and that of
a4234f1 also holds 1 s under an unmapped label. Outside the benches, `.ci/run` spent 67 CPU seconds
on the tables, the layout, pytest and signoff's own work. The residue bench stays the largest part,
its 30 mismatch samples alone about 2200 CPU seconds.

## Threshold bench search

The threshold bench ran 26 cycles of the whole stage: six warm-up cycles at zero input, then ten
halvings for each threshold over its half of the ±0.4 V range. Every threshold lies within about
20 mV of its nominal over mismatch, so the first halvings of each search were spent far from any
threshold. The bench now runs 21 cycles. Three warm-up cycles come first, as before the last of them
is the first step of both searches, and each threshold is then searched over its nominal ±100 mV in
nine halvings. Both searches land on the same 0.39 mV grid as before and visit the same levels once
inside ±100 mV, so a figure can only move where a decision near the threshold flips, and one flip
moves it by one grid step.

A threshold outside its bracket leaves its search stuck at an edge. The bench then prints no figure
for that comparator, so its rows fail instead of reading the edge as a threshold within ±50 mV. We
checked this on a copy of the control block with ideal comparators in place of the stage (thresholds
at +230 mV and −20 mV gave no high figure, and −10 mV gave a low figure of +90 mV).

We judged the new deck on the design of 2029096. It was copied into the clone and run there:

    python3 doc/cpu_by_bench.py -- signoff sim signoff/gadres.toml threshold --samples 0 -j 4 --out build/eval1/corners
    python3 doc/cpu_by_bench.py -- signoff sim signoff/gadres.toml threshold --samples 30 --corner tt -j 4 --out build/eval1/mismatch

and each figure was compared with the same corner or sample of the baseline run above (build/signoff/gadres,
the first of the two clean-clone runs, whose figures the second repeated exactly).

| corner | high, before (mV) | high, now (mV) | low, before (mV) | low, now (mV) |
|---|---:|---:|---:|---:|
| tt | +0.586 | +0.586 | −0.586 | −0.586 |
| ss_cold | −1.758 | −1.758 | +1.367 | +1.758 |
| ss_hot | −0.977 | −0.977 | +0.977 | +0.977 |
| ff_cold | +2.148 | +2.148 | −2.148 | −2.148 |
| ff_hot | +1.758 | +1.758 | −1.367 | −1.758 |

Of the 60 mismatch figures one moved (sample 21, high threshold, −2.930 to −3.320 mV). The mean ±
3 sigma of the high threshold went from −15.66 to +19.31 mV to −15.71 to +19.33 mV, and that of the
low threshold stayed at −20.44 to +18.36 mV. The largest change of any figure is 0.39 mV, under the
0.5 mV that a threshold is judged by. The 36 runs took 1920 CPU seconds, 53 s a run against 62 to 65 s in
the baseline runs, which saves about 300 to 420 CPU seconds of CI on that design.

We also tried reltol 2e-3 on top of this, which brought a run down to 39 s. It does not count. In
mismatch sample 3 the transient stopped more than 1 ns off the decision times and the bench printed
no figures, and 27 of the other 68 figures moved by one step (run as above with --out build/eval2/...).
The bench keeps reltol 1e-3.

## Further cuts

These are not applied and not judged yet. Each would have to be run on the baseline design as above,
at every corner and sample of its rows, and compared at 0.002% of full scale for a residue and 0.2
degrees for a margin.

| bench | CPU s in the baseline | possible cut |
|---|---:|---|
| residue | 2804 (30 of its 40 runs are mismatch samples at tt) | The eight wake-up cycles are 8 of 21 simulated cycles. Starting the CMFB sense capacitors at their settled level would let fewer wake-up cycles reach the same residues. |
| loop | 1131 (60 of its 65 runs are mismatch samples) | Each run makes 14 AC sweeps of 241 points (40 a decade from 10 kHz to 10 GHz), and ngspice solves the operating point before each. 20 points a decade, or a sweep from 100 kHz, halves or shortens every sweep, but `meas` interpolates linearly between points, so the margins must be compared. |
| fault swapped_high_taps | 318 | The comparator bench runs all 30 samples with the swapped taps, though every sample trips near −100 mV. |

### With the 30 MS/s tolerance

The 30 MS/s tolerance adds two residue runs and two model runs (its agreement at ss_hot at 20 and
30 MS/s), five comparator runs (the sub-ADC's thresholds at each corner), a copy of the stage's P2
clock path that drives the next stage in every deck that carries it, an SR latch and driver for the
output reset, and four more fingers a side in the drawn input pair. The model bench also runs a
clock deck and a closed-loop step in each run. Both sides below were measured inside `.ci/run` on
a clean clone on this machine, with CI=true and an empty HOME, while other simulations shared it:

    python3 doc/cpu_by_bench.py --table cpu.md -- bash .ci/run

95d9181 ended SIGNOFF PASS in 1713 s of wall time and 018c9ec (the distribution's python3 first on
PATH) in 1305 s, both configurations. In CPU seconds:

| bench | 95d9181 | 018c9ec | runs |
|---|---:|---:|---|
| residue | 3496 | 4112 | 45, 47 |
| threshold | 2074 | 2570 | 35, 35 |
| loop | 1270 | 1382 | 66, 66 |
| model | 100 | 396 | 1, 3 |
| comparator | 323 | 395 | 30, 35 |
| ota_ac (both configurations) | 103 | 118 | 11, 11 |
| flow | 71 | 74 | 1, 1 |
| noise | 22 | 24 | 5, 5 |
| tracking | 6 | 7 | 5, 5 |
| logic and unmapped | 2 | 2 | |
| faults | 537 | 278 | |
| benches and faults | 8004 | 9358 | |
| growth over 95d9181 | | +16.9% | |

That is over the 10% that this step was allowed, and the miss is on the pending list. A residue run
costs 12.6% more and a threshold run 24% more. Single runs side by side at tt (`/usr/bin/time` around
`signoff sim`) put the residue bench at 78.8 s on 95d9181 against 83.4 to 88.4 s on the new design, and
the threshold bench at 58.0 against 67.4 s. Taking the next stage's clock copy out again, or the new
reset back to its old gate and size, each moved a residue run by less than the spread between
repeated runs (81.7 to 85.9 s), so the cost is spread over the added devices and none of them alone
carries it. Two cuts were tried:

- KLU in place of the default solver in the residue deck took a run at tt from 83.4 to 89.8 s. Not
  kept.
- The planted swapped_high_taps now fails the sub-ADC's thresholds at the five corners, five runs of
  about 11 s, in place of the 30 mismatch samples of comparator_high, which also catch it (−218 mV
  in a faults check at 76b5a73). The fault went from 333 to 57 CPU seconds, and the new rows cost 72.

The threshold bench's first step went from 0.1 to 0.02 ns to get past a failed first point (the
bench's own comment). At tt that moved a run from 67.4 to 67.8 s, within the spread.

### With the drawn sampler and sub-ADC

This step adds the sampler and the sub-ADC as drawn blocks, extracted in every stage run, and two
configurations of kind analog: signoff/sampler.toml (DRC, LVS, three runs of the Cs/Cf bench and
one LVS fault) and signoff/subadc.toml (DRC, LVS, four comparator runs and one LVS fault). The
circuit fault on the sub-ADC's schematic (swapped_high_taps, five comparator runs) gave way to one
on the boost amplifiers (boost_compensation_on_mirror, one loop run at ff_cold). Every drawn block
is now simulated with each device's fingers merged into the one instance of its schematic
(layout/merge_fingers.py, the layout note), which takes the core from 219 devices to 13.

The three commits were measured one after the other on this machine, each on a clean clone inside
`.ci/run` with CI=true and an empty HOME:

    env -i HOME=$(mktemp -d) PATH=/usr/bin:/usr/local/bin:/bin PDK_ROOT=/opt/pdk \
      FLOW_HOME=/opt/orfs/flow PYTHON_EXE=/opt/eda/bin/python3 CI=true \
      /usr/bin/python3 doc/cpu_by_bench.py --table cpu.md -- bash .ci/run

The `.ci/run` of 95d9181 installs its packages with pip outside a virtual environment, which the
distribution's python3 refuses, so that clone ran with the Python 3.13.0 of /root/.pyenv first on
PATH. All three ended SIGNOFF PASS on every configuration, in 1114 s (95d9181), 1297 s (d56461f)
and 847 s (1964628) of wall time. In CPU seconds:

| bench | 95d9181 | d56461f | 1964628 | runs |
|---|---:|---:|---:|---|
| residue | 3317 | 4026 | 2595 | 45, 47, 47 |
| threshold | 1943 | 2421 | 1565 | 35, 35, 35 |
| loop | 1185 | 1313 | 640 | 66, 66, 66 |
| comparator (both configurations) | 319 | 412 | 466 | 30, 35, 39 |
| model | 97 | 389 | 253 | 1, 3, 3 |
| ota_ac (both configurations) | 101 | 101 | 42 | 11, 11, 11 |
| flow | 76 | 90 | 70 | 1, 1, 1 |
| noise | 21 | 20 | 9 | 5, 5, 5 |
| sampler | | | 11 | 3 |
| tracking | 6 | 7 | 7 | 5, 5, 5 |
| logic and unmapped | 2 | 2 | 2 | |
| faults | 493 | 284 | 163 | 5, 5, 7 |
| benches and faults | 7560 | 9065 | 5823 | |
| against 95d9181 | | +19.9% | −23.0% | |
| against d56461f | | | −35.8% | |

The devices that the stage simulates in a residue run (its cells.spice, with the hierarchy
expanded) are:

| | d56461f | 1964628 |
|---|---:|---:|
| core | 219 transistors, one a finger (Magic) | 13 transistors (219 fingers merged) |
| sampler | 24 transistors, 16 capacitor units (schematic) | 24 transistors, 16 units (262 fingers and 36 units with the dummies in Magic's netlist) |
| sub-ADC | 74 transistors, 8 resistors, 3 capacitors (schematic) | the same (108 fingers with 4 dummies and 10 resistors with 2 dummies in Magic's netlist) |
| whole stage | 519 transistors, 47 passive devices, 126 wiring capacitors | 313 transistors, 47 passive devices, 660 wiring capacitors |

The step was allowed 15% over d56461f. It costs 35.8% less, because the merge takes 206
transistors out of every stage run, and the 534 added wiring capacitors cost little beside them. A
residue run takes 55 CPU seconds on average against 86, and a loop run 10 against 20. The 30 MS/s
step had stood at +16.9% over 95d9181 against its 10% (018c9ec, above), and in this measurement
d56461f stood at +19.9%. The current design is 23.0% under 95d9181, so that growth is gone and its
pending row was taken off the list. The faults row of 95d9181 holds swapped_high_taps at 317 s, since
it then ran the 30 mismatch samples of comparator_high.

### With the metastable bench

The mend of the sub-DAC decode adds the metastable bench (three runs of 50 one-cycle trials of the
logic, the sub-ADC and the sampler) and 16 transistors to the logic, which every stage run carries.
Both sides were measured inside `.ci/run` on a clean clone on this machine, as in the section
before, with the two runs at the same time (8 cores, a load of 13 to 17):

| bench | d661c5c | f6b6195 | runs |
|---|---:|---:|---|
| residue | 2993 | 3228 | 47, 47 |
| threshold | 1943 | 2111 | 35, 35 |
| loop | 546 | 560 | 66, 66 |
| metastable | | 456 | 3 |
| comparator (both configurations) | 404 | 423 | 39, 39 |
| model | 273 | 276 | 3, 3 |
| flow | 80 | 76 | 1, 1 |
| ota_ac (both configurations) | 36 | 37 | 11, 11 |
| noise | 10 | 9 | 5, 5 |
| sampler | 8 | 10 | 3, 3 |
| tracking | 6 | 6 | 5, 5 |
| logic and unmapped | 2 | 3 | |
| faults | 184 | 204 | 7, 7 |
| benches and faults | 6484 | 7396 | |
| against d661c5c | | +14.1% | |

Both ended SIGNOFF PASS on every configuration, in 1722 s (d661c5c) and 1831 s (f6b6195) of wall
time. The metastable bench is 456 of the 912 CPU seconds added. A residue run costs 7.9% more and a
threshold run 8.7% more, runs that now carry the added transistors of the decode; how much of that
is theirs and how much is the load of the two runs at once was not measured apart.
