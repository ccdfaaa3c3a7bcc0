* ota_boost: gain-boost amplifiers for the OTA cascodes

* X side amplifier: PMOS pair, NMOS folding, PMOS mirror
* IN is a folding node near 0.22 V, REF is VX, OUT drives an NMOS cascode gate
* near 0.6 V. Its input noise appears in series with the folding node, so the
* pair runs far more current than the loop alone would need.
.subckt ota_boost_x IN REF OUT NB NC VBB VDD VSS
* 28 uA tail from VBB
Xtail T VBB VDD VDD sg13_lv_pmos w=39u l=1u ng=4
* 14 uA a device at gm/ID = 24 for 0.34 mS at tt
Xin FI IN T T sg13_lv_pmos w=48u l=0.2u ng=4
Xref FR REF T T sg13_lv_pmos w=48u l=0.2u ng=4
* 31 uA at the NB density leave 17 uA in each folded branch, more than half
* the tail, so neither branch cuts off while the pair is steered
Xsinki FI NB VSS VSS sg13_lv_nmos w=7.6u l=1u ng=2
Xsinkr FR NB VSS VSS sg13_lv_nmos w=7.6u l=1u ng=2
* gm/ID = 19 at tt
Xcasi OUT NC FI VSS sg13_lv_nmos w=8u l=0.3u ng=2
Xcasr D NC FR VSS sg13_lv_nmos w=8u l=0.3u ng=2
* gm/ID = 7 keeps the mirror's share of the noise low; L = 0.5 um for flicker
Xmird D D VDD VDD sg13_lv_pmos w=3u l=0.5u
Xmiro OUT D VDD VDD sg13_lv_pmos w=3u l=0.5u
* compensation
* 183 fF sets the crossing near 180 MHz at tt. The 4.6 kohm zero near 190 MHz
* buys back the phase of the mirror and folding poles.
Xcomp OUT CZ cap_cmim w=11u l=11u
Xzero CZ VSS VSS rppd w=0.5u l=8.7u
.ends ota_boost_x

* Y side amplifier: NMOS pair, PMOS folding, NMOS mirror
* IN is a folding node near VDD - 0.2 V, REF is VY, OUT drives a PMOS cascode
* gate near 0.5 V.
.subckt ota_boost_y IN REF OUT NB PC VBB VDD VSS
* 15 uA tail from NB
Xtail T NB VSS VSS sg13_lv_nmos w=3.2u l=1u
* 7.4 uA a device at gm/ID = 25 for 0.18 mS at tt
Xin FI IN T VSS sg13_lv_nmos w=10.5u l=0.3u ng=2
Xref FR REF T VSS sg13_lv_nmos w=10.5u l=0.3u ng=2
* 14 uA tops leave about 7 uA in each folded branch (4 uA at ss_cold). L = 0.5 um
* halves the folding-node capacitance of 1 um devices.
Xtopi FI VBB VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2
Xtopr FR VBB VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2
Xcasi OUT PC FI VDD sg13_lv_pmos w=6u l=0.3u
Xcasr D PC FR VDD sg13_lv_pmos w=6u l=0.3u
* short mirror, to keep its pole well above the crossing
Xmird D D VSS VSS sg13_lv_nmos w=0.6u l=0.5u
Xmiro OUT D VSS VSS sg13_lv_nmos w=0.6u l=0.5u
* compensation
* The PMOS cascode gate (70 fF) is most of the load. The smallest MIM (75 fF)
* behind 20 kohm only trims the phase near the 200 MHz crossing.
Xcomp OUT CZ cap_cmim w=7u l=7u
Xzero CZ VSS VSS rppd w=0.5u l=40u
.ends ota_boost_y

.subckt ota_boost XP XN YP YN GXP GXN GYP GYN VX VY VBB VDD VSS

* NMOS sink level, about 4 uA/um at L = 1 um
Xnbp NB VBB VDD VDD sg13_lv_pmos w=5u l=1u
Xnbn NB NB VSS VSS sg13_lv_nmos w=1u l=1u

* X-side cascode level
* A diode at the X cascodes' density stands on I·R (0.25 V at tt), so the
* X folding nodes sit at I·R and track it over corners. A plain starved diode
* gave 0.15 V at tt and put the sinks in triode.
Xncp NC VBB VDD VDD sg13_lv_pmos w=5u l=1u
Xncn NC NC NR VSS sg13_lv_nmos w=1.9u l=0.3u
Xncr NR VSS VSS rppd w=0.5u l=130u

* Y-side cascode level
Xpcn PC NB VSS VSS sg13_lv_nmos w=0.5u l=1u
Xpcp PC PC VDD VDD sg13_lv_pmos w=0.5u l=2u

* amplifiers
Xbxp XP VX GXP NB NC VBB VDD VSS ota_boost_x
Xbxn XN VX GXN NB NC VBB VDD VSS ota_boost_x
Xbyp YP VY GYP NB PC VBB VDD VSS ota_boost_y
Xbyn YN VY GYN NB PC VBB VDD VSS ota_boost_y
.ends ota_boost
