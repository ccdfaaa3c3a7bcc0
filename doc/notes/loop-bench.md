# Loop and noise benches under mismatch

The loop bench breaks each loop of the amplify phase with a Middlebrook probe, and the noise bench
holds the stage in each phase in turn. Both run `.op` and `.ac` (or `.noise`) on a switched-capacitor
circuit, so the top plates have no DC path of their own and the bench gives them one. That path now
follows the charge that P1 leaves on Cs and Cf, so the OTA sits in closed loop at DC like the real
stage does.

## Outputs railed under mismatch

Both benches used to tie each top plate to VCMI (10 MΩ in the loop bench, 1 MΩ behind 1 MH in the
noise bench). At DC the OTA then ran open loop with its inputs at a fixed level. With zero offset the
outputs still sat at VCM by symmetry, so the nominal figures were fine. With mismatch the OTA's
input offset (about 1.2 mV σ) times its 80 dB of gain railed the outputs, and every figure of such a
sample described a circuit that the stage never is.

We ran the deck that signoff wrote for ss_hot with the kit's mismatch models at seeds 1 to 5. With
the old path the differential output sat at +533 to +618 mV in four samples and at −630 mV in the
fifth. In three of the five a boost loop lost its gain (loop gain below one at every frequency, so the
margin measure failed and read 0°). The noise bench with the old path read 149 to 151 µV in three
samples at tt, against 137.4 µV nominal, because the railed outputs move the OTA's operating point.
With the new path the same samples read 137.3 to 137.5 µV.

The fix gives each top plate a large resistor to the level where charge conservation puts it in P2.
In P1 the top plate sits at VCMI and both bottom plates at the input (VCM in these benches), so with
Cs = Cf the top-plate charge is 2C·(VCMI − VCM). In P2 that charge is C·(VTOP − VBS) + C·(VTOP − VBF),
which gives

    VTOP = VCMI − VCM + (VBS + VBF)/2

The bench builds that level with a controlled source from the sampler's bottom plates and ties the top
plate to it through the same element as before (10 MΩ in the loop bench, the noiseless 1 MΩ and 1 MH
in the noise bench). In P1 both bottom plates are at VCM, so the level is VCMI exactly as before. In
P2 the path is a resistor across the capacitor pair, so the DC loop gain is the OTA gain over two
and an offset reaches the output doubled (the real stage has 1/β ≈ 2.3, because Cp also holds
charge). The path corner stays near 7 kHz, far below every crossing.

Note that a resistor across Cf alone (to VOUT − VCM + VCMI) would also close the loop. We took both
capacitors because that is the charge the stage holds and it leaves the P1 state unchanged.

## Results

Same-cell comparisons, old path against new, made by running the deck that signoff wrote for tt with
the same cells:

| figure at tt | old path | new path |
|---|---|---|
| pm_deg | 90.29 | 90.28 |
| cm_pm_deg | 80.04 | 80.04 |
| boost_pm_deg | 81.42 | 81.43 |
| input_uvrms (85 C) | 137.38 | 137.40 |
| amplify_uvrms (85 C) | 117.79 | 117.81 |

The bench change itself moves nothing by more than 0.02. The figures differ from the 90.4°, 79.7°,
79.3° and 137.8 µV in the OTA notes because the cells changed since those were taken (the boost
amplifiers now carry estimated wire loads), which the same-cell comparison above separates out.

With the new path, 30 mismatch samples of the loop bench (`signoff sim signoff/gadres.toml loop
--corner ff_cold --samples 30` and the same at ss_hot) hold every margin:

| corner | pm_deg | cm_pm_deg | boost_pm_deg |
|---|---|---|---|
| ff_cold, nominal | 88.5 | 78.2 | 71.6 |
| ff_cold, 30 samples | 88.3 to 88.7 | 77.6 to 78.7 | 64.7 to 74.5 |
| ss_hot, nominal | 93.3 | 81.5 | 86.6 |
| ss_hot, 30 samples | 92.9 to 93.5 | 80.9 to 82.3 | 84.7 to 87.6 |

In the five ss_hot samples that railed before, the differential output now sits between −2.2 and +2.3 mV. The weakest loop
is a Y boost loop at ff_cold (64.7° in sample 23, with a 288 MHz crossing against 268 MHz on the other
side). Its mirror devices are 0.6 µm × 0.5 µm, where the kit gives 7 mV of threshold σ, so the mirror
pole and the crossing move from sample to sample. The rows phase_margin_mismatch,
cm_phase_margin_mismatch and boost_phase_margin_mismatch hold all three margins to 60° in every sample
at both corners.

## Margin a turn off

With the core drawn for 30 µA the differential margin at ff_cold read 445.2°, at 20 and at 30 µA
(`signoff sim signoff/gadres.toml loop --samples 0`). ngspice's `cph` unwraps the phase from the
first point of the sweep at 10 kHz, and at that corner the loop gain there already lay a whole turn
away, so the phase at the crossing read +265° in place of −95°. A limit of at least 60° would have
passed any such figure. Each margin is now folded into −180 to 180°, which gives 85.2° there and
leaves the other corners as they were.
