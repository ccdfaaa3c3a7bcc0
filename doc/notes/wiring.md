# Wiring between blocks

Magic extracts only what lies inside a drawn cell. Before the sampler and the sub-ADC were drawn,
the only wiring on the summing nodes (15 fF) and the outputs (30 fF) was the sampler's own estimate,
and the clock lines carried theirs inside the logic. Drawing a block drops its estimates, so every
estimate on a net between blocks now sits in one cell, design/wiring.spice, and the blocks carry
none of their own. The drawn blocks bring their inside wiring with their extraction.

## The estimates

Lengths are Manhattan routes outside the blocks at about 0.15 fF/µm, from a floorplan with the
sampler (118 × 190 µm) against the core's input side (100 × 175 µm), the boost amplifiers beside
the core, the CMFB and the output pins beyond the core, the sub-ADC (113 × 85 µm) beside the sampler's
input switches and the logic at the sampler's bottom edge. The floorplan is not drawn. A route that
reaches a trunk inside the drawn core counts its part over the core, because the core's extraction
holds only the core's own shapes.

| part | nets | each | before |
|---|---|---|---|
| wire_summing | TOPP, TOPN | 11 fF | 15 fF inside the sampler |
| wire_outputs | VOUTP, VOUTN | 38 fF | 30 fF inside the sampler; 50 fF in the ota_ac and model OTA decks |
| wire_boost | XP, XN, YP, YN / GXP, GXN, GYP, GYN | 5 fF / 4 fF | 5 fF / 10 fF inside the boost amplifiers |
| wire_clocks | the logic's fourteen control lines | 12 to 54 fF | 15 to 40 fF inside the logic |
| wire_comparators | STROBE, CLEAR | 15 fF | 15 fF inside the logic, plus 10 and 6 fF inside the sub-ADC |

The sampler's bottom-plate estimates (20 fF on each of BSP, BSN, BFP, BFN) and the sub-ADC's
estimates on its latch and tail nodes are gone, since those nets lie inside the drawn cells.

## Where it is used

design/gadres.spice instantiates every part. The decks that join blocks themselves (loop, noise,
ota_ac, tracking and the model bench's clock, loop, noise and OTA decks) include the cell and
instantiate the parts that hold the nets they join. The tracking deck has only the sampler, with
capacitors standing in for the OTA's gates, so it takes wire_summing by name. A short pytest
(tests/test_wiring.py) reads design/gadres.spice and every deck under benches/ and fails where a
deck joins two blocks on a net that a part covers without that part on it, seeing through 0 V
probe sources. It also runs each deck with one wiring instance removed and expects a failure.

## Effect on the rows

With the three drawn blocks extracted and this cell in place (`signoff sim signoff/gadres.toml
noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`), the noise estimate at 85 C reads
135.2 µV at tt and 143.3 µV at ff, against 135.9 and 144.7 µV with the estimates inside the
sampler. Each extracted top plate carries about 32 fF to VSS, 5.7 fF to the other top plate and
4.6 fF to each of its own side's bottom plates (Cs and Cf alike, build/pex/sampler.spice), more
than the 15 fF it replaced. Which change lowered the noise figure was not traced.

## Decks copied outside signoff

The decks name the wiring cell as `$ROOT/design/wiring.spice`, which signoff resolves for the decks
it runs. The settling sweep and the probe bench copy the loop deck and run the copy themselves, where
ngspice has no ROOT. The first `make settling-sweep` after the change stopped at every point with
"Cannot read environmental variable ROOT" in loop_bench.log. Both scripts now put the project's path
into that include, as they already did for the next stage's, and fail if the line is missing.
