# Layout of the sampler

The sampler cell holds Cs and Cf of both sides as sixteen 250 fF cap_cmim units (12.86 µm square) and
the 24 switches around them. layout/sampler.py draws it from the kit's cmim, nmos, pmos and tie
PCells and writes build/layout/sampler.gds (`make layout`). The device table at the top of the script
mirrors design/sampler.spice, so a size changed there must be changed in the table too. The cell is
118.2 µm wide and 189.6 µm tall (22,415 µm²).

## Capacitor array

The units sit on a 15.5 µm pitch in a 6 by 6 array. The outer ring holds 20 dummy units, and the 16
active units fill the 4 by 4 core. Rows are counted from the north and columns from the west.

| row | column 1 | column 2 | column 3 | column 4 |
|---|---|---|---|---|
| 1 | Cs P | Cf P | Cf N | Cs N |
| 2 | Cf P | Cs P | Cs N | Cf N |
| 3 | Cs N | Cf N | Cf P | Cs P |
| 4 | Cf N | Cs N | Cs P | Cf P |

Each side holds two opposite 2 by 2 blocks, P in the north-west and south-east and N in the other
two, and the N units are the P units mirrored in x. Each of the four groups (Cs P, Cf P, Cs N and
Cf N) has exactly one unit in every row and every column. A gradient along x or along y, linear or
not, therefore changes all four groups alike and cancels both in Cs/Cf of a side and between the
sides. The four groups also have the same sum of squared distances from the centre, so a radial
gradient cancels too. A saddle (a term in x·y) still cancels in Cs/Cf of each side, but moves the
two sides' capacitances in opposite directions. Turning the array by 180° swaps Cs and Cf of a side.

Every side meets the dummy ring on 8 edges and the other side on 8, and within a side Cs and Cf
have 4 of each. The checkerboard (P and N alternating in every row and column) balances the ring
edges as well, but it puts a P unit next to an N unit on all 24 inner edges. Because every column
then holds both sides, a spine over a column must also pass over the other side's units. The trials
under "Design failure" show what that costs in coupling between TOPP and TOPN. With the blocks, the
sides meet on 8 inner edges and no top-plate wire crosses a unit of the other side.

Each dummy has its top plate tied to its own bottom plate through TopVia1 on a short TopMetal1 tab
outside the core. A Metal5 ring joins the dummies' bottom plates and is taken to the VSS trunk. Every
active unit therefore has MIM neighbours on all four sides.

Every active unit is connected in the same way. Five TopVia2 cuts, 1.96 µm apart on a line through
the unit's centre, join its top plate to a 2 µm TopMetal2 spine that runs along its half row. A 2 µm
wide Via4 array joins the Metal5 bottom plate to a Metal4 track that runs west (P side) or east
(N side) under the array to the Metal3 trunk of its net. A P unit's track lies 2.5 µm north of its
centre in columns 1 and 3, 2.5 µm south in column 2 and 5 µm north in column 4. An N unit uses the
offset of its mirror image, negated in columns 1 and 2 where its track crosses the centre line, so
no two tracks in a row overlap. The tracks pass under the risers only below the dummies' bottom
plates. Where they cross the gaps between columns, the spine above stays at least 1 µm clear of them.

## Summing nodes

Each half row's spine ends at a riser over the dummy column on its side. In the west the P riser
runs at x = −35.75 µm and the N riser at −41.75 µm, and the east mirrors them (N at +35.75 µm,
P at +41.75 µm). Every side thus has a short inner riser for its north block and a long outer
riser that passes the other side's north block on the outside to reach its own south block. Spines
and risers are all TopMetal2.

North of the ring each side is collected on a TopMetal2 band (y = 54 to 56 µm) over its own half
(P west, N east) and on a TopMetal1 band (y = 50 to 52 µm) over the other half. The inner risers
rise into the TopMetal2 bands, and the outer risers end on the TopMetal1 bands through TopVia2. The
two halves of each side are joined at the centre, in the only place where the summing nodes cross.
There TOPP drops from its TopMetal2 band to its TopMetal1 band through a 2 µm TopMetal2 link
(x = −1 to +1 µm), and TOPN passes under it in TopMetal1 (y = 53.7 to 55.4 µm, x = −5 to +5 µm)
and rises to its TopMetal2 band at x = +3 to +5 µm. Apart from this crossing, the wiring of TOPN is
the mirror image of that of TOPP.

Each summing node leaves its TopMetal2 band through a 2 µm exit at x = −8 µm (TOPP) or +8 µm
(TOPN) and is labelled on TopMetal2 at the north edge. The top-plate switches XMTP and XMTN sit just
north of the collectors, each centred under its exit. PH1E runs on Metal2 at y = 58 µm from the
west edge to XMTN's gate, close to the TopMetal2 bands. A Metal5 plate on VSS covers it and the
switches' gate taps across the whole cell (y = 56.0 to 59.0 µm), tied to the top row's lower VSS tie
at x = ±11.2 µm. Over the feedback rows a Metal5 plate on VSS lies under the exits, so OUTP, OUTN
and the PH2 and RESET gate tracks couple to VSS there rather than to the summing nodes.

## Switches

The bottom-plate switches form a south bank under the array, an NMOS row above a PMOS row in its own
NWell, with tie strips above and below each row. The P half lies west of the centre and the N half
mirrors it to the east.

| row | west (P side) | east (N side) |
|---|---|---|
| NMOS | XMIFPN, XMISPN, XMDZPN, XMDLP | XMDHN, XMDZNN, XMISNN, XMIFNN |
| PMOS | XMIFPP, XMISPP, XMDZPP, XMDHP | XMDLN, XMDZNP, XMISNP, XMIFNP |

North of the summing nodes the top-plate row holds XMTP and XMTN. The feedback bank above it has a
PMOS row (XMFPP, XMRP, XMFNP) over an NMOS row (XMFPN, XMRN, XMFNN), with the reset switch in the
middle between the two outputs. Sources and drains go up on Metal2 lanes over each row, and gates go
on 0.38 µm Metal2 tracks under it. The clocks and decode lines end on the west edge.

| ports | layer | edge |
|---|---|---|
| VINP, VINN, VCMI, VREFP, VREFN, VCM | Metal3 | south |
| OUTP, OUTN | Metal3 | north |
| TOPP, TOPN | TopMetal2 | north |
| PH1, PH1B, PH1E, PH1EB, PH2, PH2B, RESET, RESETB, EH, EHB, EZ, EZB, EL, ELB | Metal2 | west |
| VDD, VSS | Metal3 trunks | east |

## Extracted devices

Every switch is drawn as one PCell with the schematic's w, l and ng, so Magic extracts one device a
finger and layout/merge_fingers.py folds them back into one instance each. The figures below are
from build/extracted/sampler.spice (`signoff extract layout/magic.toml sampler`) and
build/pex/sampler.spice (`python3 layout/merge_fingers.py build/extracted/sampler.spice --out
build/pex/sampler.spice`).

| netlist | sg13_lv_nmos | sg13_lv_pmos | cap_cmim |
|---|---|---|---|
| design/sampler.spice | 13 | 11 | 16 |
| Magic's extraction | 98 fingers | 164 fingers | 36 (16 units, 20 dummies) |
| merged | 13 | 11 | 16 |

We checked the cap_cmim lines in both files. Every active unit is its own instance with
w = l = 12.86 µm and no m=, four on each of TOPP–BSP, TOPP–BFP, TOPN–BSN and TOPN–BFN. The 20
dummies have both plates on VSS and are left out of the merged netlist. LVS in `signoff run
signoff/sampler.toml` reports 40 devices and 26 ports matching.

## Coupling to the summing nodes

The table sums the Cw lines of build/pex/sampler.spice that touch TOPP or TOPN (814.5 fF of wiring in
all), after `python3 layout/sampler.py --out build/layout/sampler.gds`, `signoff extract
layout/magic.toml sampler` and the merge above. Each row sets a net against its mirror on the
other side. Nets not listed (the input and sub-DAC clocks, VINP, VINN, VREFP, VREFN, VCM) have no
capacitance to either summing node.

| net (to TOPP) | TOPP (aF) | net (to TOPN) | TOPN (aF) |
|---|---|---|---|
| VSS | 39,578 | VSS | 40,114 |
| TOPN | 11,442 | TOPP | 11,442 |
| BSP | 4,691 | BSN | 4,691 |
| BFP | 4,686 | BFN | 4,686 |
| BSN | 390 | BSP | 392 |
| BFN | 373 | BFP | 378 |
| VCMI | 943 | VCMI | 916 |
| PH1E | 249 | PH1E | 266 |
| OUTP | 5.2 | OUTN | 5.5 |
| OUTN | 4.5 | OUTP | 4.2 |
| RESET, RESETB | 3.3 each | RESET, RESETB | 3.3 each |
| VDD | 7.9 | VDD | 8.0 |
| total | 62,376 | total | 62,909 |

TOPP and TOPN differ by 0.54 fF to VSS, and their fringe to their own bottom plates (Cs and Cf
together) is 9,377 aF on both sides. Most of the VSS difference comes from the crossing, where
TOPN's TopMetal1 piece lies closer to the PH1E plate than TOPP's TopMetal2 link. Without the plate
the difference was 0.10 fF, but PH1E then reached TOPN with 333 aF against 299 aF on TOPP. A plate
over the two ends only, clear of the switches, left 305 aF against 278 aF. Over the whole width it
adds 0.4 fF more to TOPN than to TOPP and leaves a PH1E difference of 17 aF, which gives about 20 µV of
differential charge at the output when PH1E falls by 1.2 V (17 aF × 1.2 V over the 1 pF of Cf).
This is an estimate from the extracted capacitances and was not simulated in the stage.

The other side's bottom plates reach each summing node with 17 aF more from BS than from BF (390 aF
against 373 aF on TOPP). We have not traced where in the array this comes from. It shows up in
Cs/Cf below.

The symmetry costs load on the summing nodes. Each node now carries about 62.4 fF (TOPP) and
62.9 fF (TOPN) of wiring, against 48.7 fF and 42.7 fF in the earlier arrangement. The risers over
the dummy columns add VSS capacitance, and TOPP–TOPN doubled to 11.4 fF, which counts twice in
differential operation. In the loop testbench at tt the differential crossover fell from 84.5 MHz
to 83.7 MHz (−1.0%), as expected from the lower β. The new figure is from `signoff sim
signoff/gadres.toml loop --corner tt --samples 0`. The earlier one comes from the same command on a
scratch copy of that configuration, which points the sampler at an extraction of the earlier script.
The residue testbench at ss_hot, run the same two ways (`signoff sim signoff/gadres.toml residue
--corner ss_hot --samples 0`), shows the slower settling at 30 MS/s and nothing near a limit.

| row at ss_hot (% of full scale) | earlier arrangement | blocks | limit |
|---|---|---|---|
| residue_error | 0.0230 | 0.0209 | 0.15 |
| residue_10msps | 0.0126 | 0.0086 | 0.15 |
| settling_30msps | 0.0704 | 0.0729 | 0.15 |
| residue_30msps_bias_low | 0.0838 | 0.0861 | 0.15 |
| residue_30msps_bias_high | 0.0695 | 0.0705 | 0.15 |

## Design failure: P and N saw different surroundings

In the first drawn arrangement the P side took the two outer columns of the core and N the inner
two, with each spine running over one column. TOPP had 31.8 fF to VSS against 25.4 fF on TOPN, and
the N side had 0.5 fF more fringe to its own bottom plates (9.66 fF against 9.16 fF). The cause was
the array. The P units in the outer columns faced the dummies, whose top plates are on VSS, while
the N units faced P units or each other. A swap trial tested this. In a scratch copy of the script
with N on the outer columns, TOPN had 34.7 fF to VSS and TOPP 24.0 fF, and the larger own-plate
fringe moved to the P side. About 8.5 fF of the difference came from the outer columns and about
2 fF from the TOPN collector and exit in TopMetal1.

The fix is the block arrangement above, together with top-plate wiring that is mirrored from P to N
except at the one crossing. On the drawn cell the VSS figures are 39.6 fF and 40.1 fF and the
own-plate fringe is equal on both sides. We compared the arrangements in scratch copies of the
script. Each was extracted with `signoff extract` on a scratch configuration and merged with
layout/merge_fingers.py. The figures are in fF.

| arrangement | top-plate wiring | TOPP–VSS | TOPN–VSS | TOPP–TOPN | own fringe P / N |
|---|---|---|---|---|---|
| P outer, N inner columns (earlier) | a spine for each column | 31.8 | 25.4 | 5.7 | 9.16 / 9.66 |
| P outer, N inner columns | a spine for each column, new collectors | 30.7 | 24.9 | 10.2 | 9.05 / 9.55 |
| P outer, N inner columns | both sides' spines over every column | 30.2 | 25.0 | 42.7 | 9.14 / 9.63 |
| checkerboard | both sides' spines over every column | 27.5 | 27.7 | 52.8 | 8.58 / 8.58 |
| checkerboard | as above, spines ending at their last unit | 23.7 | 23.9 | 43.6 | 8.46 / 8.46 |
| blocks | column spines ending at their last unit | 24.6 | 24.9 | 26.5 | 9.27 / 9.27 |
| blocks | half-row spines and risers, no PH1E plate | 39.1 | 39.3 | 11.4 | 9.38 / 9.38 |
| blocks (drawn) | half-row spines and risers, PH1E plate | 39.6 | 40.1 | 11.4 | 9.38 / 9.38 |

The new collectors are the TopMetal1 and TopMetal2 bands with the crossing described above. The
second and third rows show the cost of a spine passing over units of the other side. There are 32
such crossings of a unit, and they add 32 fF between TOPP and TOPN. The checkerboard needs 16 of
them and has a P and an N unit side by side on 24 inner edges. Its load on the summing nodes was too
high, so we kept the blocks with spines along the half rows.

## Cs/Cf

The testbench (benches/sampler.sp) holds both summing nodes on sources and reads the charge that
flows into each as the outputs step by 0.1 V (Cf) and then VCM steps by 0.1 V (Cs). The figure is
the larger of |Cs/Cf − 1| of the two sides. `signoff run signoff/sampler.toml` gave the following
on the merged extraction.

| corner | Cf P (fF) | Cs P (fF) | Cf N (fF) | Cs N (fF) | error (%) |
|---|---|---|---|---|---|
| tt | 1005.58 | 1005.59 | 1005.58 | 1005.59 | 0.00159 |
| ss_hot | 1105.04 | 1105.06 | 1105.05 | 1105.06 | 0.00145 |
| ff_cold | 906.14 | 906.16 | 906.15 | 906.16 | 0.00185 |

The limit is 0.02%. At tt Cs/Cf comes out 1.00002 on P and 1.00001 on N, and Cf is now the same on
both sides. The schematic reads +0.0003% at tt (`signoff sim signoff/sampler.toml sampler --corner
tt --schematic`), so the layout shifts the ratio by about +0.0013%. That agrees with the extraction.
On each summing node Cs gains 5.6 aF more fringe from its own bottom plate than Cf does, and 17 aF
more from the other side's. The outputs add 9.7 aF to Cf when they move together, as in the
testbench. That leaves 13 aF more on Cs, or 0.0013% of 1005.6 fF. The earlier arrangement shifted
the ratio by −0.0011%.

## Testbench integration floor

The testbench first stepped the outputs and VCM with 1 ns ramps and a 10 ps maximum step. The
extracted array then read 0.0086% at tt, 0.0058% at ss_hot and 0.0100% at ff_cold, and the
schematic read 0.0096% at tt, so the figure was mostly the testbench's own. Tightening reltol to
1e-6 left the schematic at 0.0097%, while a 1 ps step brought it to zero, so the cause was the time
step across the fast edges and not the circuit. We lengthened the ramps to 10 ns and set a 5 ps
step. The schematic now reads 0.0003% at tt and a run still takes a few seconds. These trials ran
ngspice on copies of the schematic run's deck at tt.

| ramp | maximum step | schematic error at tt (%) |
|---|---|---|
| 1 ns | 10 ps | 0.0096 |
| 1 ns | 1 ps | 0.0000 |
| 10 ns | 10 ps | 0.0009 |
| 10 ns | 5 ps | 0.0003 |
| 10 ns | 2 ps | 0.0000 |

## Checks

| command | what it checks |
|---|---|
| `signoff run signoff/sampler.toml` | the kit's DRC deck, LVS, extraction, Cs/Cf at tt, ss_hot and ff_cold, and the planted fault |
| `python3 layout/rules.py build/layout/sampler.gds` | our own LU.b and wide-metal spacing checks |

The planted fault (tests/faults/sampler_cs_unit_on_cf.patch) draws the north-west active unit, a
Cs unit of the P side, as a Cf unit. LVS catches it, with 496 µm² of MIM from TOPP to BSP and
827 µm² from TOPP to BFP where the schematic has 662 µm² on each. layout/rules.py passes, with the
farthest N+ 5.5 µm from a substrate tie. signoff/sampler.toml simulates build/pex/sampler.spice,
which `signoff run` does not rebuild, so `make extract` (or the two commands under "Extracted
devices") must run after every change to the script.
