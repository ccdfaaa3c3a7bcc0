# Comparator decisions inside the stage

On the sub-ADC bench both thresholds lie within about 1 mV of ±100 mV at tt. Inside the stage at
tt the inputs of ±105 mV were resolved as D = 0 in every residue run, so the effective thresholds there
lie more than 5 mV further out. A probe of the stage at tt showed why. When STROBE rises, the
comparator that is far from its threshold decides hard and kicks about 4 mV of differential step into
VINP/VINN through the 50 Ω source, while the taps move by about 2 mV. The comparator near its
threshold is still resolving a 4 to 6 mV overdrive at that moment, and the kick tips it the wrong way.

The stage tolerates this, because the 1.5-bit redundancy covers comparator errors up to ±Vref/4
(±100 mV) and the residue is judged against the decided D. It does take part of the comparator error
budget that the sub-ADC bench does not see. The fix is left for the corner work: isolate the input
pairs (a preamplifier or cross-coupled neutralising devices), and measure the threshold in the stage
by a slow input ramp through the real sampler.

STROBE also leads the buffered PH1E by about 80 ps at tt, because it passes fewer gates. The
comparators therefore sample the input slightly before the capacitors do. At the fastest input
(full scale at fs/2) that is about 2 mV, well inside the redundancy.
