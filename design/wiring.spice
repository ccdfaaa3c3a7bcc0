* gadres wiring between the blocks, estimated from the floorplan (doc/notes/wiring.md)

* Each port is named after the net of design/gadres.spice that it loads.

* Lengths are Manhattan routes outside the blocks, at about 0.15 fF/um. A route that reaches a trunk
* inside the drawn core counts its part over the core, because the core's extraction holds only its
* own shapes.

* summing nodes
.subckt wire_summing TOPP TOPN VSS
XCTOPP TOPP VSS cparasitic c=11f ; 70 um from the sampler's top edge over the core to the INN trunk
XCTOPN TOPN VSS cparasitic c=11f ; as XCTOPP, to the INP trunk
.ends wire_summing

* amplifier outputs
* Each output crosses from its trunk on one side of the core to the feedback switch at the other end
* of the sampler's top edge, so both are routed alike.
.subckt wire_outputs VOUTP VOUTN VSS
XCOUTP VOUTP VSS cparasitic c=38f ; 250 um to the sampler's top edge, the CMFB and the output pin
XCOUTN VOUTN VSS cparasitic c=38f ; as XCOUTP
.ends wire_outputs

* core to boost amplifiers
.subckt wire_boost XP XN YP YN GXP GXN GYP GYN VSS
XCXP XP VSS cparasitic c=5f ; 30 um from the amplifier beside the core to the trunk 15 um inside
XCXN XN VSS cparasitic c=5f ; as XCXP
XCYP YP VSS cparasitic c=5f ; as XCXP
XCYN YN VSS cparasitic c=5f ; as XCXP
XCGXP GXP VSS cparasitic c=4f ; 25 um to the gate pad 8 um inside the core
XCGXN GXN VSS cparasitic c=4f ; as XCGXP
XCGYP GYP VSS cparasitic c=4f ; as XCGXP
XCGYN GYN VSS cparasitic c=4f ; as XCGXP
.ends wire_boost

* clocks and sub-DAC enables from the logic
.subckt wire_clocks PH1 PH1B PH1E PH1EB PH2 PH2B RESET RESETB EH EHB EZ EZB EL ELB VSS
XCPH1 PH1 VSS cparasitic c=54f ; 360 um up the sampler's input switches and across to the CMFB
XCPH1B PH1B VSS cparasitic c=54f ; as XCPH1
XCPH1E PH1E VSS cparasitic c=44f ; 290 um up one side to the top-plate switches mid-edge
XCPH1EB PH1EB VSS cparasitic c=44f ; as XCPH1E
XCPH2 PH2 VSS cparasitic c=54f ; 360 um past the CMFB to both feedback switches
XCPH2B PH2B VSS cparasitic c=54f ; as XCPH2
XCRESET RESET VSS cparasitic c=44f ; 290 um to the output reset mid-edge
XCRESETB RESETB VSS cparasitic c=44f ; as XCRESET
XCEH EH VSS cparasitic c=12f ; 80 um along one half of the sub-DAC
XCEHB EHB VSS cparasitic c=12f ; as XCEH
XCEZ EZ VSS cparasitic c=23f ; 150 um along both halves
XCEZB EZB VSS cparasitic c=23f ; as XCEZ
XCEL EL VSS cparasitic c=12f ; as XCEH
XCELB ELB VSS cparasitic c=12f ; as XCEH
.ends wire_clocks

* strobe and clear to the sub-ADC
.subckt wire_comparators STROBE CLEAR VSS
XCSTROBE STROBE VSS cparasitic c=15f ; 100 um across to the sub-ADC
XCCLEAR CLEAR VSS cparasitic c=15f ; as XCSTROBE
.ends wire_comparators
