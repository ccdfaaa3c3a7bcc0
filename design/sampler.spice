* gadres sampler: Cs and Cf with bottom-plate sampling, sub-DAC and output reset

.subckt sampler VINP VINN TOPP TOPN OUTP OUTN VCMI VREFP VREFN VCM PH1 PH1B PH1E PH1EB PH2 PH2B
+ RESET RESETB EH EHB EZ EZB EL ELB VDD VSS

* Cs and Cf, four 250 fF units each (12.86 um square)
* The MIM top plate goes to the summing node, where substrate coupling would lower beta.
XCSP1 TOPP BSP cap_cmim w=12.86u l=12.86u
XCSP2 TOPP BSP cap_cmim w=12.86u l=12.86u
XCSP3 TOPP BSP cap_cmim w=12.86u l=12.86u
XCSP4 TOPP BSP cap_cmim w=12.86u l=12.86u
XCFP1 TOPP BFP cap_cmim w=12.86u l=12.86u
XCFP2 TOPP BFP cap_cmim w=12.86u l=12.86u
XCFP3 TOPP BFP cap_cmim w=12.86u l=12.86u
XCFP4 TOPP BFP cap_cmim w=12.86u l=12.86u
XCSN1 TOPN BSN cap_cmim w=12.86u l=12.86u
XCSN2 TOPN BSN cap_cmim w=12.86u l=12.86u
XCSN3 TOPN BSN cap_cmim w=12.86u l=12.86u
XCSN4 TOPN BSN cap_cmim w=12.86u l=12.86u
XCFN1 TOPN BFN cap_cmim w=12.86u l=12.86u
XCFN2 TOPN BFN cap_cmim w=12.86u l=12.86u
XCFN3 TOPN BFN cap_cmim w=12.86u l=12.86u
XCFN4 TOPN BFN cap_cmim w=12.86u l=12.86u

* input tracking, one gate a capacitor
* 30/50 um at 0.4 um stays under 600 ohm over VCM +- 0.2 V at ss, 1.08 V, -40 C
XMISPN BSP PH1  VINP VSS sg13_lv_nmos w=30u l=0.4u ng=6
XMISPP BSP PH1B VINP VDD sg13_lv_pmos w=50u l=0.4u ng=10
XMIFPN BFP PH1  VINP VSS sg13_lv_nmos w=30u l=0.4u ng=6
XMIFPP BFP PH1B VINP VDD sg13_lv_pmos w=50u l=0.4u ng=10
XMISNN BSN PH1  VINN VSS sg13_lv_nmos w=30u l=0.4u ng=6
XMISNP BSN PH1B VINN VDD sg13_lv_pmos w=50u l=0.4u ng=10
XMIFNN BFN PH1  VINN VSS sg13_lv_nmos w=30u l=0.4u ng=6
XMIFNP BFN PH1B VINN VDD sg13_lv_pmos w=50u l=0.4u ng=10

* top plates to VCMI, opened first by PH1E
* VCMI sits low for the PMOS pair, so NMOS alone passes it; kept small for charge injection
XMTP TOPP PH1E VCMI VSS sg13_lv_nmos w=10u l=0.3u ng=2
XMTN TOPN PH1E VCMI VSS sg13_lv_nmos w=10u l=0.3u ng=2

* feedback, Cf across the OTA in P2
* same gate as the input: under 600 ohm puts the pole with Cf in series above 460 MHz
XMFPN BFP PH2  OUTP VSS sg13_lv_nmos w=30u l=0.4u ng=6
XMFPP BFP PH2B OUTP VDD sg13_lv_pmos w=50u l=0.4u ng=10
XMFNN BFN PH2  OUTN VSS sg13_lv_nmos w=30u l=0.4u ng=6
XMFNP BFN PH2B OUTN VDD sg13_lv_pmos w=50u l=0.4u ng=10

* sub-DAC, P side: D=+1 VREFP, D=0 VCM, D=-1 VREFN
* VREFP is passed by PMOS alone and VREFN by NMOS alone, where each has overdrive.
* About 100 ohm each at ss_hot. A resistance in series with Cs slows the settling tail more than
* the loop's crossover shows, and at a third of this width it cost 7% of the tail at 30 MS/s and
* ss_hot (the note on the settling tail at 30 MS/s).
XMDHP BSP EHB VREFP VDD sg13_lv_pmos w=150u l=0.3u ng=30
XMDZPN BSP EZ  VCM VSS sg13_lv_nmos w=90u l=0.4u ng=18
XMDZPP BSP EZB VCM VDD sg13_lv_pmos w=60u l=0.4u ng=12
XMDLP BSP EL  VREFN VSS sg13_lv_nmos w=30u l=0.3u ng=6

* sub-DAC, N side: D=+1 VREFN, D=0 VCM, D=-1 VREFP
XMDHN BSN EH  VREFN VSS sg13_lv_nmos w=30u l=0.3u ng=6
XMDZNN BSN EZ  VCM VSS sg13_lv_nmos w=90u l=0.4u ng=18
XMDZNP BSN EZB VCM VDD sg13_lv_pmos w=60u l=0.4u ng=12
XMDLN BSN ELB VREFP VDD sg13_lv_pmos w=150u l=0.3u ng=30

* output reset from P1 until the loop closes
* In the non-overlap the summing nodes stand up to 160 mV apart and the steered pair drives about
* 200 uA a side into the reset at ss_hot. 160 ohm there leaves some 30 mV on the outputs.
XMRN OUTP RESET  OUTN VSS sg13_lv_nmos w=50u l=0.4u ng=10
XMRP OUTP RESETB OUTN VDD sg13_lv_pmos w=100u l=0.4u ng=20

.ends sampler
