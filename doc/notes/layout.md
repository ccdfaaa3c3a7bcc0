# Layout of the OTA core

The OTA core (ota_core) is drawn by one script, layout/ota_core.py. The kit's PCells (library
SG13_dev) draw each MOS unit and each tie strip. The script places them in rows, straps the gate
fingers, and wires everything in Metal1 to Metal3. `make layout` writes build/layout/ota_core.gds,
which is never committed. The device table at the top of the script mirrors design/ota_core.spice.
When a size changes there, the table must follow, or LVS in `signoff run signoff/ota_core.toml` fails.

![OTA core layout](../img/ota_core_layout.png)

## Floorplan

The rows run from VDD at the top to VSS at the bottom, in the order of the signal path. This keeps
YP and YN (loads to PMOS cascodes), TAIL (tail to input pair) and XP and XN (input pair, NMOS
cascodes and sinks) within neighbouring rows.

| row | devices | units (fingers) | pattern | well |
|---|---|---|---|---|
| 1 | Xloadp, Xloadn | 2 + 2 (5) | ABBA | NWell on VDD |
| 2 | Xcaspp, Xcaspn | 2 + 2 (3) | ABBA | NWell on VDD |
| 3 | Xtail | 4 (6 or 5) | | NWell on VDD |
| 4 | Xinp, Xinn | 2 + 2 (3), dummy at each end | ABBA | NWell on TAIL |
| 5 | Xinp, Xinn | 2 + 2 (3), dummy at each end | BAAB | NWell on TAIL |
| 6 | Xcasnp, Xcasnn | 2 + 2 (3) | ABBA | substrate |
| 7 | Xsinkp, Xsinkn | 1 + 1 (22) | AB | substrate |
| 8 | Xsinkp, Xsinkn | 1 + 1 (22) | BA | substrate |
| 9 | Xcmcp, Xcmcn | 3 + 3 (5 or 4) | ABBAAB | substrate |

Since the core was drawn for 30 µA its fingers are wide (15 µm for the tail and loads, 22.5 µm for
the input pair, 16 and 20 µm for the cascodes), because the extraction carries one device a finger
and every stage simulation pays for each one. The 3.5 µm fingers of the sinks stay, to match the
sink replica in the bias generator. With rows of wide fingers a well tie runs between every two PMOS
rows, because the middle of a 15 to 22.5 µm row otherwise lies more than 20 µm from an NWell tie
(LU.a in the kit's deck).

The input pair is a two-dimensional common centroid. Each device is split into four units of three
22.5 µm fingers, which are placed ABBA over BAAB, so both devices share one centroid in x and in y.
A one-finger dummy closes each row. Every terminal of a dummy is on TAIL, and LVS drops it as a
shorted device. The sinks form a cross-coupled quad in rows 7 and 8. The other pairs are
interdigitated in one row. Every unit keeps the finger width of the schematic (w/ng), and all units
face the same way.

The input pair has its own NWell, tied to TAIL, because its bulk is its source. The two NWells are
3.5 µm apart, because the nBuLay under the kit's ntap1 strips must keep 3.2 µm to the other well's
nBuLay (NBL.c). Tie strips run across the full width above and below every well and around the
NMOS rows. The farthest N+ point then lies 9.6 µm from a substrate tie (LU.b allows 20 µm).

## Wiring

Each unit's Metal1 source and drain strips drop through Via1 onto horizontal Metal2 tracks that run
over the active area, one track for each net of the row. The P side nets lie below the shared
supply or tail track and the N side nets above it, so that XP and XN, and YP and YN, are never
neighbours. The gate fingers are joined in GatPoly under the active, contacted in Metal1, and taken
to a 0.38 µm Metal2 gate track below the row. Every track ends on a vertical Metal3 trunk beside the
array, where the ports are labelled. P side nets run on the left and N side nets on the right.
VDD, VSS and TAIL have a trunk on both sides.

The lines are sized for at most 0.4 mA per µm of width, which is our own design margin. The
tail and each sink row carry about 330 µA, and VDD carries the tail and both loads.

| net | track | trunk |
|---|---|---|
| VDD, VSS | 1.5 µm | 1.5 µm |
| TAIL | 1.2 µm | 1.2 µm |
| XP, XN, YP, YN, OUTP, OUTN | 1.0 µm | 1.0 µm |
| gates and bias | 0.38 µm | 0.5 µm |

The three tracks over the 3.5 µm sink and CMC rows are 0.77 µm wide, and each carries at most
about 165 µA in one direction. The tracks over the tie strips are 0.8 µm wide.

## Checks

| command | what it checks |
|---|---|
| `make layout` | draws build/layout/ota_core.gds |
| `signoff run signoff/ota_core.toml` | the kit's DRC deck, LVS, capacitance extraction, the core's DC gain row at tt, ss_hot and ff_cold, and the planted layout fault |
| `make layout-rules` | our own measurement of LU.b and the wide-metal spacing rules |
| `make layout-png` | the picture above |

layout/rules.py measures two of the kit's rules on its own. LU.b requires every part of an N+ area
outside NWell to lie within 20 µm of a contacted P+ substrate tie. The script grows the ties by a
polygon inside a circle, so the distance is Euclidean and never overestimated, and bisects for the
farthest N+ point. The wide-metal rule takes the parts of each metal that belong to lines wider than
the threshold and measures the space from their edges to any other metal of the layer (a notch of
the same shape counts) where the facing run exceeds the threshold.

| layer | line wider than | parallel run over | space at least |
|---|---|---|---|
| Metal1 | 0.3 µm | 1 µm | 0.22 µm |
| Metal2 to Metal5 | 0.39 µm | 1 µm | 0.24 µm |
| Metal1 to Metal5 | 10 µm | 10 µm | 0.6 µm |
| TopMetal2 | 5 µm | 50 µm | 5 µm |

The script exits with 1 on a violation and 2 when the file, the cell, Activ or Metal1 is missing.
On the core it finds the N+ area within 9.64 µm of a tie and the smallest space beside a wide line
at 0.40 µm on Metal2 and 0.60 µm on Metal3. No Metal1 line wider than 0.3 µm faces other Metal1 over
more than 1 µm.

## Results

From `signoff run signoff/ota_core.toml -j 2`: DRC clean, LVS match, area 8391 µm² (72 µm by
117 µm), 400 fF of wiring capacitance in all. The core's DC gain in the ota_ac testbench is
83.4 dB at tt and 77.6 dB at the worst of the three corners (ss_hot), against a limit of 66 dB.

Extracted wiring capacitance on the critical nets, each net's total to all others:

| net | wiring |
|---|---|
| XP, XN | 69 fF, 67 fF |
| YP, YN | 27 fF, 25 fF |
| OUTP, OUTN | 31 fF, 30 fF |
| INP, INN | 20 fF, 16 fF |

The X nodes pick up most of theirs from their tracks over the TAIL well and the substrate. Between
XP and XN there are 3 fF. The input nodes add under 0.02 pF to the 0.35 pF that β = 0.43 allows
for Cin + Cp.

## The extracted netlist that is simulated

Magic extracts every gate finger as a device of its own, so the core came out of `signoff extract`
as 219 devices for the 13 of its schematic, and each one is simulated in every stage run.
`make extract` merges them back. layout/merge_fingers.py takes Magic's netlist and joins the
fingers that share all four terminals, their length and their finger width into one instance with
`ng` fingers, whose `w`, `as`, `ad`, `ps` and `pd` are the sums of the fingers' own. The kit's MOS
subcircuit passes `ng` to the model as its number of fingers and takes the areas as given, so the
merge changes no device. Dummy fingers with every terminal on one net carry nothing and are
dropped, and every other element (capacitor units, resistors, the wiring capacitances) passes
through unchanged. The configurations then point each drawn cell's `extracted` key at
build/pex/CELL.spice, and signoff's own LVS still runs on the GDS.

The core in layout/magic.toml comes out as 13 devices and its 84 wiring capacitors. Through
`signoff run` of a copy of signoff/ota_core.toml, once with Magic's netlist and once with the
merged one, the core's DC gain was 80.312 dB at ss_hot and 90.541 dB at its best corner both
times, and the spec check took 8 s instead of 15 s. The residue bench at tt (`signoff sim
signoff/gadres.toml residue --corner tt --samples 0`, on a copy of commit d56461f with the merge)
took 437 CPU seconds for its runs at tt instead of 625, and every figure agreed within 0.002% of
full scale and 0.05% of the power.

The sampler and the sub-ADC go through the same merge. The sampler's 262 fingers come back as its
24 switches and the sub-ADC's 108 (four of them dummies) as its 74 transistors, and the cap_cmim
units and rhigh segments pass through one by one (the notes on their layouts).

## Extracted core in the stage

The stage was also run once at tt with the extracted core in place of its schematic. A copy of the
stage configuration with a `[[cell]]` entry for ota_core and its layout was used. Each schematic
figure comes from a run with `--schematic` on the same design files and testbenches.

| figure | schematic | extracted core |
|---|---|---|
| residue error 20 ns into P2 (residue.error_pct_fs) | 0.047% of FS | 0.037% of FS |
| residue error at 30 MS/s | 0.357% of FS | 0.348% of FS |
| phase margin, amplify-phase loop (loop.pm_deg) | 90.3° | 90.0° |
| differential crossover | 71.5 MHz | 71.9 MHz |
| common-mode phase margin | 80.0° | 78.6° |
| worst boost-loop phase margin | 81.4° | 79.9° |
| power at 20 MS/s | 1.270 mW | 1.270 mW |

The wiring costs 0.3° of phase margin in the main loop and about 1.5° in the boost and
common-mode loops, which close through the X and Y nodes.

## Problems met

- With the core's fingers widened to 15 to 22.5 µm for the rate modes, LU.a failed in 16 places:
  parts of the P+ active in the middle of the load, cascode and input rows lay more than 20 µm from
  an NWell tie, which ran only above and below each well. An NWell tie now runs between every two
  PMOS rows.
- KLayout went on with Via1 cuts of 0.195 µm (V1.a), because each corner of a cut was snapped to the
  5 nm grid on its own. Cuts are now placed by their snapped corner and drawn at exactly 0.19 µm.
- pSD.b failed in the 0.24 µm gaps between the pSD of neighbouring PMOS units. One pSD rectangle now
  covers every PMOS row.
- The one-finger dummies first had a GatPoly strap too short for a contact, so their gates floated
  and LVS found four extra devices. The strap is now at least 0.5 µm long.
- The sinks first came out as two 26-finger units in one 75 µm row, which set the width of the
  whole core. They are now halves in two rows (AB over BA).
- The kit's via_stack PCell fails with a TypeError when its counts are given as strings. The script
  draws its own vias.
- With the tracks in alphabetical order, XN and XP lay side by side in the input and sink rows,
  with 9.6 fF between them. Putting the supply or tail track between them brought that to 3.1 fF.
