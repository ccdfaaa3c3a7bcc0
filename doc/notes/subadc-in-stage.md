# Comparator decisions inside the stage

On the sub-ADC testbench both thresholds lie within about 1 mV of ±100 mV at tt. Inside the stage at
tt the inputs of ±105 mV were resolved as D = 0 in every residue run, so the effective thresholds there
lay more than 5 mV further out. A first probe blamed the kickback of the comparator that is far from
its threshold, which steps VINP/VINN by a few mV while the near one is still resolving. The probes
below show that this kick is real but small, and that the shift came from the reference taps.

## Tap pumping

The reference pairs of both comparators hang on the two taps, which see the ladder through about
45 kOhm and hold 1 pF each. While a comparator evaluates, the tail pulls the drains and sources of its
pairs to VSS, so every gate on a tap carries the charge of a fully inverted channel. In reset the
pairs are nearly off. The taps lose that charge at each strobe and get it back at each reset, and the
ladder needs several cycles to restore them. With the original strobe, which stayed high from the fall
of P1E to the start of the next cycle (27 ns of the 50 ns), the taps settled into a square wave around
their ladder level.

We probed the stage at tt with a constant input of +105 mV for ten cycles. The tap common mode dropped
29 mV at each strobe and came back at each reset. Just before the strobe it sat 5.0, 8.7, 10.8 and
12.1 mV above the ladder level in cycles 1 to 4 and settled at 13.9 mV, while the tap difference
settled 1.0 mV high. The input difference at the strobe was exact, with a kick of about 1.5 mV during
the decision. The high comparator resolved +105 mV correctly in cycles 0 and 1 and as a 0 from cycle 2
on. The reference pair with its gates 14 mV higher than the input pair has more transconductance, so
the tap difference counts for more than 100 mV and both thresholds move outwards.

A trial that starts from the operating point does not see this. The first version of the threshold
testbench, one cycle from the operating point for every trial, found both thresholds within 0.2 mV of
nominal on the committed design.

## Fix

The strobe now lasts only from the fall of P1E to the rise of P2, about 2 ns. The decision latches
hold the result, so nothing downstream needs the comparators after that. The taps now carry the
evaluation charge for 2 ns of every 50 ns instead of 27 ns, which cuts the pumping by more than ten
times. The logic makes STROBE from a NAND2 of P1EBAR and P2BAR and one inverter, the same depth as
before. (It was later moved to PH1EB, so that it follows the top-plate opening; see below.) The comparator testbench drives the same 2 ns window, so the decision time it reports must
fit inside it.

Two other ideas were tried first or considered.

| change | in-stage error at tt | result |
| --- | --- | --- |
| none (committed design) | +8.8 / −8.8 mV | taps pumped 14 mV |
| a copy of each input and reference device with drain and source on STROBE, so every gate holds the same charge in both phases | +16.2 / −16.2 mV | no pumping left, but the copies give their charge back at the strobe edge, before the real pairs take theirs, and the taps stood 19 mV high during the decision |
| strobe only from P1E falling to P2 rising | +1.4 / −1.4 mV | kept |
| the same with the wire loads below | +0.6 / −0.6 mV | kept |

Cross-coupled neutralising devices were not added. They cancel the differential part of the kick on
VINP/VINN, and the one-cycle trials from the operating point, which include that kick, found both
thresholds within 0.2 mV of nominal. They would also add channel charge to the taps.

## Threshold testbench

The threshold testbench (`threshold`) runs the whole stage top with its real sampler, both
comparators, the logic, the 50 Ohm input source and the next-stage load. It is one long conversion
with a new constant input every cycle. Three cycles at zero input bring the taps close to their
periodic state, and the last of them is the first step of both searches. Each threshold then gets
nine halvings of its nominal ±100 mV (0.4 mV, on the grid of the ±0.4 V search that the bench ran
first, which took six warm-up cycles and ten halvings; the CI-time note has the comparison). A
search that never leaves an edge of its bracket prints no figure. The input steps 29 ns into a cycle, in the amplify phase,
and the decision is read 28 ns into the next cycle. The control loop stops the transient at every
read with `stop when time > T`, moves the input with `alter` on the pulse vector, and resumes. A
decision read more than 1 ns off its time suppresses both figures, so the rows fail instead of
passing on a broken search.

It sets `reltol=1e-3`, which halves the run time (about 50 s at tt) and gave the same thresholds as
1e-4 at tt, both on the committed design (+8.79 mV) and on the new one (+1.37 mV before the wire
loads). The figures are printed with the sign of the comparator testbench (threshold less nominal),
so an outward shift is positive for the high comparator and negative for the low one.

## Results

Each figure is the threshold less its nominal, in mV. The committed design was run by hand with the
same deck and the committed logic and sub-ADC in place of the new ones. The new design includes the
estimated wire loads.

| corner | committed high | committed low | new high | new low |
| --- | --- | --- | --- | --- |
| tt | +8.79 | −8.79 | +0.59 | −0.59 |
| ss_cold | +5.66 | −5.66 | −2.15 | +2.15 |
| ss_hot | +5.27 | −5.27 | −0.98 | +0.98 |
| ff_cold | +12.30 | −12.30 | +2.15 | −2.15 |
| ff_hot | +9.96 | −9.96 | +1.37 | −1.37 |

Over 30 mismatch samples at tt the in-stage high threshold has a mean of +1.7 mV and a sigma of 5.9 mV (mean ± 3σ from −16.0 to +19.4 mV), and the low threshold a mean of −0.8 mV and a sigma of 6.5 mV (−20.2 to +18.6 mV). The limit is ±50 mV. The comparator testbench gives −18.4 to +19.7 mV and −16.6 to +16.5 mV for the same 30 seeds.

With the new strobe and the wire loads the residue testbench at tt resolves ±0.105 V as D = ±1 and
±0.095 V as D = 0, with a worst error of 0.029% of full scale.

## Estimated wire loads

The loads are cparasitic at about 0.15 fF per um of Metal2, from a floor plan with the two comparators
side by side next to the ladder and the logic along the sampler's switch row.

| net | load | reason |
| --- | --- | --- |
| comparator A, B | 2 fF each | 15 um across the latch and output inverter |
| comparator P, Q | 3 fF each | 20 um over the input fingers to the latch sources |
| STROBE inside the sub-ADC | 10 fF | 60 um to both tails and the eight reset gates |
| CLEAR inside the sub-ADC | 6 fF | 40 um to the four NOR3 gates |
| PH1, PH1B, PH2, PH2B | 40 fF each | 250 um along the input or feedback switches and the CMFB |
| PH1E, PH1EB | 15 fF each | 100 um to the top-plate switches |
| EH, EHB, EZ, EZB, EL, ELB | 20 fF each | 130 um to the sub-DAC gates of both sides |
| STROBE, CLEAR from the logic | 15 fF each | 100 um across to the sub-ADC |

STROBE used to lead the buffered PH1E (79 ps at tt, 133 ps at ss_cold, 52 ps at ff_hot), because
it passed fewer gates, so part of the comparators' kickback on the input was sampled onto Cs and Cf.
STROBE now starts from PH1EB and follows PH1E by 102 ps at tt and 167 ps at ss_hot (the settling-tail
note). With that change the in-stage thresholds read +0.59 / −0.59 mV at tt, −1.76 / +1.37 mV at
ss_cold and +1.76 / −1.37 mV at ff_hot
(`signoff sim signoff/gadres.toml threshold --corner tt,ss_cold,ff_hot --samples 0`).
