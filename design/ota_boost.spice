* ota_boost: gain-boost amplifiers for the OTA cascodes
*
* VBB is a PMOS gate level at 0.83 uA/um (L = 1 um). Each amplifier is a
* folded cascode with a simple mirror load and inverts from the cascode source
* to the cascode gate. The X side holds XP, XN (near 0.17 V) at VX and drives
* the NMOS cascode gates near 0.5 V, so it takes a PMOS pair. The Y side holds
* YP, YN (near VDD - 0.17 V) at VY and drives the PMOS cascode gates near
* 0.5 V, so it takes an NMOS pair.

* X side amplifier: PMOS pair, NMOS folding, PMOS mirror
.subckt ota_boost_x IN REF OUT NB NC VBB VDD VSS
Xtail T VBB VDD VDD sg13_lv_pmos w=39u l=1u ng=4
Xin FI IN T T sg13_lv_pmos w=48u l=0.2u ng=4
Xref FR REF T T sg13_lv_pmos w=48u l=0.2u ng=4
Xsinki FI NB VSS VSS sg13_lv_nmos w=7.6u l=1u ng=2
Xsinkr FR NB VSS VSS sg13_lv_nmos w=7.6u l=1u ng=2
Xcasi OUT NC FI VSS sg13_lv_nmos w=8u l=0.3u ng=2
Xcasr D NC FR VSS sg13_lv_nmos w=8u l=0.3u ng=2
Xmird D D VDD VDD sg13_lv_pmos w=3u l=0.5u
Xmiro OUT D VDD VDD sg13_lv_pmos w=3u l=0.5u
Xcomp OUT VSS cap_cmim w=13u l=13u
.ends ota_boost_x

* Y side amplifier: NMOS pair, PMOS folding, NMOS mirror
.subckt ota_boost_y IN REF OUT NB PC VBB VDD VSS
* 4.4 uA tail, also for a 140 MHz crossing
Xtail T NB VSS VSS sg13_lv_nmos w=1.1u l=1u
Xin FI IN T VSS sg13_lv_nmos w=3.4u l=0.3u
Xref FR REF T VSS sg13_lv_nmos w=3.4u l=0.3u
Xtopi FI VBB VDD VDD sg13_lv_pmos w=8.5u l=1u
Xtopr FR VBB VDD VDD sg13_lv_pmos w=8.5u l=1u
Xcasi OUT PC FI VDD sg13_lv_pmos w=3u l=0.3u
Xcasr D PC FR VDD sg13_lv_pmos w=3u l=0.3u
Xmird D D VSS VSS sg13_lv_nmos w=1u l=0.5u
Xmiro OUT D VSS VSS sg13_lv_nmos w=1u l=0.5u
.ends ota_boost_y

.subckt ota_boost XP XN YP YN GXP GXN GYP GYN VX VY VBB VDD VSS

* local bias
Xnbp NB VBB VDD VDD sg13_lv_pmos w=5u l=1u
Xnbn NB NB VSS VSS sg13_lv_nmos w=1u l=1u
* starved diode puts NC one VGS plus about 0.17 V above ground
Xncp NC VBB VDD VDD sg13_lv_pmos w=2.5u l=1u
Xncn NC NC VSS VSS sg13_lv_nmos w=0.3u l=2u
Xpcn PC NB VSS VSS sg13_lv_nmos w=0.5u l=1u
Xpcp PC PC VDD VDD sg13_lv_pmos w=0.5u l=2u

* amplifiers
Xbxp XP VX GXP NB NC VBB VDD VSS ota_boost_x
Xbxn XN VX GXN NB NC VBB VDD VSS ota_boost_x
Xbyp YP VY GYP NB PC VBB VDD VSS ota_boost_y
Xbyn YN VY GYN NB PC VBB VDD VSS ota_boost_y

.ends ota_boost
