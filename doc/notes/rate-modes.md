# Rate modes

The stage converts from 10 to 30 MS/s with its bench current proportional to the clock, 1 µA of
IBIAS per MS/s. Every current of the stage is mirrored from IBIAS, so the OTA's slew rate and, to
the extent its devices stay at the same gm/ID, its bandwidth follow the rate. The residue is read at
0.8 of the half period (40, 20 and 13.3 ns into P2). The residue bench derives IBIAS from fs, and
every bench takes it as the parameter `ibias`, so a row can set it through `at`.

## What had to change

Two things stopped the first cut from scaling.

**Headroom.** VX, VDD − VY and the tail's drop were I·R levels in the bias generator, so they grew
with IBIAS. At 30 µA and 1.08 V, VX was 0.30 V at ss_hot, and an output at VCM − 0.2 V (0.34 V)
left the NMOS cascode 0.05 V. The OTA's gain with its outputs at VCM ± 0.2 V fell to 44.9 dB at
ss_hot and 62.8 dB at ss_cold (`signoff sim signoff/gadres.toml ota_ac --corner ss_cold,ss_hot --at
ibias=30e-6`, commit b4b3dad). At 10 µA the tail had 0.11 V across it at ss_cold and sat at the edge
of saturation. VX and VY are now taps of an rppd divider at 0.19 VDD from each rail, since the output
swings about VDD/2 and the room left for each cascode grows with VDD, not with IBIAS. The replica
diodes that stand on the taps take a few µA from them, so each tap has a feed beside it that
returns about that current (see the failure below). The tail's drop is still an I·R level, because
it only has to keep the tail saturated at 10 µA and leave the input pair room at 30 µA: 0.15 V at
10 µA and ss_cold, 0.44 V at 30 µA and ss_hot.

**Density.** A fixed device run at 1.5 times the current moves up in inversion. The input pair fell
from gm/ID = 18 to 14 at 30 µA, and the sinks and loads needed more saturation voltage than the
fixed levels leave. The core is now drawn for 30 µA at the densities that the first cut ran at
20 µA, so its current sources keep their saturation at 30 MS/s and run at two thirds of that density
at 20 MS/s. The bias replicas run two thirds of their first current at 20 µA for the same densities.

The wider core carried 285 devices in its extraction, one a finger, against 174 before, and every
stage simulation slowed by a quarter to a third. It is now drawn with wide fingers (205 devices), which
took 13% off a residue run and 26% off a loop run (the CI-time note). This is a change of the design,
not of a bench, and its figures moved: the wider tail and load fingers run about 3% less current
against the replica's narrower finger, so power at 20 MS/s and tt fell from 1.33 to 1.29 mW and the
residue at 30 MS/s and tt rose from 0.009% to 0.015% of full scale (`signoff sim
signoff/gadres.toml residue loop --corner tt --samples 0`, before and after). Every row was judged
again on the final design.

## Attempts at 30 MS/s

Each row is `signoff sim signoff/gadres.toml residue --samples 0` at that step, worst residue error
at 30 MS/s in % of full scale (limit 0.15). The first two ran with the core on its schematic
(`--schematic`), the last with the drawn core extracted.

| step | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| first cut, I·R levels (CI run of 8aa77aa) | 0.32 | | 1.05 | 0.058 | |
| VDD-fraction levels, every core device 1.5 times as wide | 0.059 | 0.100 | 0.277 | 0.011 | 0.056 |
| tail 345 µm (400 µA at 20 µA and tt), input pair 270 µm | 0.018 | | 0.089 | | |
| the same, drawn and extracted (commit ed83b81) | 0.0074 | 0.042 | 0.079 | 0.009 | 0.010 |
| the same with wide fingers, in `.ci/run` at commit a4234f1 | 0.015 | 0.053 | 0.140 | 0.009 | 0.012 |

The second step left ss_hot at 0.28%, where the loop's crossover gave τ = 1.9 ns and the step still
needed about 2 ns of slewing. The third raised the tail by a quarter and widened the pair to keep
its gm/ID, which added 0.1 mW at 20 MS/s (1.34 mW against the 1.5 mW limit) and brought ss_hot to
0.079%. The wide fingers that later cut the CI cost gave back most of that margin at ss_hot
(0.140%). The tail and loads run about 3% less current with the wider fingers, and the layout's
wiring changed with them; we did not separate the two. The row was still met at every corner, with 7% to spare at
ss_hot. The 30 MS/s mode has since been given the tolerance of the 20 MS/s mode (the note on the
30 MS/s tolerance), and the final figures are in the datasheet.

## Failures met

**A second operating point in the bias divider.** The first feeds that returned the replica diodes'
current to the divider taps were copies of the replica devices on VBN and VBP. VBN follows VX
through the sink replica, so a drop of the XR tap raised VBN, which drew more current out of the
tap. Below the sink replica's saturation that loop has a gain above one, and XR has a second stable
point near 0 V (likewise YR near VDD through VBP). The ota_ac bench showed it first: its operating
point at the swing ends failed at ss_cold and ff_cold, fell back to a transient one, and came back
with the outputs railed and a gain of 21 dB. The XR feed is now a mirror of IBIAS and the YR feed a
mirror of VBB, neither of which follows the taps, and every operating point of the ota_ac bench
converges at the five corners at 10, 20 and 30 µA. The ota_ac bench now prints no swing-end gain
for a point whose output difference misses its target by 10 mV or more.

**Output common mode at 30 µA.** With the tail widened and the sinks not, the CMC quarter of the
sinks carried 160 µA against 357 µA on VBN at ss_hot, at the edge of its range, and the output
common mode sat 29 mV high. The VBN sinks went from 42 to 44 fingers.

**The half-tail fault no longer caught at tt.** With the PMOS load replica drawn at twice its width
every current mirrored from VBP halves. On the first cut that failed residue_typical and the model's
own residue row. The core drawn for 30 µA settles well enough at half its bias that a patched copy
at commit ed83b81 read 0.040% on transistors and 0.065% on the model at tt, so neither row caught it.
The design stays as it is. The fault's two entries now aim at the model bench's slew rate, held at
the 122 V/µs that the sizer assumes (90 V/µs under the fault), and at the residue at ss_hot with
IBIAS 10% low, which reads 0.32% under the fault (`signoff sim signoff/gadres.toml model residue
--corner tt --samples 0` and `residue --corner ss_hot,ss_cold --samples 0` on the patched copy).
