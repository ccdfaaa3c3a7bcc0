# Layout of the sub-ADC

The sub-ADC (subadc) is drawn by layout/subadc.py from the kit's nmos, pmos, rhigh, cmim, ptap1 and
ntap1 PCells, placed and wired with gdstk. `make layout` writes build/layout/subadc.gds, which is
never committed. The device tables at the top of the script mirror design/subadc.spice, so a size
changed there must be changed in the script too, or LVS fails. The cell is 112.6 µm wide and 78.6 µm
tall (8,850 µm², the figure subadc.area_um2 of `signoff run signoff/subadc.toml`).

## Floorplan

Each comparator is drawn together with its decision latch as one slice. The high comparator's slice
is on the west, and the low comparator's slice is the same drawing mirrored in x on the east, so both
slices have their Q side towards the middle. Above the slices lie the VSS, TAPL and TAPH buses on
Metal4, and above those a band with XCH, XCD, the ladder and XCL. The buses for STROBE, CLEAR, VSS,
VDD, VINP and VINN run under the slices on Metal4.

A slice has these rows from the top. Between the rows are channels of horizontal Metal2 tracks.
Nets that stay inside the slice (P, A, OP, HS and their Q side partners) join their tracks in
different channels with vertical Metal3 straps over the slice, placed where the net's own lines
already are. DH, DHB, STROBE and CLEAR have straps too, which run on down to the south edge or to
their buses. Only VDD, VSS, VINP, VINN and the taps use vertical Metal3 lanes beside the slice, with
VINP and VINN on the outer side and the taps on the side towards the middle of the cell.

| net | strap x in the high slice (µm from its axis) |
|---|---|
| A, B | -2.1, +2.1 |
| OP, ON | -5.6, +5.6 |
| HS, HR | -4.0, +4.0 |
| P, Q | -3.7, +3.7 |
| DH, DHB | -2.9, +2.9 (on to the south edge) |
| CLEAR | -1.45 and +1.45 (down to its bus) |
| STROBE | 0 (down to its bus) |

The low slice is the mirror image, so its straps have the opposite signs in the cell. The tracks of
OP and ON, HS and HR, DH and DHB in the latch channels, and of A and B and of P and Q under the PMOS
row, are short enough that each pair shares one track position, side by side. The drains of XM5 and
XM6 drop on Metal2 straight into the channel under their row, so A and B have no track in the
channel under the input row.

| row | devices | notes |
|---|---|---|
| VSS tie | | |
| input | dummy, XM1, XM2, XM3, XM4, XM4, XM3, XM2, XM1, dummy | two-finger units, gates to the channel above |
| latch NMOS and tail | XM5, XM13, XMT, XM15, XM6 | XM5 and XM6 at ±13.5 µm, beyond the input row |
| PMOS | XM14, XM9, XM11, XM7, XM8, XM12, XM10, XM16 | in NWell |
| VDD tie | | |
| decision latch PMOS | XHOLDS and XQ, then their mirror images XQB and XHOLDR | |
| decision latch NMOS | as above | |
| VSS tie | | |

The input and reference pairs (XM1 to XM4, 8 µm in four 2 µm fingers) are split into two units of two
fingers each. The units are placed symmetrically about the middle of the row, so all four devices
have their centroid on the slice's axis. A one-finger dummy closes each end of the row. All of a
dummy's terminals are on VSS, and LVS and layout/merge_fingers.py drop it.

The rest of the comparator is mirrored about the same axis. XM5 and XM6, XM7 and XM8, XM9 and XM10,
XM11 and XM12, and the output inverters face each other, and the two halves of each decision latch
are mirror images.

## Ladder and taps

The eight rhigh units (w = 1 µm, l = 20 µm) stand side by side at a 2 µm pitch, with a dummy unit at
each end whose ends are both tied to VSS. From west to east the order is dummy, XR1, XR6, XR7, XR4,
XR5, XR2, XR3, XR8, dummy. XR4 and XR5, which lie between the taps, are in the middle, and the three
units above the taps and the three below are spread over both sides of them. VREFP and VREFN are
labelled on Metal2 at the top of XR1 and XR8.

The three 26 µm cmim units are 1 pF each. Their plates drop onto the Metal4 buses just above the
slices, and the taps enter each slice only on its two outermost lanes (REFP and REFN), on the side
towards the middle of the cell. STROBE and CLEAR come up from the buses under the slices, and the
decision latches sit at the bottom of each slice. In the extraction the taps have no coupling above
0.01 fF to STROBE, CLEAR, A, B, OP, ON or any decision latch node. Each tap couples about 0.23 fF to
the P or Q node of its own reference device, and that is the same on both sides.

## Ports

| ports | layer | place |
|---|---|---|
| VINP, VINN, STROBE, CLEAR, VDD, VSS | Metal4 | buses under the slices, west end |
| DH, DHB, DL, DLB | Metal3 | straps at the south edge, below the middle of each slice |
| VREFP, VREFN | Metal2 | top of the ladder |

## Extracted devices

Magic extracts one device a finger (`signoff extract layout/magic.toml subadc`, which writes
build/extracted/subadc.spice), and `python3 layout/merge_fingers.py build/extracted/subadc.spice
--out build/pex/subadc.spice` merges them. The counts match the schematic's flattened instances.

| device | Magic's fingers | merged | schematic |
|---|---|---|---|
| MOS | 108 (4 of them dummies) | 74 | 74 |
| rhigh | 10 (2 of them dummies) | 8 | 8 |
| cap_cmim | 3 | 3 | 3 |

## Systematic threshold shift

The first drawing passed DRC and LVS, but its comparator bench
(`signoff sim signoff/subadc.toml comparator --corner tt`) gave thresholds of -11.13 mV (high) and
-8.01 mV (low). The schematic gives +0.98 and -0.98 mV with the same bench
(`signoff sim signoff/subadc.toml comparator --corner tt --schematic`). Both comparators had moved the
same way, which pointed at something that both slices share.

We read the wiring capacitance of each node of the comparators in build/pex/subadc.spice. The Q side
nodes carried more than their P side partners in both comparators.

| nodes | first drawing (fF) | after the fix (fF) |
|---|---|---|
| xhigh_p, xhigh_q | 16.09, 16.48 | 15.89, 15.91 |
| xhigh_a, xhigh_b | 17.39, 17.86 | 18.54, 18.56 |
| xlow_p, xlow_q | 16.09, 16.48 | 15.89, 15.91 |
| xlow_a, xlow_b | 17.39, 17.86 | 18.54, 18.56 |

To test this we copied the tt run's deck and cells.spice, changed only the capacitors, and ran the
copy with `ngspice -b`. In each trial both comparators were changed alike.

| trial | high (mV) | low (mV) |
|---|---|---|
| as extracted | -11.13 | -8.01 |
| every capacitor on P and Q set to the mean of it and its mirror partner | -6.05 | -2.54 |
| the same for A and B | -6.84 | -3.32 |
| the same for P, Q, A and B | -1.76 | 1.76 |
| 1 fF more from P to VSS | -2.93 | 0.98 |
| 1 fF more from A to VSS | -4.88 | -1.37 |

So the shift came from the extra load on Q and B, at 8 to 9 mV for each femtofarad on P or Q and 6
to 7 mV for each femtofarad on A or B. The cause was the order of the tracks in the channels. A
Metal1 line from a row runs to its net's track and crosses every track in between. The Q and B
tracks lay farther from the input row and from the PMOS row than the P and A tracks, so their lines
were longer. The script's own wire list had 5.09 µm² of Metal1 on Q against 4.32 µm² on P, and 4.20
µm² on B against 3.81 µm² on A. In the channel under the PMOS row (OP, A, P, VDD, Q, B, ON) the Q
and B lines also crossed the VDD track, while the many VDD source lines crossed the A and P tracks
only.

Three changes in layout/subadc.py fixed it.

- A line that crosses the track of one net of a pair (P and Q, A and B, OP and ON, HS and HR, DH and
  DHB) runs on across the other's, and the line of such a net runs on across its partner's track.
  Both nets of a pair then have the same Metal1 and the same crossings.
- The lane of a paired net spans its partner's tracks as well.
- VDD is now the first track under the PMOS row, so its source lines end there and cross nothing.

We built each step into a scratch folder and ran the same bench on it. With only the paired nets'
own lines extended, and the lanes, the thresholds were -3.32 and +0.59 mV at tt and -4.49 and
+1.76 mV at ss_hot. Extending every line that crosses one net of a pair gave -2.93 and +0.98 mV at
tt. With all three changes, `signoff run signoff/subadc.toml` gave the figures below, with the
bench's decision time from the same runs.

| corner | high (mV) | low (mV) | decision (ns) |
|---|---|---|---|
| tt | -2.15 | 0.98 | 1.28 |
| ss_hot | -3.71 | 2.54 | 2.15 |
| ff_cold | -0.59 | -0.59 | 0.79 |

What was left then was mostly a threshold that is too small on both comparators, not a shift that
both share. With every P, Q, A and B capacitor set to the mean of it and its mirror partner, that
extraction still gave -1.76 and +1.76 mV at tt. The schematic gives -2.93 and +2.93 mV at ss_cold,
and a trial with 100 pF added from each tap to VSS turned the sign round, so most of it is kickback
onto the taps.

The rows drawn_threshold_high and drawn_threshold_low of signoff/subadc.toml hold the extracted
cell to the 5 mV systematic budget at tt, ss_hot and ff_cold.

## Decision time

After the fix above the extracted comparator decided at 5 mV past its threshold in 2.12 ns at
ss_cold and 2.15 ns at ss_hot (the bench's decision_ns), against 0.94 ns on the schematic and a
budget of 1.5 ns at ss_cold. signoff/subadc.toml does not run ss_cold, so the ss_cold figures here
come from a scratch copy of it with that corner added (process ss, 1.08 V, -40 °C, res, cap and
hbt wcs), run as `signoff sim COPY comparator --corner ss_cold`. No row of the configuration judges
the decision time.

The wiring in the extraction was far above the schematic's estimate of 3 fF on P and Q and 2 fF on
A and B. Every net ran to a Metal2 track that went out to a Metal3 lane beside the slice, even nets
whose lines all lie within a few micrometres of the slice's axis (OP, HS and DH, for example). The
lanes ran 15 to 25 µm alongside each other, and HS and DH, which move in opposite directions when
the latch sets, shared 7.2 fF.

To find which nodes cost the time, we copied the ss_cold run's deck and cells.spice, scaled the
wiring capacitors of some nodes, and ran the copy with `ngspice -b`. Both comparators were changed
alike in every trial.

| trial at ss_cold | decision (ns) | high (mV) | low (mV) |
|---|---|---|---|
| as extracted | 2.12 | -4.88 | 4.49 |
| P, Q, A and B at half | 1.93 | -3.71 | 3.32 |
| P, Q, A and B at zero | 1.74 | -1.37 | 1.37 |
| OP and ON at zero | 1.50 | -5.27 | 3.32 |
| HS, HR, DH and DHB at zero | 1.38 | -4.88 | 4.10 |
| P, Q, A, B, OP, ON and the latch nodes at half | 1.45 | -3.71 | 3.32 |
| every wiring capacitor at zero | 0.78 | -1.76 | 1.76 |

P, Q, A and B set the threshold error, but the output inverters and the decision latch cost more
time than the comparator's own nodes, so the wiring had to come off all of them. Removing it from P,
Q, A and B alone would have left 1.74 ns.

The fix in layout/subadc.py was to take the inner nets off the side lanes. Each now has a Metal3
strap over the slice where its own lines are (see Floorplan), so its tracks span only its own lines.
With that alone the bench gave 1.35 ns and -4.88 and +3.32 mV at ss_cold. Three smaller changes
followed, each built and run through the same ss_cold bench.

- The drains of XM5 and XM6 drop on Metal2 into the channel below their row, which takes the A
  and B tracks, their straps and their long lines out of the channel under the input row (A from
  10.1 to 8.8 fF).
- A free track lies between P and the VSS track above it, and between Q and the VSS track below
  it (P from 12.9 to 11.0 fF).
- In the latch channels and under the PMOS row, each pair of mirror nets shares one track position
  side by side, so the pair has the same neighbours and the tracks are shorter. OP and ON came to
  4.11 fF each and the decision to 1.22 ns.

That drawing gave -4.88 and +2.93 mV at ss_cold, a shift of about -1 mV that both comparators
share. A trial that set each A and B capacitor to the mean of it and its mirror partner moved the
high threshold to -3.71 mV, and a build with A and B swapped in their channel gave -2.93 and
+4.88 mV, so the shift followed the order of A and B. The extraction had A at 1.81 fF and B at
1.85 fF to STROBE. In the channel between the tail row and the PMOS row, A's track lies above the
CLK track and B's below it. Four CLK gate lines come up from the PMOS row past B and one comes down
from the tail past A, each ending just beyond the far track, and the STROBE strap ran down from the
CLK track across B only. Two rules in the script now balance this. A CLK line that crosses A and B
runs on past the far track as far as it came before the near one, and a strap that crosses one
track of a pair crosses its partner's too. A and B couple 1.90 and 1.91 fF to STROBE, and the
thresholds at ss_cold are -4.10 and +3.71 mV.

The wiring capacitance of the comparator and latch nodes in build/pex/subadc.spice, summed over
every coupling, is now as below. The low comparator's nodes have the same figures.

| nodes | before (fF) | now (fF) |
|---|---|---|
| xhigh_p, xhigh_q | 15.89, 15.91 | 10.74, 10.70 |
| xhigh_a, xhigh_b | 18.54, 18.56 | 8.40, 8.40 |
| highp, highn (OP, ON) | 13.31, 11.72 | 4.11, 4.11 |
| xlatchh_hs, xlatchh_hr | 15.15, 15.15 | 3.76, 3.55 |
| DH, DHB | 22.29, 22.35 | 7.97, 7.78 |

About 5.3 fF of P and of Q is coupling to the tail node S, mostly in the input row's Metal1 and the
tracks under it. A trial on an earlier build with that coupling set to zero was only 0.01 ns faster,
because S falls together with P and Q.

`signoff run signoff/subadc.toml` ends SIGNOFF PASS (DRC, LVS, both threshold rows, and the fault
subadc_swapped_taps caught by LVS). The table has its threshold rows and the bench's decision time
from the same runs, and the ss_cold row from the scratch configuration.

| corner | high (mV) | low (mV) | decision (ns) |
|---|---|---|---|
| tt | -0.98 | 0.20 | 0.74 |
| ss_hot | -2.93 | 2.15 | 1.24 |
| ff_cold | 1.37 | -1.76 | 0.46 |
| ss_cold | -4.10 | 3.71 | 1.22 |

The high comparator keeps only 0.9 mV of the 5 mV budget at ss_cold. The rest of its error is the
too small threshold described above, which the schematic shows as well.

## Checks

| command | what it checks |
|---|---|
| `signoff run signoff/subadc.toml` | the kit's DRC deck, LVS, extraction, both threshold rows at tt, ss_hot and ff_cold, and the planted fault subadc_swapped_taps, which LVS must catch |
| `python3 layout/rules.py build/layout/subadc.gds` | our own LU.b and wide-metal spacing check |
