# The first 6 ns of a full-scale step at ss_hot

A review reading of the CI run's residue bench at ss_hot (20 MS/s, 20 µA) followed cycle 9, where the
input is −0.4 V, D = −1 and the residue is −0.4 V: the error read 540 mV 1 ns into P2, 322 mV at
3 ns, 118 mV at 6 ns and 0.78 mV at 20 ns, and from 6 ns on it fell as one exponential of 2.7 to
2.8 ns. This note finds what sets the part before 6 ns. It replaces the earlier reading of a slow
settling component at ss_hot: there is none, the tail is one exponential (below), and what the
single-pole models miss lies at the start of P2.

## Runs

All runs are on commit b4b3dad (a clean clone, `make layout` for the core's GDS), so the OTA core
is the drawn one, extracted. The probe bench (benches/probe.toml, bench `probe`) is a copy of the
residue bench that also writes the stage's inner nodes and the OTA core's branch currents.
benches/probe/run.py finds the core's devices in the netlist by what they connect to and sums their
channel currents per branch (tail, each side of the pair, sinks, cascodes, loads), and
benches/probe/analyse.py prints the figures of one conversion, cycle 9 unless `--cycle` says
otherwise. The probe writes the same residue samples as
`signoff sim signoff/gadres.toml residue --corner ss_hot --samples 0` (the files are identical).

| run | command |
|---|---|
| A | `signoff sim benches/probe.toml probe --corner ss_hot --samples 0 --out build/probe/ss_hot` |
| B | `signoff sim benches/probe.toml probe --corner tt --samples 0 --out build/probe/tt` |
| C | `signoff sim benches/probe.toml probe --corner ss_hot --samples 0 --at clamp=1 --out build/probe/ss_hot_clamp` |
| D | `signoff sim benches/probe.toml probe --corner tt --samples 0 --at clamp=1 --out build/probe/tt_clamp` |

Runs C and D are an experiment and no design: `clamp=1` adds 20 Ω across the outputs from P1E
falling until PH2 closes the loop, so that the output leaves the non-overlap at zero. Another
conversion of a run is read with `python3 benches/probe/analyse.py RUN/spec/probe/ss_hot --cycle 13`.

## Measured, cycle 9

Times from P2 rising. "Quiescent" is P1, 3 ns before P2 rises, with the outputs shorted.

| figure | A: ss_hot | B: tt | C: ss_hot, clamp | D: tt, clamp |
|---|---|---|---|---|
| error at 1 ns (mV) | 540.1 | 552.3 | 354.6 | 341.0 |
| error at 3 ns (mV) | 322.1 | 316.2 | 186.1 | 154.2 |
| error at 6 ns (mV) | 118.3 | 89.2 | 64.9 | 38.4 |
| error at 10 ns (mV) | 27.7 | 12.9 | 15.2 | 5.4 |
| error at 13.3 ns (mV) | 8.28 | 2.49 | 4.57 | 1.02 |
| error at the read, 20 ns (mV) | 0.781 | 0.069 | 0.478 | 0.010 |
| time constant, 6 ns to the read (ns) | 2.76 | 1.97 | 2.82 | 1.84 |
| output at P2 rising (V) | +0.401 | +0.619 | +0.003 | +0.003 |
| summing nodes at P2 rising (mV) | −159 | −214 | −166 | −225 |
| Cs bottom plates moved since P1, P / N side (mV) | −30 / +146 | −53 / +185 | −33 / +149 | −57 / +191 |
| level the next stage holds (V) | +0.40 | +0.40 | +0.40 | +0.40 |
| PH2 / sub-DAC enable EL after P2 rising (ns) | 0.41 / 0.57 | 0.28 / 0.38 | 0.41 / 0.57 | 0.28 / 0.37 |
| pair fully steered (smaller side < 10%) until (ns) | 3.53 | 3.51 | 1.76 | 1.82 |
| output slope while steered (V/µs) | 105 | 117 | 103 | 109 |
| output current a side while steered (µA) | 153 | 181 | 146 | 169 |
| tail current, quiescent / least / most (µA) | 327 / 321 / 361 | 349 / 349 / 391 | 327 / 321 / 342 | 349 / 349 / 368 |
| tail VSD, quiescent / least (V) | 0.229 / 0.213 | 0.231 / 0.231 | 0.229 / 0.210 | 0.231 / 0.229 |
| sink current, quiescent / least (µA) | 326 / 249 | 348 / 249 | 326 / 262 | 348 / 265 |
| folding node VX, quiescent / least (V) | 0.228 / 0.096 | 0.229 / 0.077 | 0.228 / 0.105 | 0.229 / 0.086 |
| NMOS cascode VDS, least in P2 / at the read (V) | 0.028 / 0.105 | 0.057 / 0.160 | 0.105 / 0.105 | 0.160 / 0.160 |
| PMOS cascode VSD, least in P2 / at the read (V) | 0.130 / 0.130 | 0.145 / 0.193 | 0.130 / 0.130 | 0.193 / 0.193 |
| load VSD, least in P2 (V) | 0.176 | 0.159 | 0.202 | 0.203 |
| output common mode, largest offset to 6 ns / at the read (mV) | 19 / −8 | 21 / −11 | 33 / −8 | 38 / −10 |
| CMC, largest move to 6 ns (mV) | 10 | 13 | 13 | 14 |

The least and most values are taken from P1E falling (2 ns before P2) to 6 ns, the cascode and load
headroom over the whole of P2.

## What happens, in order

**Non-overlap.** P1E opens the top plates 2 ns before P2 rises, and P1 opens the input switches and
the output reset 0.5 ns later. The input switches leave their channel charge on the bottom plates,
which now float with the top plates behind 1 pF. At −0.4 V input the P side sits at VCM − 0.2 V,
where the NMOS of the gate conducts, and the N side at VCM + 0.2 V, where the PMOS does, so the two
sides move apart: −30 and +146 mV at ss_hot. The summing nodes follow to −159 mV. The output reset
is open and the loop not yet closed, so the OTA amplifies that open loop into its light load and the
output runs to +0.40 V by P2 rising and +0.46 V by the time PH2 closes, on the far side of zero from
the −0.4 V residue. At tt the same happens with −214 mV and +0.62 V. The swing reverses with the sign
of the input, so every large input starts its step from the wrong side.

**Clock delay.** PH2 closes Cf 0.41 ns and EL connects Cs 0.57 ns after P2 rises at ss_hot (0.28 and
0.38 ns at tt). Until then the output keeps running open loop.

**Slewing.** Once the loop closes, the summing nodes jump to +300 mV and the pair is fully steered
until 3.5 ns, at both corners. The output falls at 105 V/µs at ss_hot and 117 V/µs at tt, with
153 and 181 µA a side, about half the tail as a folded cascode gives in slewing. The model bench's
block SR at the same corner and current is 149 and 154 V/µs (figure sr_v_us of `signoff sim
benches/sweep.toml settling --corner tt,ss_hot --samples 0 --at ibias=20e-6,30e-6 -j 2`, the same
commit), so the stage slews at 70 to 76%
of the block figure: with the current as expected, the stage's load in slewing is about 3 pF a side
(2·153 µA / 105 V/µs), more than the load of the block deck's slew run.

**Tail.** The tail stays saturated: its VSD never falls below 0.213 V (0.229 V quiescent) and its
current rises to 361 µA while the pair is steered, because the steered pair pulls the tail node down.

**Sinks.** On the side whose pair current vanishes, the sink has to take all its current through
the NMOS cascode, whose gate the X boost amplifier must first raise. For about 1 ns the folding node
falls to 0.096 V (0.228 V quiescent) and the sink leaves saturation, carrying 249 µA for 326. That
delays the pull-down of that output by roughly half a nanosecond; it is over by 2 ns.

**Cascodes.** The NMOS cascode on the receiving side goes down to 28 mV VDS while its side's folding
node rises, which is that cascode cutting off as a folded cascode does in slewing. At the swing end
(−0.4 V output, 0.332 V on VOUTP) the NMOS cascode keeps 0.105 V and the PMOS cascode 0.130 V. Those
set the static gain at the ends, not the first 6 ns.

**Common mode.** The output common mode stays within 19 mV of VCM and CMC within 10 mV, and the
common mode ends 8 mV low. The CMFB does not hold the step back.

**Next stage.** In cycle 9 the next stage holds +0.40 V, where the non-overlap has already put the
output, so it shares no charge at the edge. In run C the output starts at zero and the next stage
pulls it toward +0.4 V; the step is still smaller than the one the non-overlap makes.

**After 6 ns.** The error falls as one exponential of 2.76 ns at ss_hot and 1.97 ns at tt. The
other conversions of run A give 2.76 to 2.98 ns (`--cycle 8` to `--cycle 20`; the longer ones are the
small residues, where the static error of about 0.3 mV weighs in the fit). A rerun of run A's deck by
hand for cycles 8 to 10, with reltol 1e-4 and 0.05 ns steps in place of 1e-3 and 0.2 ns, gave the
same errors within 0.5% and 2.76 ns, so the figures are not numerical.

## The time constant against the loop

At b4b3dad the loop bench (benches/loop.sp) drew IBIAS into ground beside 1 MΩ to ground, where the residue,
settling and model decks push it in from VDD beside 1 MΩ to VDD, about 1.1 µA more at 20 µA. Its
differential crossover is 71.9 MHz at tt and 60.55 MHz at ss_hot
(`signoff sim signoff/gadres.toml loop --corner tt,ss_hot --samples 0`). Run with the residue bench's
feed (the same command on a copy of benches/loop.sp with `Ibias vdd ibias {ibias}` and `Ribias vdd
ibias 1meg`) it gives 74.6 and 62.86 MHz, which is β·GBW of the model bench to 0.1%: the settling
bench's loop-bench crossover at 20 µA, fed as the settling deck, reads 74.636 MHz at tt where
β·GBW reads 74.63 MHz, and at ss_hot 62.856 MHz for both (the sweep run above). So the 4% between GBW·β and the loop bench's crossover is the bias feed of
the two decks, not a difference between open-loop and loop figures. The loop and ota_ac benches
have fed IBIAS from VDD since.

Against the crossover at the stage's own current, τ = 1/(2π·fc) is 2.13 ns at tt and 2.53 ns at
ss_hot. The transient falls with 1.97 ns at tt, 7% faster, and with 2.76 ns at ss_hot, 9% slower.
We have not isolated that difference here; it is in the small signal, since cycle 19 (zero input, 60 mV
at 1 ns) shows the same 2.77 ns. Later probe runs at 30 µA found the cause there in the switches in
series with Cs and the next stage's capacitors (the note on the settling tail at 30 MS/s); the runs of
this note were not repeated.

## Conclusion

The first 6 ns of a full-scale step are set by where the step starts. In the non-overlap before P2
the output reset is already open and the loop not yet closed, and the charge of the input switches
stands on the summing nodes (−159 mV at ss_hot), so the OTA runs the output open loop to +0.40 V
(+0.62 V at tt), on the far side of zero from the −0.4 V residue. The OTA then has to cover about
0.86 V instead of the 0.4 V that the models take, and slews at 105 V/µs, 70% of the block's SR,
with the expected half tail a side, for 3.5 ns. The tail stays saturated, the CMFB holds the common
mode within 19 mV, and the sub-DAC and PH2 switch 0.4 to 0.6 ns after P2 rises. The sink on the side
that loses the pair's current leaves saturation for about 1 ns and delays that output's pull-down.
Holding the output at zero through the non-overlap (runs C and D, an experiment) cuts the error at
6 ns from 118 to 65 mV at ss_hot and from 89 to 38 mV at tt, and at the read from 0.78 to 0.48 mV
at ss_hot. After 6 ns the settling is one exponential, 9% slower than the loop's crossover at ss_hot.
