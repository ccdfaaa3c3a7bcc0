# Offset budget

The stage has no auto-zero. In P1 the top plates are held at VCMI, not by the OTA in unity feedback,
so the OTA's input offset Vos is never stored on the capacitors and reaches the residue as
(Cs + Cf + Cp)/Cf · Vos, about 2.3 · Vos. Mismatch in the stage therefore shows up almost entirely as an output offset. The residue
measurement fits every run's errors against the ideal residue 2·Vin − D·Vref with a straight line
(error = gain_error · ideal + offset, least squares over the 13 judged conversions) and prints the
offset (offset_mv, differential, at the output), the gain error (gain_error_pct) and the worst error
left once the fitted offset is removed (error_no_offset_pct_fs).

## Figures over mismatch

From `signoff sim signoff/gadres.toml residue --corner tt --samples 30 --out build/helper_offset/residue_mc -j 2`,
30 fixed-seed samples at tt:

| figure | nominal | mean | σ | mean − 3σ | mean + 3σ |
|---|---|---|---|---|---|
| offset_mv (output) | 0.002 | −0.95 | 2.30 | −7.86 | +5.96 |
| gain_error_pct | −0.050 | −0.049 | 0.013 | −0.089 | −0.009 |
| error_no_offset_pct_fs | 0.029 | 0.030 | 0.007 | | 0.051 |
| error_pct_fs | 0.029 | 0.279 | 0.178 | | 0.814 |

The output offset σ of 2.30 mV is 0.29% of full scale, ten times the 0.029% that the stage reaches
without mismatch, and it is all that separates error_pct_fs from error_no_offset_pct_fs. The gain error
sits at −0.05% because of the finite loop gain, and capacitor mismatch spreads it by 0.013% (σ). With
the offset removed the worst error is 0.051% (mean + 3σ), which the row residue_no_offset holds to
0.15%.

For the datasheet:

| figure, 30 samples at tt | mean ± 3σ |
|---|---|
| output offset | −0.9 ± 6.9 mV (−0.12 ± 0.86% of FS) |
| offset referred to the stage input | −0.5 ± 3.5 mV |
| gain error | −0.049 ± 0.040% |
| residue error with the offset removed | 0.030%, at most 0.051% (mean + 3σ) |

The 1.5-bit redundancy of the following stages takes this offset. A stage offset shifts the input of
the next stage, so that stage's comparators at ±Vref/4 decide on a shifted level, and the redundancy
corrects any decision that is wrong by less than Vref/4 (100 mV). The 6.9 mV adds to the next stage's
own comparator error (±50 mV limit), well inside that range. Since the shift is the same for every code,
it appears as a converter offset of about ±3.5 mV (3σ) at the input, and not as DNL or INL.

## Offset by device group

Each group's share was found from short fixed-seed runs of the loop bench's DC state (P2, D = 0, with
the charge-conserving top-plate path of the loop bench). Only the devices of one group kept their
mismatch (the kit's instance parameter `mm_ok = 0` turns it off on all others), and each group ran
the `.op` at seeds 1 to 30 with the kit's tt mismatch models. That path gives the OTA a DC gain of two
from input offset to output, so the input-referred value is half the output difference. The kit
column comes from the kit's mismatch parameters (σ(VT) = 3.9 mV·µm/√(WL) for NMOS and 2.2 mV·µm/√(WL)
for PMOS, per device) and the design's gm values. A group's share at the output is 2.3 times its
input-referred value.

| group | devices | kit estimate, input-referred σ | simulated σ, input-referred | at the output |
|---|---|---|---|---|
| input pair | 144/0.2 µm PMOS | 0.58 mV | 0.66 mV | 1.52 mV |
| folding sinks on VBN | 91/1 µm NMOS | 0.60 mV | 0.62 mV | 1.43 mV |
| CMC share of the sinks | 31.5/1 µm NMOS | 0.36 mV | 0.31 mV | 0.71 mV |
| PMOS loads | 92/0.5 µm PMOS | 0.28 mV | 0.32 mV | 0.75 mV |
| X boost amplifiers | | 0.28 mV | 0.32 mV | 0.73 mV |
| Y boost amplifiers | | | 0.18 mV | 0.41 mV |
| NMOS and PMOS cascodes | | | 0.001 mV | |
| bias, sampler, CMFB, next stage | | | 0 | |
| all together | | | 1.20 mV | 2.75 mV |

The groups add in quadrature to 1.08 mV against 1.20 mV for all devices at once, which is inside the
spread of a 30-sample σ (about ±13%). The 2.75 mV expected at the output compares with 2.30 mV from
the residue runs, which is within the spread of two such estimates. The cascodes add nothing, because their boost loops
take up their threshold errors, and the bias, sampler and CMFB devices act on both sides alike at DC.

The sinks run at gm/ID ≈ 12.8 with 330 µA a side, which is 4.2 mS of gm against 3.0 mS for an input
device. A sink's threshold error reaches the input multiplied by gm_sink/gm_in, so the sinks and their
CMC share together (0.69 mV) outweigh the input pair (0.66 mV). The boost amplifiers shift the
folding nodes by their own offset (about 2 to 3 mV), which moves the current through the folding-node
conductance G_X (about 0.26 mS). That is small against gm_in, but their devices are small as well.

## Reducing the sink term

The sink term is the one that the budget shows to be cheap to halve. A sink at L = 2 µm and twice the
width keeps gm/ID and VDSsat, and with four times the area its threshold σ halves. On copies of the
cells (not in design/), with Xsinkp and Xsinkn at 182/2 µm (52 fingers of 3.5 µm) and the VBN
replica in the bias generator (Xxsink) at 7/2 µm (two 3.5 µm fingers), we measured:

| figure | as drawn | sinks at L = 2 µm |
|---|---|---|
| input-referred σ, all devices (30 seeds, op) | 1.20 mV | 1.11 mV |
| sink term | 0.62 mV | 0.32 mV |
| error_pct_fs at tt (residue deck on the copied cells) | 0.029% | 0.028% |
| VX at tt | 0.220 V | 0.217 V |
| boost_pm_xp_deg, tt / ss_hot / ff_cold | 82.2 / 86.6 / 76.6 | 80.7 / 85.4 / 74.7 |
| pm_deg, cm_pm_deg at tt | 90.3, 80.0 | 90.3, 79.5 |

The residue at tt does not get worse, and the X boost loops lose about 2 degrees. The total offset falls by only 8%, however, because the
input pair, the CMC share, the loads and the boost amplifiers remain.

Note that the sinks cannot change alone. Their current is set by their density against the VBN
replica, which is an L = 1 µm device, and the threshold of an L = 2 µm device is about 20 mV lower. With
only the sinks at 182/2 µm the CMFB pulled CMC down to 0.19 V and the output common mode to 0.42 V at
tt (0.27 V at ff_cold), the same failure as the 27% sink density in the OTA notes. The sinks and
Xxsink must change together.

Moving the CMC share to L = 2 µm as well (63/2 µm, with the VCMREF replica Xrsink at 7/2 µm) brings
the total to 1.05 mV, but it puts four times the gate area on CMC. The CM loop crossing then fell from
32 to 13 MHz in P2 and from 141 to 58 MHz in P1 at tt, so we would not take that step.

## Decision

We keep the sinks as drawn. The longer sinks take 8% off the offset, while they put four times the gate
area on the folding nodes, cost 2 degrees of boost margin and move the bias generator and the drawn core
with them. The stage offset is a converter offset that the redundancy of the next stages takes, and the
row that matters for the stage (the error with the offset removed) has a wide margin.
