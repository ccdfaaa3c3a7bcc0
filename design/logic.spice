* gadres clock buffers, sub-DAC decode, comparator strobe and latch clear

.subckt logic_inv A Y VDD VSS wn=0.5u wp=1u l=0.13u
* fingers of about 2.5 um on the wide drivers
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={l} ng={max(1, floor(wn/2.5e-6 + 0.5))}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={l} ng={max(1, floor(wp/2.5e-6 + 0.5))}
.ends logic_inv

* Transmission gate held on. It stands in for one inverter delay in the branch with one stage fewer.
.subckt logic_pass A Y VDD VSS w=1u
XMN A VDD Y VSS sg13_lv_nmos w={w} l=0.13u ; width sets the delay it stands in for
XMP A VSS Y VDD sg13_lv_pmos w={w} l=0.13u ; as XMN
.ends logic_pass

.subckt logic_nand2 A B Y VDD VSS
XMN1 Y A X1 VSS sg13_lv_nmos w=2u l=0.13u ; stack of two, fanout of about 4 into the strobe inverter
XMN2 X1 B VSS VSS sg13_lv_nmos w=2u l=0.13u ; as XMN1
XMP1 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ; one alone pulls high
XMP2 Y B VDD VDD sg13_lv_pmos w=2u l=0.13u ; as XMP1
.ends logic_nand2

.subckt logic_nand3 A B C Y VDD VSS
XMN1 Y A X1 VSS sg13_lv_nmos w=1.5u l=0.13u ; stack of three, sized to drive the first driver stage
XMN2 X1 B X2 VSS sg13_lv_nmos w=1.5u l=0.13u ; as XMN1
XMN3 X2 C VSS VSS sg13_lv_nmos w=1.5u l=0.13u ; as XMN1
XMP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ; one alone pulls high
XMP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ; as XMP1
XMP3 Y C VDD VDD sg13_lv_pmos w=1u l=0.13u ; as XMP1
.ends logic_nand3

* Y = not(E and (A and B or C and D)), the gate of the middle sub-DAC level
.subckt logic_aoi E A B C D Y VDD VSS
XMN1 Y E X1 VSS sg13_lv_nmos w=1.5u l=0.13u ; stack of three, as in logic_nand3
XMN2 X1 A X2 VSS sg13_lv_nmos w=1.5u l=0.13u ; as XMN1
XMN3 X2 B VSS VSS sg13_lv_nmos w=1.5u l=0.13u ; as XMN1
XMN4 X1 C X3 VSS sg13_lv_nmos w=1.5u l=0.13u ; as XMN1
XMN5 X3 D VSS VSS sg13_lv_nmos w=1.5u l=0.13u ; as XMN1
XMP1 Y E VDD VDD sg13_lv_pmos w=1u l=0.13u ; one alone pulls high, as in logic_nand3
XMP2 Y A X4 VDD sg13_lv_pmos w=2u l=0.13u ; two in series, twice as wide as XMP1
XMP3 Y B X4 VDD sg13_lv_pmos w=2u l=0.13u ; as XMP2
XMP4 X4 C VDD VDD sg13_lv_pmos w=2u l=0.13u ; as XMP2
XMP5 X4 D VDD VDD sg13_lv_pmos w=2u l=0.13u ; as XMP2
.ends logic_aoi

* Complementary driver. OUT is the inverse of INB through three inverters, OUTB follows INB through a
* pass gate and two inverters, so both outputs switch at about the same time. Scale 1 drives 1 pF.
.subckt logic_driver INB OUT OUTB VDD VSS scale=1
XOUT1 INB OUT1 VDD VSS logic_inv wn={scale*1u} wp={scale*2u} ; light load on INB
XOUT2 OUT1 OUT2 VDD VSS logic_inv wn={scale*4u} wp={scale*8u} ; fanout of about 4
XOUT3 OUT2 OUT VDD VSS logic_inv wn={scale*14u} wp={scale*28u} ; edge under 0.3 ns into 1 pF at tt
XPASS INB BAR0 VDD VSS logic_pass w={scale*1u} ; one inverter delay
XBAR1 BAR0 BAR1 VDD VSS logic_inv wn={scale*3.5u} wp={scale*7u} ; larger step, one stage fewer
XBAR2 BAR1 OUTB VDD VSS logic_inv wn={scale*14u} wp={scale*28u} ; as XOUT3
.ends logic_driver

.subckt logic P1 P1E P2 DH DL PH1 PH1B PH1E PH1EB PH2 PH2B RESET RESETB EH EHB EZ EZB EL ELB
+ STROBE CLEAR VDD VSS

* bench clock inputs
* small first stages, because the bench drives each clock through 50 Ohm
XIN1 P1 P1BAR VDD VSS logic_inv wn=1u wp=2u ; about 5 fF on the bench clock
XIN1E P1E P1EBAR VDD VSS logic_inv wn=1u wp=2u ; as XIN1
XIN2 P2 P2BAR VDD VSS logic_inv wn=1u wp=2u ; as XIN1

* sampling and amplify phase clocks
* PH1E is scaled to its load so its delay stays that of PH1, which keeps it 0.5 ns ahead.
XPH1 P1BAR PH1 PH1B VDD VSS logic_driver scale=1 ; 1 pF
XPH1E P1EBAR PH1E PH1EB VDD VSS logic_driver scale=0.35 ; 0.3 pF
XPH2 P2BAR PH2 PH2B VDD VSS logic_driver scale=1 ; 1 pF

* output reset
* Set by P1 and cleared by P2, so the outputs stay shorted through the non-overlap until the loop
* closes, where the charge of the input switches on the summing nodes would otherwise run the
* open-loop output up to 0.44 V the wrong way. Released two gates after PH2 closes Cf. It closes
* with P1, never at the fall of P2, while the next stage may still be sampling.
XRSET P1BAR RESETQB RESETQ VDD VSS logic_nand2
XRCLR P2BAR RESETQ RESETQB VDD VSS logic_nand2
XRESET RESETQB RESET RESETB VDD VSS logic_driver scale=1 ; about 0.8 pF of reset gates

* sub-DAC decode
* The enables follow the code on DH and DL alone, D = DH + DL - 1: EH = P2.DH.DL,
* EZ = P2.(DL.not DH + DH.not DL) and EL = P2.not DH.not DL, so one level is selected in every
* P2, whatever the comparators do. A comparator still undecided when STROBE falls leaves both of
* its latch outputs low, which reads as not above its threshold, as on the pin. A late decision
* can only raise DH or DL, so within P2 a level only gives way to a higher one. The inverse
* literals come through one inverter and the true ones through three more, slow ones, so the
* level that is left opens before the next one closes, though EZ drives six times the NMOS gate
* width of EH and turns off up to 0.13 ns slower than EH turns on (ss_cold).
XP2 P2BAR P2IN VDD VSS logic_inv wn=1u wp=2u ; drives three decode gates
XDHN DH DHN VDD VSS logic_inv wn=1u wp=2u ; the latch's only load here, fanout of about 3
XDLN DL DLN VDD VSS logic_inv wn=1u wp=2u ; as XDHN
XDHD1 DHN DHD1 VDD VSS logic_inv wn=0.5u wp=1u l=0.4u ; three long inverters, 0.45 ns at ss_cold
XDHD2 DHD1 DHD2 VDD VSS logic_inv wn=0.5u wp=1u l=0.4u ; as XDHD1
XDHP DHD2 DHP VDD VSS logic_inv wn=0.5u wp=1u l=0.4u ; as XDHD1, true literal
XDLD1 DLN DLD1 VDD VSS logic_inv wn=0.5u wp=1u l=0.4u ; as XDHD1
XDLD2 DLD1 DLD2 VDD VSS logic_inv wn=0.5u wp=1u l=0.4u ; as XDHD1
XDLP DLD2 DLP VDD VSS logic_inv wn=0.5u wp=1u l=0.4u ; as XDHD1, true literal
XNH P2IN DHP DLP EHBAR VDD VSS logic_nand3
XNZ P2IN DLP DHN DHP DLN EZBAR VDD VSS logic_aoi
XNL P2IN DHN DLN ELBAR VDD VSS logic_nand3
XEH EHBAR EH EHB VDD VSS logic_driver scale=0.5 ; 0.5 pF
XEZ EZBAR EZ EZB VDD VSS logic_driver scale=0.5 ; 0.5 pF
XEL ELBAR EL ELB VDD VSS logic_driver scale=0.5 ; 0.5 pF

* comparator strobe and latch clear
* STROBE is high only from the fall of P1E to the rise of P2, about 2 ns. The decision latches hold
* the result, and a short evaluation keeps the channel charge of the comparator pairs off the
* high-ohmic taps for most of the cycle (the taps would otherwise be pumped about 14 mV up).
* STROBE starts from PH1EB, the buffered complement of PH1E, so the comparators fire only once the
* top-plate switches are open. Taken from P1EBAR it led PH1E by 80 to 130 ps, and part of the
* kickback on the input was sampled onto Cs and Cf.
* CLEAR is high while P1E is high. It comes straight from P1EBAR, so the latches are released well
* before the comparators fire.
XSTROBE1 PH1EB P2BAR STROBE1 VDD VSS logic_nand2
XSTROBE2 STROBE1 STROBE VDD VSS logic_inv wn=4u wp=8u ; about 40 fF of comparator clock gates
XCLEAR P1EBAR CLEAR VDD VSS logic_inv wn=1.5u wp=3u ; about 15 fF of latch inputs
.ends logic
