* gadres stage top

.include wiring.spice

.subckt gadres VINP VINN VOUTP VOUTN VREFP VREFN VCM IBIAS P1 P1E P2 DH DL VDD VSS

* clocks and sub-DAC decode
XLOGIC P1 P1E P2 DH DL PH1 PH1B PH1E PH1EB PH2 PH2B RESET RESETB EH EHB EZ EZB EL ELB
+ STROBE CLEAR VDD VSS logic

* comparators at +-Vref/4
XSUBADC VINP VINN VREFP VREFN STROBE CLEAR DH DHB DL DLB VDD VSS subadc

* capacitors and switches
XSAMPLER VINP VINN TOPP TOPN VOUTP VOUTN VCMI VREFP VREFN VCM PH1 PH1B PH1E PH1EB PH2 PH2B
+ RESET RESETB EH EHB EZ EZB EL ELB VDD VSS sampler

* amplifier
* TOPP carries Cf from VOUTP, so it drives the inverting input.
XOTA TOPN TOPP VOUTP VOUTN CMC XP XN YP YN GXP GXN GYP GYN VBP VBN VDD VSS ota_core
XBOOST XP XN YP YN GXP GXN GYP GYN VX VY VBB VDD VSS ota_boost
XCMFB VOUTP VOUTN CMC VCM VCMREF PH1 PH1B PH2 PH2B VDD VSS cmfb

* bias from IBIAS
XBIAS IBIAS VBP VBN VX VY VBB VCMI VCMREF VDD VSS bias

* wiring between the blocks
XWSUM TOPP TOPN VSS wire_summing
XWOUT VOUTP VOUTN VSS wire_outputs
XWBOOST XP XN YP YN GXP GXN GYP GYN VSS wire_boost
XWCLK PH1 PH1B PH1E PH1EB PH2 PH2B RESET RESETB EH EHB EZ EZB EL ELB VSS wire_clocks
XWCMP STROBE CLEAR VSS wire_comparators
.ends gadres
