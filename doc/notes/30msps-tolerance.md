# The 30 MS/s mode with a 10% bench-current tolerance

At 30 MS/s the stage had met the residue limit at ss_hot with 0.140% of full scale, so a bench
current 10% low took it out. The 20 MS/s mode keeps its limit with IBIAS 10% off at both ends
(rows residue_bias_low and residue_bias_high), and the 30 MS/s mode now has the same two rows,
residue_30msps_bias_low (27 µA at ss_hot) and residue_30msps_bias_high (33 µA at ff_cold). IBIAS
stays at 1 µA per MS/s and the read at 0.8 of the half period, so the margin had to come from the
settling itself. Three changes give it: the output reset is held until the loop closes, the sub-DAC
switches are three times wider, and the input pair is drawn at 360 µm instead of 270 µm.

## The bench first

The residue, threshold, sweep and probe decks switched the next stage's sampling network from the
bench's raw P2, while our own PH2 closes 0.3 to 0.45 ns later behind the clock drivers. A next stage
in a converter is switched through a driver like ours, so the decks now drive its switches from
`nextstage_clock` (benches/nextstage.spice): the input inverter and `logic_driver` of the stage's
own P2 path, fed from the stage's P2 pin, with the same wire load. Its load is half of ours, so it
closes 38 to 85 ps before our PH2 (83 ps at ss_hot, figure `nextstage_lag_ps` of the residue bench).

The bench change was judged on the design of 95d9181 before any design change, with
`signoff sim signoff/gadres.toml residue --corner C --samples 0 --at fs=30e6 --at tamp=13.3e-9
--at ibias=I`, on a clean clone of 95d9181 (before) and on 95c04a6 (after).

| corner, IBIAS | before (raw P2) | after (`nextstage_clock`) |
|---|---|---|
| ss_hot, 30 µA | 0.140% (CI run of 95d9181) | 0.141% |
| ss_hot, 27 µA | 0.179% | 0.179% |
| ff_cold, 33 µA | 0.0058% | 0.0048% |

The bench artifact was small. The 0.183% at 27 µA that the review read on another run was not
reproduced here, where the same commit gave 0.1785%.

## Attempts

Each row is the worst residue error at 30 MS/s, ss_hot, 27 µA, read 13.3 ns into P2, with the drawn
core extracted (`signoff sim signoff/gadres.toml residue --corner ss_hot --samples 0 --at fs=30e6
--at tamp=13.3e-9 --at ibias=27e-6`), from the tree stated. Limit 0.15%.

| attempt | change | residue | output where PH2 closes |
|---|---|---|---|
| 0 | the design of 95d9181 on the new bench (95c04a6) | 0.179% | 489 mV |
| 1 | output reset held until PH2 closes, 160 Ω (e7d36c4) | 0.150% | 40 mV |
| 2 | 1, with the feedback and sub-DAC switches twice as wide | 0.182% | 43 mV |
| 3 | 1, with every OTA current 10% higher (load replica sink 2.2 µm) | 0.125% | 43 mV |
| 4 | 1, with the input pair at 360 µm (core redrawn) | 0.117% | 38 mV |
| 5 | 4, with every OTA current 5% higher | 0.105% | 40 mV |
| 6 | 1, with the sub-DAC switches three times as wide | 0.110% | 39 mV |
| 7 | 6 and 4 together (76b5a73, kept) | 0.0845% | 38 mV |

The output column of attempt 0 is read off the waveform 0.43 ns after P2 rises, where PH2 closes,
because the bench's own figure came later. The others are the bench's `excursion_mv`.

**Attempt 1, the output reset.** In the non-overlap the top plates stand 110 to 160 mV apart once the
input switches leave their charge on the floating bottom plates, and with the reset open and the loop
not yet closed the OTA ran its output open loop to the far side of the coming residue (the note on the
first 6 ns at ss_hot). The reset is now set by P1 and cleared by P2 through an SR latch of two NAND
gates (design/logic.spice), so it lets go two gates after PH2 closes Cf, and it never closes at the
fall of P2, where the next stage may still be sampling. Holding the reset does not stop the pair from
being steered: about 200 µA a side flows through it at ss_hot, so the switch went from 780 Ω to
about 160 Ω (50 µm NMOS and 100 µm PMOS) to leave some 40 mV. Its junctions and overlaps add about
50 fF to each output, which the attempt's residue already holds.

**Attempt 2, a failure.** Wider feedback and sub-DAC switches made the residue worse. The feedback
switch's resistance in series with Cf is lead in the feedback path and speeds the tail (the note on
the settling tail at 30 MS/s), and doubling it also put more junction on the outputs and more gate on
PH2. The sub-DAC half of this attempt is the one that helps (attempt 6).

**Attempt 3, more current.** It worked, but power at 10 MS/s and tt rose to 0.738 mW against the
0.75 mW that the energy per conversion allows, and it spends power where the gap was in the switches.
Not kept.

**Attempts 4 and 6.** The settling tail was 14% slower than the loop's crossover because the
switches of the amplify phase put RC branches in series with Cs and the next stage's capacitors (the
note on the settling tail at 30 MS/s). Widening the sub-DAC switches removes most of our share of
it. The next stage's switches are the bench's load and stay as they are. The wider pair gives more gm
at the same current. Its Cgg lowers β from 0.41 to 0.39 at ss_hot and raises the noise at ff and
85 C from 141.8 to 144.7 µV (limit 150), and the core was redrawn (`signoff run
signoff/ota_core.toml`: DRC clean, LVS match).

## Failures met

**The threshold bench's first time point.** In the first CI run on the kept design (commit 6a4e1f8)
the threshold bench stopped at ff_cold and in mismatch samples 6 and 9 at tt with "timestep too
small" at 1 ps, right after an operating point that had converged. At ff_cold that operating point
matched, within 50 mV at every node, the one of a copy that ran through, and the deck ran through
with either the raw bench P2 in place of the next stage's clock copy or the reset at its old size,
so we found no one block behind it. The deck's first step went from 0.1 to 0.02 ns, after
which ff_cold and all 30 samples at tt ran (`signoff sim signoff/gadres.toml threshold --corner
ff_cold --samples 0` and `--corner tt --samples 30`). ff_cold gave ±1.758 mV, as the variants that
had converged did. Neither `itl4=50` nor `maxord=2` helped.

**A sizer test on Python 3.13.** `.ci/run` now runs under the distribution's python3, whose argparse
lets an option with two values take the next option string as its second value. The test of a delay
without its source put `--delay 0.41e-9` before `--vswing` and read a different message there. The
test now puts the delay last, and the sizer refuses a source that is an option string.

## The kept design at the other rows

Figures from single-bench runs on the kept design (76b5a73), with the commands above at each
corner, before the CI run of the datasheet.

| figure | limit | value |
|---|---|---|
| residue at 30 MS/s, 30 µA, ss_hot / ss_cold / tt | 0.15% | 0.0735% / 0.0415% / 0.0099% |
| residue at 30 MS/s, 33 µA, ff_cold | 0.15% | 0.0059% |
| residue at 20 MS/s, 18 µA, ss_hot | 0.15% | 0.023% |
| phase margin, CM, boost at ff_cold, 30 µA | 60° | 84.2°, 80.7°, 71.7° |
| swing gain at ss_hot, 30 µA / ss_cold, 10 µA | 66 dB | 71.8 / 86.3 dB |
| noise at ff and 85 C | 150 µV | 144.7 µV |
| power at tt, 10 / 20 / 30 MS/s | 0.75 / 1.5 / 2.25 mW | 0.694 / 1.338 / 1.983 mW |
| tracking time constant, ss_hot | 2.3 ns | 1.20 ns |

The datasheet has the figures of the CI run.
