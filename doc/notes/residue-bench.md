# Residue, noise and comparator benches

## First conversions after power-up

The first residue bench read its first conversion three cycles after the supply ramp. That conversion
was off by 0.16% of full scale at tt, and by 7.5% at 30 MS/s, while later conversions of the same
input were near 0.06%. The output common mode drifted by about 10 mV over the first ten cycles. The
cause is the switched-capacitor CMFB: its sense capacitors start empty, and each P2 shares only part
of the refresh charge with them, so the stored level converges geometrically over several cycles.

We now treat the first eight cycles (400 ns at 20 MS/s) as the stage's wake-up time. They are still
simulated in every run, from every node at 0 V, so the start-up of the CMFB, the boost loops and the
bias shows, but they are not judged. With eight cycles the worst error at tt fell to 0.059% with the
first OTA and to 0.032% with the second.

## Noise bench operating point

The noise bench first gave the floating top plates and CMC a 1e12 Ω path to their DC levels. The
operating point then failed, ngspice fell back to a transient operating point, and the outputs sat at
0.79 V instead of 0.6 V. The figure depended on where that point landed (144 µV against 138 µV). Each
path is now a noiseless 1 MΩ in series with 1 MH, which settles the operating point and is open above
about 1 Hz.

## Comparator search window

The comparator bench searched each threshold over ±64 mV around its nominal. With the planted tap
swap the high comparator trips near −100 mV, so every one of the 30 samples ended at the window's
edge with the same figure, and signoff refused the row as showing no mismatch instead of failing it.
The search now spans the whole input range (±0.4 V) in eleven steps, so a comparator far off its
nominal shows where it really trips.

## Parameter names

A sweep deck with parameters named `ln` and `lp` failed inside the kit's MOS card with "Undefined
parameter [l]". `ln` is an ngspice function name. Bench parameters now use whole words.
