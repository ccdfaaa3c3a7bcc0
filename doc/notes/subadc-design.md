# Sub-ADC

The sub-ADC makes the 1.5-bit decision of the stage. A ladder of eight equal rhigh units (w = 1 um, l = 20 um, about 30 kOhm each) runs from VREFP to VREFN and puts two taps at VCM + Vref/8 and VCM - Vref/8, so the tap difference is Vref/4 (0.1 V). The ladder is about 238 kOhm and draws 1.7 uA from the references. Each tap has 1 pF of cap_cmim to VSS and a third 1 pF sits across the two taps.

Two StrongARM comparators (`strongarm`) sit on VINP/VINN. Each has a second input pair on the taps, in parallel with the signal pair, so it compares VINP - VINN with TAPH - TAPL (the high comparator) or with TAPL - TAPH (the low one). The input pairs are NMOS at L = 0.5 um, because at ss_cold the input common mode is only 0.54 V and the minimum-length threshold is 0.6 V there. Each comparator drives a pair of clearable set latches (`subadc_latch`). CLEAR forces DH, DHB, DL and DLB low. After the strobe, the first of OP and ON to rise sets its own output and blocks the other one until the next clear, so the two outputs of a pair are never high together even if the comparator is slow to resolve.

| port | direction | meaning |
| --- | --- | --- |
| VINP, VINN | in | stage input, common mode VCM |
| VREFP, VREFN | in | VCM + 0.2 V and VCM - 0.2 V |
| STROBE | in | high: comparators evaluate, low: reset |
| CLEAR | in | high: all four decision outputs low |
| DH, DHB | out | DH high when VINP - VINN > +Vref/4 |
| DL, DLB | out | DL high when VINP - VINN > -Vref/4 |
| VDD, VSS | supply | |

## Results

The comparator testbench finds each threshold by a binary search over +/-64 mV around its nominal, to 0.5 mV. Each trial is one 20 MS/s cycle from a fresh operating point. It then measures the time from STROBE to DH (or DLB) at 5 mV past the measured threshold. The offsets and the mismatch rows below are from `signoff sim`; the other corners are hand runs of the same deck.

| corner | high_error_mv | low_error_mv | decision_ns |
| --- | --- | --- | --- |
| tt | 1.25 | -1.25 | 0.57 |
| ss_cold | -3.25 | 3.25 | 0.95 |
| ss_hot | -1.25 | 1.25 | 0.94 |
| ff_cold | 4.25 | -4.25 | 0.36 |
| ff_hot | 2.25 | -2.25 | 0.42 |

Over 30 mismatch samples at tt the high comparator has a mean of 2.0 mV and a sigma of 6.7 mV (mean +/- 3 sigma from -18.1 to 22.1 mV). The low comparator has a mean of -1.3 mV and a sigma of 5.8 mV (-18.6 to 16.0 mV). The limit is +/-50 mV.

The sub-ADC alone draws about 6.4 uA from VDD at 20 MS/s at tt (7.7 uW).

## Caveats

Kickback that is left on the taps from earlier cycles is not seen by the testbench, because every trial starts from an operating point. In a 600 ns run at tt the tap difference just before the strobe settles 1.0 mV above Vref/4, which moves the high threshold up and the low one down by about 1 mV.
