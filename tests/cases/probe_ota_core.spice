* An OTA core as the probe bench finds it in a netlist: one device a branch, two fingers of the
* tail and of one sink as an extraction writes them (drain and source either way round), a dummy,
* a capacitor and a continuation line
.subckt ota_core INP INN OUTP OUTN CMC XP XN YP YN GXP GXN GYP GYN VBP VBN VDD VSS
X0 VDD VBP tail VDD sg13_lv_pmos w=92u l=0.5u
X1 tail VBP VDD VDD sg13_lv_pmos w=92u l=0.5u
X2 tail tail tail tail sg13_lv_pmos w=12u l=0.2u
Xinp XN INP tail tail sg13_lv_pmos w=144u l=0.2u
Xinn tail INN XP tail sg13_lv_pmos w=144u l=0.2u
Xsinkp XP VBN VSS VSS sg13_lv_nmos w=45.5u l=1u
Xsinkp2 VSS VBN XP VSS sg13_lv_nmos w=45.5u l=1u
Xsinkn XN VBN VSS VSS sg13_lv_nmos
+ w=91u l=1u
Xcmcp XP CMC VSS VSS sg13_lv_nmos w=31.5u l=1u
Xcmcn XN CMC VSS VSS sg13_lv_nmos w=31.5u l=1u
Xcasnp OUTP GXP XP VSS sg13_lv_nmos w=64u l=0.3u
Xcasnn XN GXN OUTN VSS sg13_lv_nmos w=64u l=0.3u
Xcaspp OUTP GYP YP VDD sg13_lv_pmos w=80u l=0.2u
Xcaspn OUTN GYN YN VDD sg13_lv_pmos w=80u l=0.2u
Xloadp YP VBP VDD VDD sg13_lv_pmos w=92u l=0.5u
Xloadn VDD VBP YN VDD sg13_lv_pmos w=92u l=0.5u
C0 OUTP VSS 3e-14
.ends ota_core

.subckt ota_boost XP XN YP YN GXP GXN GYP GYN VX VY VBB VDD VSS
Xtail T VBB VDD VDD sg13_lv_pmos w=39u l=1u ng=4
.ends ota_boost
