* ota_core: folded cascode with gain-boosted cascodes

.subckt ota_core INP INN OUTP OUTN CMC XP XN YP YN GXP GXN GYP GYN VBP VBN VDD VSS

* The core is drawn for 30 uA of IBIAS at the densities that 20 uA gave the
* first cut, so every current source keeps its saturation at 30 MS/s and runs
* at two thirds of that density at 20 MS/s.

* tail
* VBP is the load density (1.27 uA/um at L = 0.5 um with 20 uA in), so 345 um
* gives about 390 uA at tt. The VCMI replica in bias keeps 0.3 V across it at 20 uA.
Xtail TAIL VBP VDD VDD sg13_lv_pmos w=345u l=0.5u ng=23

* input pair
* The revised settling model of "Design of low-power single-stage operational
* amplifiers based on an optimized settling model" (Aminzadeh, Lotfi,
* Mafinezhad, sections 4.1 and 4.3) sets the minimum. The sizer takes the
* read at 20 ns less the 0.61 ns before the output reset lets go at ss_hot,
* eps = 7.3e-4 (n = 7.2), beta = 0.43, CL = 2.5 pF a side and a 0.44 V
* differential step, and asks for 145.9 MHz, gm = 2.29 mS and a 305.5 uA tail
* at gm/ID = 15. The conventional model asks for 165.0 MHz and 345.5 uA. At
* 30 MS/s (read at 13.3 ns) the same model asks for 1.5 times that.
* We run 200 uA a device at 20 uA and 300 uA at 30 uA. 360 um rather than
* the 270 um of the first 30 MS/s cut buys gm at the same current, which the
* settling tail at 30 MS/s and ss_hot needed with IBIAS 10% low (the note on
* the 30 MS/s tolerance). The extra Cgg costs some beta and about 3 uV of
* noise at ff_hot. L = 0.2 um keeps Cgg inside the 0.35 pF that beta = 0.43
* allows for Cin + Cp.
* INP drains into XN, under OUTN, so OUTP - OUTN = +A·(INP - INN).
Xinp XN INP TAIL TAIL sg13_lv_pmos w=360u l=0.2u ng=16
Xinn XP INN TAIL TAIL sg13_lv_pmos w=360u l=0.2u ng=16

* folding sinks
* half the tail plus a load, L = 1 um, in 3.5 um fingers like the replica in
* bias. VX is 0.19 VDD, and at 30 uA and ss_hot the sinks still hold 0.02 V
* over their saturation there. Three quarters sit on VBN.
Xsinkp XP VBN VSS VSS sg13_lv_nmos w=154u l=1u ng=44
Xsinkn XN VBN VSS VSS sg13_lv_nmos w=154u l=1u ng=44
* The last quarter sits on CMC and sets the CM loop gain, so a rise of CMC
* pulls the output common mode down.
Xcmcp XP CMC VSS VSS sg13_lv_nmos w=49u l=1u ng=14
Xcmcn XN CMC VSS VSS sg13_lv_nmos w=49u l=1u ng=14

* NMOS cascodes, gates from the X boost amplifiers
* gm/ID = 16 at 30 uA and ss_hot, so an output at VCM - 0.2 V at 1.08 V
* leaves them 0.14 V over VX. Cgg of 100 fF is part of the boost amplifier's load.
Xcasnp OUTP GXP XP VSS sg13_lv_nmos w=96u l=0.3u ng=6
Xcasnn OUTN GXN XN VSS sg13_lv_nmos w=96u l=0.3u ng=6

* PMOS cascodes, gates from the Y boost amplifiers
* gm/ID = 14 at 30 uA and ss_hot for the same reason at the top of the swing
Xcaspp OUTP GYP YP VDD sg13_lv_pmos w=120u l=0.2u ng=6
Xcaspn OUTN GYN YN VDD sg13_lv_pmos w=120u l=0.2u ng=6

* PMOS loads
* 156 uA at the load density at 20 uA, VSD = VDD - VY (0.19 VDD). L = 0.5 um
* rather than 1 um cuts their gate area and induced gate noise by four.
Xloadp YP VBP VDD VDD sg13_lv_pmos w=138u l=0.5u ng=10
Xloadn YN VBP VDD VDD sg13_lv_pmos w=138u l=0.5u ng=10

.ends ota_core
