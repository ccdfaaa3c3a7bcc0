# Settling tail of the residue

At tt the residue error fell to 0.15% of full scale 15 ns into P2 and then flattened, reading 0.032% at
20 ns and 0.022% at 23 ns. The curve looked like a second time constant near 8 ns behind the loop's own
2 ns. At ss_hot the worst conversion read 0.120% at 20 ns. We looked for the slow part with a probe
copy of the residue bench that also wrote the bias lines (VBP, VBN, VX, VY, VBB, VCMI, VCMREF), CMC, the
folding nodes, the boost outputs, the top and bottom plates, the references and the clock edges.

## What the probe showed

The error is the sum of the loop's own exponential and a static floor, with nothing slower in between.

| corner | loop time constant | static floor at ±0.4 V output | error at 20 ns |
|---|---|---|---|
| tt | 2.0 ns | 0.138 mV | 0.253 mV (0.032%) |
| ss_hot | 2.7 ns | 0.31 mV | 0.959 mV (0.120%) |

The floor was read by stretching P2 to 100 ns (fs = 5 MHz), where the error stays flat from 40 ns to the
end of P2. Only half of it is finite gain. The top plates sit 29 µV apart at ±0.4 V output, an open-loop
gain of 13,700 (83 dB, as ota_ac says), which makes 68 µV at the output. The bias lines, CMC and the
references move by a few millivolts in common mode at the start of P2 and carry no differential error
that lasts. The boost loops settle within about 5 ns.

The rest of the floor was sampled in P1. STROBE passes two gates after P1E and PH1E passes four, so the
comparators fired 120 ps before PH1E crossed mid-rail at ss_hot (80 ps at tt). The top-plate switches
open only as PH1E falls through VCMI plus a threshold, so the first part of the comparators' kickback
reached the bottom plates while the top plates were still connected. At ss_hot the bottom plates stood
4.7 mV off the input at that instant for a full-scale input, and part of that became sampled charge.

The memory of the previous cycle that shows at ss_hot (0.96 mV after an opposite full-scale cycle,
0.68 mV after a mid-scale one) is the next stage. Its capacitors arrive holding the previous residue, so
the step that the OTA has to make is larger. That is the load the stage must drive, not a slow node.

## Fix

STROBE now starts from PH1EB, the buffered complement of PH1E, so it rises only after PH1E has passed
mid-rail, when the top-plate switches are already open. CLEAR still comes from P1E directly, so the
latches are released well before the comparators fire. The residue bench prints the delay from PH1E
falling to STROBE rising as strobe_lag_ps, and a row of the project's own holds it above zero at every
corner. The probe, with the schematic core and the strobe moved by three inverters, gave:

| corner | static floor at ±0.4 V output | error at 20 ns |
|---|---|---|
| tt | 0.042 mV | 0.141 mV (0.018%) |
| ss_hot | 0.16 mV | 0.808 mV (0.101%) |

What is left at tt is the finite gain and the 34 µV drop of Vref in the 10 Ω reference resistors. At
ss_hot the loop's own time constant sets the error at 20 ns.

With the strobe as built (from PH1EB, and ending at the rise of P2 for the sake of the reference
taps), the estimated wire loads and the extracted core, the residue bench gives 0.0078% at tt with
a strobe lag of 102 ps, and 0.097% at ss_hot with 167 ps
(`signoff sim signoff/gadres.toml residue --corner tt --samples 0`, and the same at ss_hot).

## Runs

Probe runs were copies of the residue bench with more nodes saved, started as
`signoff sim CONFIG probe --corner tt|ss_hot` with `--at fs=5e6` for the long P2. The same figures come
from the committed bench:

| figure | command |
|---|---|
| error at 20 ns | `signoff sim signoff/gadres.toml residue --corner tt` |
| error at 23 ns | `signoff sim signoff/gadres.toml residue --corner tt --at tamp=23e-9` |
| static floor | `signoff sim signoff/gadres.toml residue --corner tt --at fs=5e6 --at tamp=97e-9` |
