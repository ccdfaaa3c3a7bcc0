* next-stage sampling network, bench load only

* Its bottom plates hold the levels of its own amplify phase while we track (LEVP, LEVN),
* so our output meets up to a full-scale step when it connects in P2.
.subckt nextstage OUTP OUTN VCMI2 LEVP LEVN SAMPLE SAMPLEB HOLD HOLDB VDD VSS
XCSP TOPP BSP cap_cmim w=12.86u l=12.86u
XCSP2 TOPP BSP cap_cmim w=12.86u l=12.86u
XCFP TOPP BFP cap_cmim w=12.86u l=12.86u
XCFP2 TOPP BFP cap_cmim w=12.86u l=12.86u
XCSN TOPN BSN cap_cmim w=12.86u l=12.86u
XCSN2 TOPN BSN cap_cmim w=12.86u l=12.86u
XCFN TOPN BFN cap_cmim w=12.86u l=12.86u
XCFN2 TOPN BFN cap_cmim w=12.86u l=12.86u

* sample our output
XMSPN BSP SAMPLE OUTP VSS sg13_lv_nmos w=15u l=0.4u ng=3
XMSPP BSP SAMPLEB OUTP VDD sg13_lv_pmos w=25u l=0.4u ng=5
XMFPN BFP SAMPLE OUTP VSS sg13_lv_nmos w=15u l=0.4u ng=3
XMFPP BFP SAMPLEB OUTP VDD sg13_lv_pmos w=25u l=0.4u ng=5
XMSNN BSN SAMPLE OUTN VSS sg13_lv_nmos w=15u l=0.4u ng=3
XMSNP BSN SAMPLEB OUTN VDD sg13_lv_pmos w=25u l=0.4u ng=5
XMFNN BFN SAMPLE OUTN VSS sg13_lv_nmos w=15u l=0.4u ng=3
XMFNP BFN SAMPLEB OUTN VDD sg13_lv_pmos w=25u l=0.4u ng=5

* its own amplify-phase levels
XMHSPN BSP HOLD LEVP VSS sg13_lv_nmos w=15u l=0.4u ng=3
XMHSPP BSP HOLDB LEVP VDD sg13_lv_pmos w=25u l=0.4u ng=5
XMHFPN BFP HOLD LEVP VSS sg13_lv_nmos w=15u l=0.4u ng=3
XMHFPP BFP HOLDB LEVP VDD sg13_lv_pmos w=25u l=0.4u ng=5
XMHSNN BSN HOLD LEVN VSS sg13_lv_nmos w=15u l=0.4u ng=3
XMHSNP BSN HOLDB LEVN VDD sg13_lv_pmos w=25u l=0.4u ng=5
XMHFNN BFN HOLD LEVN VSS sg13_lv_nmos w=15u l=0.4u ng=3
XMHFNP BFN HOLDB LEVN VDD sg13_lv_pmos w=25u l=0.4u ng=5

* top plates at its virtual ground in both phases
XMTP TOPP VDD VCMI2 VSS sg13_lv_nmos w=10u l=0.3u ng=2
XMTN TOPN VDD VCMI2 VSS sg13_lv_nmos w=10u l=0.3u ng=2
.ends nextstage

* next stage's switch drivers: the path from P2 to our own PH2, so its switches close as a
* converter's next stage would, a few tens of ps either side of our feedback switches
.subckt nextstage_clock P2 SAMPLE SAMPLEB VDD VSS
XIN P2 P2BAR VDD VSS logic_inv wn=1u wp=2u
XDRIVER P2BAR SAMPLE SAMPLEB VDD VSS logic_driver scale=1
XCWS SAMPLE VSS cparasitic c=40f
XCWSB SAMPLEB VSS cparasitic c=40f
.ends nextstage_clock
