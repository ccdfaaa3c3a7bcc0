* ota_core: folded cascode with gain-boosted cascodes

.subckt ota_core INP INN OUTP OUTN CMC XP XN YP YN GXP GXN GYP GYN VBP VBN VDD VSS

* tail
* VBP is the load density (1.8 uA/um at L = 0.5 um), so 184 um gives 330 uA
* at tt. The VCMI replica in bias keeps about 0.23 V across it.
Xtail TAIL VBP VDD VDD sg13_lv_pmos w=184u l=0.5u ng=24

* input pair
* The revised settling model of "Design of low-power single-stage operational
* amplifiers based on an optimized settling model" (Aminzadeh, Lotfi,
* Mafinezhad, sections 4.1 and 4.3) sets the minimum. The sizer takes
* ts = 19.5 ns, eps = 7.3e-4 (n = 7.2), beta = 0.43, CL = 2.5 pF a side and a
* 0.44 V differential step and asks for 145.0 MHz, gm = 2.28 mS and a 304 uA
* tail at gm/ID = 15 and beta = 0.43. The conventional model asks for
* 164.0 MHz and 343.5 uA.
* We run 166 uA a device at gm/ID = 18 (3.0 mS at tt, 2.55 mS at ss_hot). The
* extra width lowers the boost noise, which reaches the output as the X-node
* conductance over gm. L = 0.2 um keeps Cgg at 0.11 pF, inside the 0.35 pF
* that beta = 0.43 allows for Cin + Cp.
* INP drains into XN, under OUTN, so OUTP - OUTN = +A·(INP - INN).
Xinp XN INP TAIL TAIL sg13_lv_pmos w=144u l=0.2u ng=12
Xinn XP INN TAIL TAIL sg13_lv_pmos w=144u l=0.2u ng=12

* folding sinks
* 330 uA a side at gm/ID = 12.8, L = 1 um, VDS = VX (0.22 V): 122.5 um in
* 3.5 um fingers like the replica in bias. Three quarters sit on VBN.
Xsinkp XP VBN VSS VSS sg13_lv_nmos w=91u l=1u ng=26
Xsinkn XN VBN VSS VSS sg13_lv_nmos w=91u l=1u ng=26
* The last quarter sits on CMC and sets the CM loop gain, so a rise of CMC
* pulls the output common mode down.
Xcmcp XP CMC VSS VSS sg13_lv_nmos w=31.5u l=1u ng=9
Xcmcn XN CMC VSS VSS sg13_lv_nmos w=31.5u l=1u ng=9

* NMOS cascodes, gates from the X boost amplifiers
* gm/ID = 16 at ss_hot puts VDSsat near 0.14 V, so the cascode stays in
* saturation down to an output of VCM - 0.2 V at 1.08 V with VX = 0.22 V.
* Cgg of 66 fF is part of the boost amplifier's load.
Xcasnp OUTP GXP XP VSS sg13_lv_nmos w=64u l=0.3u ng=8
Xcasnn OUTN GXN XN VSS sg13_lv_nmos w=64u l=0.3u ng=8

* PMOS cascodes, gates from the Y boost amplifiers
* gm/ID = 14 at tt for the same reason at the top of the swing
Xcaspp OUTP GYP YP VDD sg13_lv_pmos w=80u l=0.2u ng=8
Xcaspn OUTN GYN YN VDD sg13_lv_pmos w=80u l=0.2u ng=8

* PMOS loads
* 165 uA at the load density, gm/ID = 11, VSD = VDD - VY (0.2 V). L = 0.5 um
* rather than 1 um cuts their gate area and induced gate noise by four.
Xloadp YP VBP VDD VDD sg13_lv_pmos w=92u l=0.5u ng=12
Xloadn YN VBP VDD VDD sg13_lv_pmos w=92u l=0.5u ng=12

.ends ota_core
