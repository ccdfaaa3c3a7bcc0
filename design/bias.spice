* bias: cascode bias generator mirrored from IBIAS, with the VCMI and VCMREF replicas

.subckt bias IBIAS VBP VBN VX VY VBB VCMI VCMREF VDD VSS

* reference diode
* 20 uA in at 3.3 uA/um
Xref IBIAS IBIAS VSS VSS sg13_lv_nmos w=6u l=1u

* PMOS load replica
* wide-swing diode: the replica load runs at VSD = VDD - VY like the OTA loads,
* 10 uA in 5.26 um sets the load density for the loads, tail and feeds
Xysink VBP IBIAS VSS VSS sg13_lv_nmos w=3u l=1u
Xycas VBP VCP VY VDD sg13_lv_pmos w=2.9u l=0.2u
Xyload VY VBP VDD VDD sg13_lv_pmos w=5.26u l=0.5u
* VCP is a diode at the Xycas density hanging from I·R, so VY = VDD - I·R
* (0.21 V below VDD at tt, 0.19 V at ss_cold, 0.22 V at ff_hot)
Xcpsink VCP IBIAS VSS VSS sg13_lv_nmos w=3u l=1u
Xcpdiode VCP VCP YR VDD sg13_lv_pmos w=2.9u l=0.2u
Xcpres VDD YR VSS rppd w=0.5u l=50u

* NMOS sink replica
* wide-swing diode at VDS = VX, 10 uA in one 3.5 um finger of the sinks. The feed is cascoded
* like the load replica, because an open PMOS at 0.8 V gave 27% more current.
Xxsource XS VBP VDD VDD sg13_lv_pmos w=5.26u l=0.5u
Xxsourcecas VBN VCP XS VDD sg13_lv_pmos w=2.9u l=0.2u
Xxcas VBN VCN VX VSS sg13_lv_nmos w=2.3u l=0.3u
Xxsink VX VBN VSS VSS sg13_lv_nmos w=3.5u l=1u
* VCN is a diode at the Xxcas density standing on I·R, so VX = I·R, 0.20 to
* 0.22 V at every corner. A starved diode here let VX rise to 0.26 V at ss_hot.
Xcnsource VCN VBP VDD VDD sg13_lv_pmos w=5.26u l=0.5u
Xcndiode VCN VCN XR VSS sg13_lv_nmos w=2.3u l=0.3u
Xcnres XR VSS VSS rppd w=0.5u l=44u

* CMC reference
* same density as the sink replica, so CMC = VCMREF gives nominal current
Xrsource RS VBP VDD VDD sg13_lv_pmos w=5.26u l=0.5u
Xrsourcecas VCMREF VCP RS VDD sg13_lv_pmos w=2.9u l=0.2u
Xrcas VCMREF VCN RX VSS sg13_lv_nmos w=2.3u l=0.3u
Xrsink RX VCMREF VSS VSS sg13_lv_nmos w=3.5u l=1u

* boost amplifier reference
Xbbdiode VBB VBB VDD VDD sg13_lv_pmos w=6u l=1u
Xbbsink VBB IBIAS VSS VSS sg13_lv_nmos w=1.5u l=1u

* input common mode replica
* VCMI = VDD - I·R - VSG with the replica input device at the pair's density,
* so the tail keeps I·R (0.25 V) across it at every corner
Xrtail VDD CS VDD rppd w=0.5u l=48u
Xcmi VCMI VCMI CS CS sg13_lv_pmos w=8.2u l=0.2u
Xcmisink VCMI IBIAS VSS VSS sg13_lv_nmos w=3u l=1u
* decoupling against the top-plate charge at the start of P1
Xccmi VCMI VSS cap_cmim w=25.8u l=25.8u

.ends bias
