* bias: cascode bias generator mirrored from IBIAS, with the VCMI and VCMREF replicas

.subckt bias IBIAS VBP VBN VX VY VBB VCMI VCMREF VDD VSS

* reference diode
* 20 uA in at 3.3 uA/um
Xref IBIAS IBIAS VSS VSS sg13_lv_nmos w=6u l=1u

* PMOS load replica
* wide-swing diode: the replica load runs at VSD = VDD - VY like the OTA loads.
* 6.7 uA in 5.26 um sets the load density for the loads, tail and feeds. The OTA
* is drawn for 30 uA at that density, so at 20 uA it runs two thirds of it.
Xysink VBP IBIAS VSS VSS sg13_lv_nmos w=2u l=1u
Xycas VBP VCP VY VDD sg13_lv_pmos w=2.9u l=0.2u
Xyload VY VBP VDD VDD sg13_lv_pmos w=5.26u l=0.5u
* VCP is a diode at the Xycas density hanging from YR, so VY = YR
Xcpsink VCP IBIAS VSS VSS sg13_lv_nmos w=2u l=1u
Xcpdiode VCP VCP YR VDD sg13_lv_pmos w=2.9u l=0.2u
* Xcpfeed puts back into YR about what the VCP diode takes out of it, so the
* divider carries little bias current. Its gate is VBB, not VBP: VBP follows VY,
* and a feed on VBP closed a positive loop through YR that had a second operating
* point with YR near VDD.
Xcpfeed YR VBB VDD VDD sg13_lv_pmos w=8u l=1u

* NMOS sink replica
* wide-swing diode at VDS = VX. The feed is cascoded like the load replica,
* because an open PMOS at 0.8 V gave 27% more current.
Xxsource XS VBP VDD VDD sg13_lv_pmos w=5.26u l=0.5u
Xxsourcecas VBN VCP XS VDD sg13_lv_pmos w=2.9u l=0.2u
Xxcas VBN VCN VX VSS sg13_lv_nmos w=2.3u l=0.3u
Xxsink VX VBN VSS VSS sg13_lv_nmos w=3.5u l=1u
* VCN is a diode at the Xxcas density standing on XR, so VX = XR
Xcnsource VCN VBP VDD VDD sg13_lv_pmos w=5.26u l=0.5u
Xcndiode VCN VCN XR VSS sg13_lv_nmos w=2.3u l=0.3u
* Xcnsink takes about the diode's current back out of XR. It mirrors IBIAS
* like Xysink rather than VBN, which follows VX and would close a positive loop
* through XR with a second operating point near 0 V.
Xcnsink XR IBIAS VSS VSS sg13_lv_nmos w=2u l=1u

* cascode levels
* XR and YR are fixed fractions of VDD, not I·R drops. The output swings
* VCM +- 0.2 V about VDD/2, so the room left for each cascode grows with VDD
* and not with IBIAS, and an I·R level had taken it all at 30 uA. 0.19 VDD
* is 0.205 V at 1.08 V, where the sinks and loads at 30 uA still need 0.19 V.
Xdivtop VDD YR VSS rppd w=0.5u l=43.8u
Xdivmid YR XR VSS rppd w=0.5u l=143u
Xdivbot XR VSS VSS rppd w=0.5u l=43.8u
Xcyr YR VDD cap_cmim w=10u l=10u
Xcxr XR VSS cap_cmim w=10u l=10u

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
* VCMI = VDD - I·R - VSG with the replica input device at the pair's density.
* The tail drop grows with IBIAS: 0.15 V at 10 uA keeps the tail saturated, and
* 0.45 V at 30 uA still leaves the pair 0.4 V at 1.08 V.
Xrtail VDD CS VDD rppd w=0.5u l=110u
Xcmi VCMI VCMI CS CS sg13_lv_pmos w=8.2u l=0.2u
Xcmisink VCMI IBIAS VSS VSS sg13_lv_nmos w=2u l=1u
* decoupling against the top-plate charge at the start of P1
Xccmi VCMI VSS cap_cmim w=25.8u l=25.8u

.ends bias
