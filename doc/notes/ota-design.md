# OTA design notes

The OTA is a PMOS-input folded cascode with both cascodes gain-boosted. The tail runs 350 uA at tt and each PMOS load 175 uA, so the core draws about 700 uA. VBP sets the tail and loads from a wide-swing replica at VSD = VDD - VY, VBN sets three quarters of the NMOS folding sinks from a replica at VDS = VX, and CMC drives the last quarter. The CMFB refreshes in P1 and joins in P2.

## Figures

Taken from `signoff sim signoff/gadres.toml ota_ac|loop --corner ...`.

| figure | tt | ss_hot | ff_cold | budget |
|---|---|---|---|---|
| gain_db | 75.8 | 71.1 | 79.0 | 72 at tt, 66 at every corner |
| gain_low_db, gain_high_db | 74.2 | 62.2 | 78.5 | 66 |
| ugf_mhz (amplify-phase load) | 212 | 197 | 251 | |
| pm_deg | 88.0 | 90.9 | 86.0 | 60 |
| cm_pm_p1_deg / cm_pm_p2_deg | 79.1 / 92.3 | 81.7 / 93.2 | 76.8 / 91.2 | 60 |
| boost_pm_x_deg / boost_pm_y_deg | 63.3 / 66.9 | 66.4 / 71.9 | 60.6 / 61.3 | 60 |
| power_mw (core) | 0.83 | 0.70 | 0.98 | 0.89 at 1.2 V |
| boost_power_mw | 0.065 | 0.055 | 0.076 | 0.08 at 1.2 V |
| bias_power_mw | 0.060 | 0.050 | 0.071 | 0.08 at 1.2 V |

The loop crossings at tt are 65 MHz (differential), 143 and 140 MHz (boost X and Y), 117 MHz (CM in P1) and 33 MHz (CM in P2).

## Failures met

**Sink density 27% high.** The first replica fed the VBN diode from an uncascoded PMOS with 0.8 V across it, while the OTA loads sit at 0.17 V. Channel-length modulation gave 27% more current, and the output CM fell to 0.1 V. The feeds of the VBN and VCMREF replicas now have a PMOS cascode on VCP, so their drains sit near VY like the loads.

**Narrow-width offset.** With 7 um sink fingers against a 3.2 um replica the sinks still ran about 20% dense (3.97 against 3.30 uA/um at the same bias). The sinks now use 3.5 um fingers and the replica one 3.5 um finger.

**Bench leakage on CMC.** A 1e12 ohm DC helper on CMC let junction leakage of the CMFB switches pull CMC by 0.1 V in the operating point. The helpers are 1e9 ohm, which puts their corner far below the frequencies of interest.

**Ill-conditioned servo.** An inductor of 1e9 H against 1 F of coupling gave garbage above 25 kHz in the AC run. The input servo is now 1 Mohm and 1 mF, and the gain is taken as output over the real input difference, so the servo's residual AC feedback does not matter.

**Boost loops at 31 to 39 degrees.** The first boost amplifiers had L = 1 um mirrors and 3 uA folded branches, which put the mirror pole near 100 MHz and the folding node near 200 MHz, below the 125 to 175 MHz crossing. The mirrors and cascodes are now L = 0.3 um (0.5 um for the NMOS mirror of the Y side), the folded branches carry 4 uA and the tails were cut to about 5 uA, which brings the crossing to 140 MHz and the margin above 60 degrees. The price is about 12 dB of DC gain at tt (88 to 76 dB).

## Open issues

- At ss_hot (1.08 V, 85 C) the gain at the swing ends is 62.2 dB against 66. VX rises to about 0.26 V there, so at an output of 0.34 V the NMOS cascode has only 0.08 V. Widening the VCN diode to lower VX pushed the sinks into triode instead and cost gain everywhere, so that change was backed out. A VX replica that tracks the sink saturation voltage rather than a fixed diode is the likely fix.
- ss_cold and ff_hot have not been run.
- ff_cold boost margins are 60.6 and 61.3 degrees, with no headroom.
- The core draws 0.98 mW at ff_cold, 1.32 V. The 0.89 mW budget is stated at 1.2 V, where it draws 0.83 mW.
- The CMFB refresh in P2, the other order, was not tried.
