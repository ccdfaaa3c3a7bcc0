* ota_core: PMOS-input folded cascode with boosted NMOS and PMOS cascodes
*
* Pins VBP and VBN are the gate levels of the PMOS current sources (tail and
* loads, set at the load density of 0.73 uA/um at L = 1 um with VSD = VDD - VY)
* and of the fixed part of the NMOS folding sinks (2.9 uA/um at L = 1 um with
* VDS = VX). CMC drives the other quarter of the sinks, so a rise of CMC pulls
* the output common mode down. INP drains into XN, which sits under OUTN, so
* OUTP - OUTN = +A·(INP - INN).
*
* Input pair from the revised settling model (Aminzadeh, Lotfi, Mafinezhad,
* "Design of low-power single-stage operational amplifiers based on an optimized
* settling model", sections 4.1 and 4.3). The sizer's figures: ts = 19.5 ns,
* eps = 7.3e-4 (n = 7.2), beta = 0.43, CL = 2.5 pF a side, step 0.44 V
* differential. GBW = ((n-1)/beta + Vswing/Veff)/ts = 9.2e8 rad/s (146 MHz)
* with Veff = 2/(gm/ID) = 0.133 V, so gm = GBW·CL = 2.3 mS. At gm/ID = 15 that
* is 153 uA a device, a 307 uA tail at ss_hot. The conventional model, which
* keeps n instead of n-1, would ask for 166 MHz and 347 uA. We run 350 uA at tt,
* about 15% over the revised figure, and size the pair for gm/ID = 15 at
* 175 uA a device.

.subckt ota_core INP INN OUTP OUTN CMC XP XN YP YN GXP GXN GYP GYN VBP VBN VDD VSS

* tail
* 350 uA at the load density, L = 1 um for output resistance against the VDD
* steps; VSD is about 0.25 V at tt, held by the VCMI replica in bias
Xtail TAIL VBP VDD VDD sg13_lv_pmos w=240u l=0.5u ng=24

* input pair
* gm/ID = 15 at 175 uA: 1.86 uA/um at L = 0.2 um gives 94 um, gm = 2.6 mS at tt
* (2.3 mS at ss_hot). L = 0.2 um keeps Cgs near 0.2 pF, inside the 0.35 pF
* that beta = 0.43 allows for Cin + Cp. Bulk on the source to avoid body effect
* on VCMI headroom.
Xinp XN INP TAIL TAIL sg13_lv_pmos w=192u l=0.2u ng=16
Xinn XP INN TAIL TAIL sg13_lv_pmos w=192u l=0.2u ng=16

* folding sinks
* 350 uA a side at gm/ID = 12, L = 1 um, VDS = VX (about 0.2 V): 122.5 um,
* three quarters on VBN and one quarter on CMC. The CMC share sets the CM loop
* gain, sized for the light P1 load. Fingers are 3.5 um wide like the replica in
* bias, because 7 um fingers ran 20% denser than a 3.2 um replica.
Xsinkp XP VBN VSS VSS sg13_lv_nmos w=91u l=1u ng=26
Xsinkn XN VBN VSS VSS sg13_lv_nmos w=91u l=1u ng=26
Xcmcp XP CMC VSS VSS sg13_lv_nmos w=31.5u l=1u ng=9
Xcmcn XN CMC VSS VSS sg13_lv_nmos w=31.5u l=1u ng=9

* NMOS cascodes
* gm/ID = 15 at 175 uA, L = 0.3 um: 40 um, Cgs about 0.1 pF so the boost
* amplifier reaches 130 MHz on little current; folding pole near 1 GHz
Xcasnp OUTP GXP XP VSS sg13_lv_nmos w=40u l=0.3u ng=4
Xcasnn OUTN GXN XN VSS sg13_lv_nmos w=40u l=0.3u ng=4

* PMOS cascodes
* gm/ID = 12 at 175 uA, L = 0.2 um: 50 um, Cgs below 0.1 pF
Xcaspp OUTP GYP YP VDD sg13_lv_pmos w=50u l=0.2u ng=5
Xcaspn OUTN GYN YN VDD sg13_lv_pmos w=50u l=0.2u ng=5

* PMOS loads
* 175 uA at gm/ID = 12, L = 1 um, VSD = VDD - VY (about 0.17 V)
Xloadp YP VBP VDD VDD sg13_lv_pmos w=120u l=0.5u ng=12
Xloadn YN VBP VDD VDD sg13_lv_pmos w=120u l=0.5u ng=12

.ends ota_core
