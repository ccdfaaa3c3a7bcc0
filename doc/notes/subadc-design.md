# Sub-ADC

The sub-ADC makes the 1.5-bit decision of the stage. A ladder of eight equal rhigh units (w = 1 um, l = 20 um, about 30 kOhm each) runs from VREFP to VREFN and puts two taps at VCM + Vref/8 and VCM - Vref/8, so the tap difference is Vref/4 (0.1 V). The ladder is about 238 kOhm and draws 1.7 uA from the references. Each tap has 1 pF of cap_cmim to VSS and a third 1 pF sits across the two taps.

Two StrongARM comparators (`strongarm`) sit on VINP/VINN. They evaluate only while STROBE is high, about 2 ns from the fall of P1E to the rise of P2, because every evaluation loads the taps with the channel charge of the reference pairs (the in-stage note has the details). Each has a second input pair on the taps, in parallel with the signal pair, so it compares VINP - VINN with TAPH - TAPL (the high comparator) or with TAPL - TAPH (the low one). The input pairs are NMOS at L = 0.5 um, because at ss_cold the input common mode is only 0.54 V and the minimum-length threshold is 0.6 V there. Each comparator drives a pair of clearable set latches (`subadc_latch`). CLEAR forces DH, DHB, DL and DLB low. After the strobe, the first of OP and ON to rise sets its own output and blocks the other one until the next clear, so the two outputs of a pair are never high together even if the comparator is slow to resolve.

| port | direction | meaning |
| --- | --- | --- |
| VINP, VINN | in | stage input, common mode VCM |
| VREFP, VREFN | in | VCM + 0.2 V and VCM - 0.2 V |
| STROBE | in | high: comparators evaluate (about 2 ns), low: reset |
| CLEAR | in | high: all four decision outputs low |
| DH, DHB | out | DH high when VINP - VINN > +Vref/4 |
| DL, DLB | out | DL high when VINP - VINN > -Vref/4 |
| VDD, VSS | supply | |

## Results

The comparator testbench finds each threshold by a binary search over the whole input range (+/-0.4 V) in eleven steps, to 0.4 mV. Each trial is one 20 MS/s cycle from a fresh operating point, with STROBE high for 2 ns as the logic makes it. It then measures the time from STROBE to DH (or DLB) at 5 mV past the measured threshold. The figures below are from `signoff sim` with the estimated wire loads in the cell (the corners with `--samples 0`).

| corner | high_error_mv | low_error_mv | decision_ns |
| --- | --- | --- | --- |
| tt | -0.20 | 0.20 | 0.58 |
| ss_cold | -4.10 | 4.10 | 0.96 |
| ss_hot | -2.54 | 2.54 | 0.97 |
| ff_cold | 2.54 | -2.54 | 0.37 |
| ff_hot | 1.37 | -1.37 | 0.42 |

Over 30 mismatch samples at tt the high comparator has a sigma of 6.4 mV (mean +/- 3 sigma from -18.4 to 19.7 mV) and the low comparator a sigma of 5.5 mV (-16.6 to 16.5 mV). The limit is +/-50 mV. Inside the stage the thresholds move by less than 2.2 mV at every corner (the in-stage note has the table and its own mismatch figures).

The sub-ADC alone draws about 6.4 uA from VDD at 20 MS/s at tt (7.7 uW). This was measured with the earlier long strobe and was not taken again.

## Caveats

The comparator testbench starts every trial from an operating point, so it does not see charge that earlier cycles leave on the taps. The threshold testbench does, because it runs the whole stage for 21 cycles. A comparator that has not resolved by the end of the 2 ns strobe leaves both of its latch outputs low. The logic reads that as not above the threshold, as the code on DH and DL does, and selects the level below; a decision that still comes in P2 moves the pin and the sub-DAC level up together. The metastable bench bisects each threshold to 1.5 nV at tt, ss_cold and ss_hot, with the logic and this block driving the sampler, and in each of its cycles exactly the level that the code names is selected 20 ns into P2, and no two at any time point of P2 (rows metastable_high and metastable_low; the undecided-comparator note has the runs). Such inputs also leave a decision latch half set at ss_cold: DH hovered near mid-rail for about 3 ns in one of the bench's trials before it settled.
