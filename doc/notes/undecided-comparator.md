# An undecided comparator selected no sub-DAC level

## The fault

The decode formed `EH = P2·DH·DL`, `EZ = P2·DL·DHB` and `EL = P2·DLB·DHB`. The decision latches
are cleared while P1E is high and set only by a resolved comparator, so a StrongARM still
metastable when STROBE falls leaves both outputs of its latch low, and every product was then
zero. No bottom-plate switch of Cs closed in that P2, each Cs kept its sampled charge, and the
output would have gone to Vin instead of 2·Vin − D·Vref. At the high threshold that is about
0.098 V against 0.195 V, some 12% of full scale against 0.15% (computed, not simulated). The 1.5-bit
redundancy absorbs either decision near a threshold, but not none.

None of the benches came near it: the residue bench's inputs lie 5 mV or more from a threshold, the
comparator bench times a decision 5 mV past its threshold, and the threshold bench stops at 0.4 mV.

## The bench

`benches/metastable.sp` joins the logic, the sub-ADC and the sampler as the stage does, with the
drawn sub-ADC and sampler extracted, the amplifier's outputs held at VCM and DH and DL each driving
one logic inverter. Each threshold is bisected from its nominal ±25 mV in 25 one-cycle trials from
an operating point, to a bracket 1.5 nV wide. A trial is a miss when, 20 ns into P2, the selected
levels are not exactly the one that the code on DH and DL names, when a driver's two outputs
disagree, or when two levels are selected at any time point of P2 (a level is selected while its
NMOS gates are above half the supply or its PMOS gates below). Because the trials start from an
operating point, the thresholds lie where the sub-ADC alone puts them (+96.1 mV at ss_cold), not
where the running stage does (about +97.6 mV); what happens at a threshold is the same.

Two faults of the bench itself were found on the way:

- The first version set the input with `alter @vinps[dc] = $&plus`. `$&` prints the value with six
  digits, so the input moved in steps of about 1 µV, and below that the bisection ran the same
  input again (decision times equal to the last digit). The input is now altered from the vector.
- The first version read the trial 4 ns into P2. At ss_cold, in one trial at +96.1059 mV, the high
  comparator's output pulse ended with the strobe and left its latch half set: DH hovered at 0.55
  to 0.6 V from 5.6 to 8.5 ns and was still at 0.80 V at the read (probe of that trial, nodes dh,
  xlogic.dhn, ez, eh and xsubadc.highp). The code read 2 at half the supply while the decode still
  read DH as low. The read moved to 20 ns into P2, where the stage's residue is read.

## Runs before the fix

The committed bench, run on commit d661c5c with the logic instance's old ports
(`signoff sim signoff/gadres.toml metastable --corner C --samples 0`):

| corner | misses, high and low | trials left undecided, high and low | latest decision after STROBE rose |
|---|---|---|---|
| tt | 0, 0 | 0, 0 | 1.53 ns |
| ss_cold | 7, 7 | 7, 7 | 2.63 ns |
| ss_hot | 5, 5 | 5, 5 | 2.41 ns |

Every miss was a cycle with no level selected 20 ns into P2. STROBE is about 1.8 ns wide, so many
decisions came after it fell and still set their latches; at tt none was late.

## Attempts

1. The enables from DH, DL and their inverses, each inverse from one inverter and each true literal
   one inverter later. The first version of the bench at ss_cold counted cycles with two levels at
   once and was stopped after five in the high search. One of its trials (+96.1296 mV, nodes
   xlogic.dhn, xlogic.dhp, xlogic.ezbar, xlogic.ehbar, ez, eh, ezb, ehb) shows why: EZBAR rose 19
   ps before EHBAR fell, but EZ then took 0.41 ns to fall (EZB 0.44 ns) while EH took 0.27 ns to
   rise. EZ drives 180 µm of NMOS gate, EH 30 µm.
2. EH gated by a NOR2 of EZ and EL, and EZ by ELB, so that each waits for the level below to be
   off. One trial at the same input: EHBAR fell below mid-rail at 5.84 ns, when DHP rose while EZ,
   enabled at the start of P2, had crossed mid-rail only 0.06 ns before and the NOR2 had not
   followed. Feedback from the outputs does not see an enable still on its way through its driver.
   Not run through the bench, and dropped.
3. The true literals through three inverters at L = 0.4 µm after the inverse (design/logic.spice
   now). In the same trial DHN fell at 5.62 ns and DHP rose at 6.07 ns; EZ fell at 6.11 ns, EZB rose
   at 6.14 ns and EH rose at 6.49 ns. In attempt 1 the inverse led by 0.09 ns and EZB rose 0.15 ns
   after EH, so the lead must exceed 0.24 ns; with 0.45 ns, EH rose 0.35 ns after EZB. This trial
   is the test of the explanation of attempt 1: only the lead changed, and the overlap went.

In the CI run of commit f6b6195 (`.ci/run` on a clean clone) the bench counts no miss at tt,
ss_cold or ss_hot. The undecided case is among the cycles judged: 6 and 5 trials were left
undecided at ss_cold and 5 and 6 at ss_hot, and the latest decisions came 2.59 and 2.38 ns after
STROBE rose. At tt none was undecided (latest 1.48 ns). The rows metastable_high and
metastable_low hold this at those three corners.

A decision that comes just before P2 now reaches EH or EZ up to about 0.6 ns later than before
(one inverter and the 0.45 ns lead at ss_cold). Against d661c5c in the same pair of CI runs, the
residue rows at the corners moved by at most 0.0006% of full scale, both ways. The mismatch rows moved more
(the in-stage +Vref/4 threshold's mean + 3σ from +14.0 to +19.7 mV, the offset-free residue from
0.044% to 0.037%): sample by sample the in-stage thresholds are unrelated to those before (sample 3:
−0.6 mV before, +13.1 mV now), so the 16 added transistors changed every sample's draws, while the
nominal in-stage thresholds did not move. The decision time of the sub-ADC alone rose from 0.74 to
0.75 ns at tt and from 1.24 to 1.25 ns at ss_hot, since its bench now loads DH and DL with the
logic's inverter.
