# OTA design notes

The OTA is a PMOS-input folded cascode with both cascodes gain-boosted. The core is drawn for 30 uA of IBIAS (30 MS/s) at the densities that the first cut ran at 20 uA, so at 20 uA the tail runs 400 uA and each PMOS load 156 uA at tt. VBP sets the tail and loads from a wide-swing replica at VSD = VDD - VY. VBN sets three quarters of the NMOS folding sinks from a replica at VDS = VX, and CMC drives the last quarter. The CMFB refreshes in P1 and joins in P2.

The cascode references VX and VY are fixed fractions of VDD (0.19 VDD from each rail), taken from an rppd divider. Each replica diode that stands on the divider has a feed beside it that returns its current at the replica's own density and drain voltage, so the divider carries no bias current and its taps do not move with IBIAS. They were I·R levels until the rate modes, which put VX near 0.3 V at 30 uA (see the rate-mode note). The X boost amplifiers' folding nodes still sit on an I·R level (0.21 to 0.27 V at 20 uA), which only their own devices see.

Each boost amplifier is a folded cascode with a mirror load and an RC compensation branch from its output to ground. The X side runs a 28 uA tail because its input noise sets a large part of the stage noise (see below). The Y side runs 15 uA, which is set by its crossing and not by noise.

## Figures

These figures were taken on the schematic core before the boost wire loads and the short strobe. The datasheet has the current ones, with the extracted core.

Taken from `signoff sim signoff/gadres.toml ota_ac|loop|noise --corner ...`. Powers are at the corner's own supply.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | budget |
|---|---|---|---|---|---|---|
| gain_db | 83.4 | 83.4 | 77.6 | 88.4 | 82.1 | 72 at tt, 66 elsewhere |
| gain_low_db, gain_high_db | 82.1 | 81.9 | 72.1 | 87.8 | 81.1 | 66 |
| pm_deg | 90.4 | 95.3 | 93.4 | 88.6 | 88.7 | 60 |
| cm_pm_p1_deg / cm_pm_p2_deg | 79.7 / 94.6 | 79.0 / 94.6 | 81.1 / 95.4 | 77.9 / 94.1 | 79.9 / 95.9 | 60 |
| boost_pm_xp/xn_deg | 82.9 | 86.6 | 87.4 | 77.1 | 79.2 | 60 |
| boost_pm_yp/yn_deg | 79.3 | 74.3 | 87.7 | 69.2 | 82.3 | 60 |
| power_mw (core) | 0.793 | 0.612 | 0.673 | 0.929 | 0.973 | 0.89 at 1.2 V |
| boost_power_mw | 0.229 | 0.166 | 0.195 | 0.266 | 0.292 | 0.08 at 1.2 V |
| bias_power_mw | 0.073 | 0.056 | 0.062 | 0.087 | 0.091 | 0.08 at 1.2 V |

The crossings at tt are 72 MHz (differential), 177 MHz (boost X), 211 MHz (boost Y), 142 MHz (CM in P1) and 32 MHz (CM in P2). Every boost crossing is at least 2.1 times the differential crossing at its corner, the closest being X at ss_hot (131 against 60 MHz).

The noise bench runs at 85 C. The first rows were taken while its DC helpers were still 1e12 ohm, which let the operating point fail to a transient one. The settled rows use a noiseless 1 Mohm in series with 1 MH for each helper, as the bench now does.

| noise, uV rms | tt | ss_hot | ff_hot |
|---|---|---|---|
| amplify_uvrms, bench as is | 125.7 | 125.1 | 120.9 |
| amplify_uvrms, settled DC | 118.2 | 124.3 | 121.7 |
| sampled_uvrms | 70.9 | 68.0 | 74.3 |
| input_uvrms, bench as is | 144.3 | 142.3 | 141.9 |
| input_uvrms, settled DC | 137.8 | 141.7 | 142.6 |

The whole stage (`signoff sim signoff/gadres.toml residue --corner tt`) gives error_pct_fs = 0.032 and power_mw = 1.26. The first cut gave 0.059 and 1.11 on the same bench.

## Where the noise comes from

The boost amplifier's input noise vn appears in series with its folding node. The node is held at VX + vn, so the output sees a noise current (G_X + s·C_X)·vn, where G_X is the sum of the drain conductances at X (sink, CMC share and input pair, about 0.26 mS) and C_X the node capacitance. Below about 200 MHz the conductance term is the larger one, so the output noise of the X amplifiers is flat from DC up to the loop bandwidth and adds directly to the input pair's own noise. As an example, the first-cut X amplifiers (53 uS of input gm, noise factor near 6) gave 36% of the amplify noise at tt, as much as the whole input pair.

The changes, each measured with the settled-DC deck at tt (see open issues):

| step | amplify_uvrms |
|---|---|
| first cut | 149.0 |
| X amplifier tail 5.2 to 14 uA, mirror at gm/ID = 7 | 127.6 |
| input pair 96 to 192 um | 125.2 |
| loads and tail at L = 0.5 um | 122.1 |
| X amplifier tail 28 uA | 118.3 |
| I·R references, wider cascodes | 116.8 |
| boost crossings raised to twice the differential one | 119.8 |
| input pair back to 144 um, loads at 1.8 uA/um, X mirror at L = 0.5 um | 118.2 |

A further 1.5 times on the X amplifiers bought only 0.2 uV, so it was backed out. About a third of what is left of their noise lies above 300 MHz, and more current did not reduce that part. At tt the amplify noise now splits into the OTA core 60%, the sampler and next-stage switches 26%, the X amplifiers 11% and the Y amplifiers 1.5%. Note that 27% of the total lies above 1 GHz, mostly from the switches at the output.

## Failures met

**Sink density 27% high.** The first replica fed the VBN diode from an uncascoded PMOS with 0.8 V across it, while the OTA loads sit at 0.17 V. Channel-length modulation gave 27% more current, and the output CM fell to 0.1 V. The feeds of the VBN and VCMREF replicas now have a PMOS cascode on VCP, so their drains sit near VY like the loads.

**Narrow-width offset.** With 7 um sink fingers against a 3.2 um replica the sinks still ran about 20% dense (3.97 against 3.30 uA/um at the same bias). The sinks now use 3.5 um fingers and the replica one 3.5 um finger.

**Bench leakage on CMC.** A 1e12 ohm DC helper on CMC let junction leakage of the CMFB switches pull CMC by 0.1 V in the operating point. The helpers went to 1e9 ohm. At ff_hot that was still not enough: about 0.2 nA of leakage moved CMC by 0.23 V, the output CM fell to 0.43 V and gain_low_db read 28.8 dB. The helpers in ota_ac and loop are now 1e7 ohm, which keeps their corners below 30 kHz.

**Ill-conditioned servo.** An inductor of 1e9 H against 1 F of coupling gave garbage above 25 kHz in the AC run. The input servo is now 1 Mohm and 1 mF, and the gain is taken as output over the real input difference, so the servo's residual AC feedback does not matter.

**Boost loops at 31 to 39 degrees.** The first boost amplifiers had L = 1 um mirrors and 3 uA folded branches, which put the mirror pole near 100 MHz and the folding node near 200 MHz, below the 125 to 175 MHz crossing. Short mirrors and cascodes and 4 uA branches brought the margin above 60 degrees.

**VX rising at ss_hot.** VX came from a starved diode at L = 2 um less the VGS of a short cascode, so it followed the diode's overdrive and reached 0.26 V at ss_hot. At an output of VCM - 0.2 V the NMOS cascode had 0.08 V and gain_low_db was 62.2 dB. Widening that diode had put the sinks in triode at other corners. VX and VY are now I·R levels (see above), and both cascodes were widened to gm/ID of about 16 at ss_hot. gain_low_db at ss_hot is 72.1 dB.

**Boost folding nodes in triode.** The X amplifiers' NC level came from the same kind of starved diode, which put their folding nodes at 0.15 V at tt, below the sinks' 0.18 V saturation voltage. Doubling the diode's current and length overshot to 0.38 V at ff_hot, where the input devices left saturation. NC is now a cascode-density diode on I·R.

**Boost margin lost at twice the crossing.** With the wider input pair the differential crossing rose from 65 to 76 MHz, so the boost crossings had to move to about 160 MHz or more. Plain capacitive compensation there left 50 to 58 degrees. A series rppd in each compensation branch puts a zero near the crossing and gives 69 degrees or more at ff_cold.

**Y folded branches starved.** Moving the Y amplifiers' PMOS tops to L = 0.5 um, while VBB comes from an L = 1 um diode, left only 2.5 uA in each folded branch at tt. The tops were widened to 12 um, which leaves 6.6 uA at tt and 3.8 uA at ss_cold.

## Open issues

- The boost amplifiers draw 0.23 mW at tt against a first budget of 0.08 mW. The stage as a whole is at 1.26 mW, inside the 1.5 mW limit, and the OTA, boost and bias together are at 1.10 mW against 1.05 mW budgeted.
- amplify_uvrms is 118 uV at tt with a settled operating point, short of the 115 uV aim. input_uvrms is 138 uV at tt and 142 uV at ss_hot, against the 150 uV limit and the 135 uV aim.
- The 30 MS/s stretch row reads 0.34% against 0.15% (0.63% for the first cut).
- The core draws 0.97 mW at ff_hot, 1.32 V. The 0.89 mW budget is stated at 1.2 V, where it draws 0.79 mW.
- The CMFB refresh in P2, the other order, was not tried.
