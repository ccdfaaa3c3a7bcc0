* cmfb: switched-capacitor common-mode feedback
*
* The sense capacitors stay across OUTP/OUTN and CMC in every phase, so the
* output common mode never floats. The refresh pair is charged to VCM - VCMREF
* in P1 and joined to the sense pair in P2. In steady state each sense
* capacitor holds VCM - VCMREF, so CMC = VCMREF exactly when the outputs sit at
* VCM. We refresh in P1 because the outputs are shorted and the load is light
* there, and the joined pair adds only 0.1 pF to each output in P2.

.subckt cmfb OUTP OUTN CMC VCM VCMREF PH1 PH1B PH2 PH2B VDD VSS

* sense pair
* 200 fF a side against about 0.5 pF of CMC gate: the divider of roughly 0.4
* is part of the CM loop gain
Xsensep OUTP CMC cap_cmim w=11.5u l=11.5u
Xsensen OUTN CMC cap_cmim w=11.5u l=11.5u

* refresh pair
Xrefreshp RP RCP cap_cmim w=8.1u l=8.1u
Xrefreshn RN RCN cap_cmim w=8.1u l=8.1u

* recharge in P1
* transmission gates at L = 0.4 um because VCM is mid-rail; 100 fF needs little width
Xp1vcmpn RP PH1 VCM VSS sg13_lv_nmos w=1u l=0.4u
Xp1vcmpp RP PH1B VCM VDD sg13_lv_pmos w=2u l=0.4u
Xp1vcmnn RN PH1 VCM VSS sg13_lv_nmos w=1u l=0.4u
Xp1vcmnp RN PH1B VCM VDD sg13_lv_pmos w=2u l=0.4u
* VCMREF is near 0.35 V, where NMOS alone has overdrive
Xp1refp RCP PH1 VCMREF VSS sg13_lv_nmos w=1u l=0.4u
Xp1refn RCN PH1 VCMREF VSS sg13_lv_nmos w=1u l=0.4u

* join in P2
Xp2outpn RP PH2 OUTP VSS sg13_lv_nmos w=1u l=0.4u
Xp2outpp RP PH2B OUTP VDD sg13_lv_pmos w=2u l=0.4u
Xp2outnn RN PH2 OUTN VSS sg13_lv_nmos w=1u l=0.4u
Xp2outnp RN PH2B OUTN VDD sg13_lv_pmos w=2u l=0.4u
Xp2cmcp RCP PH2 CMC VSS sg13_lv_nmos w=1u l=0.4u
Xp2cmcn RCN PH2 CMC VSS sg13_lv_nmos w=1u l=0.4u

.ends cmfb
