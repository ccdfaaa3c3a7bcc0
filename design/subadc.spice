* gadres sub-ADC: reference ladder, two StrongARM comparators at +/-Vref/4, clearable SR latches

* StrongARM comparator with a second input pair for the reference.
* OP rises when (INP - INN) > (REFP - REFN), ON rises otherwise, both low while CLK is low.
.subckt strongarm INP INN REFP REFN CLK OP ON VDD VSS

* tail
XMT S CLK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; low drop keeps headroom for a 0.54 V input common mode

* input and reference pairs
XM1 P INP S VSS sg13_lv_nmos w=8u l=0.5u ng=4 ; L=0.5 um lowers Vt at ss_cold, 4 um2 for about 2 mV sigma(Vt)
XM2 Q INN S VSS sg13_lv_nmos w=8u l=0.5u ng=4 ; as XM1
XM3 P REFN S VSS sg13_lv_nmos w=8u l=0.5u ng=4 ; as XM1, equal gm keeps the threshold at the tap difference
XM4 Q REFP S VSS sg13_lv_nmos w=8u l=0.5u ng=4 ; as XM3

* regenerative latch
* A falls when the P side wins.
XM5 A B P VSS sg13_lv_nmos w=3u l=0.3u ; 0.9 um2 to hold the latch's share of the offset down
XM6 B A Q VSS sg13_lv_nmos w=3u l=0.3u ; as XM5
XM7 A B VDD VDD sg13_lv_pmos w=2u l=0.3u ; same length as XM5, width for a fast pull-up of the winner
XM8 B A VDD VDD sg13_lv_pmos w=2u l=0.3u ; as XM7

* reset
XM9 P CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ; precharges in well under the 23 ns reset
XM10 Q CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ; as XM9
XM11 A CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ; as XM9
XM12 B CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ; as XM9

* output inverters
* Weak pull-up puts the trip point well below mid-rail. Both latch nodes dip together before
* regeneration, and this keeps that dip from showing as a pulse on both outputs.
XM13 OP A VSS VSS sg13_lv_nmos w=1u l=0.13u ; strong pull-down against XM14
XM14 OP A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; weak, sets the low trip point
XM15 ON B VSS VSS sg13_lv_nmos w=1u l=0.13u ; as XM13
XM16 ON B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; as XM14

.ends strongarm

.subckt subadc_nor2 A B Y VDD VSS
XMP1 X A VDD VDD sg13_lv_pmos w=1u l=0.13u ; stack of two, about 3x the NMOS for even edges
XMP2 Y B X VDD sg13_lv_pmos w=1u l=0.13u ; as XMP1
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum, light internal load
XMN2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as XMN1
.ends subadc_nor2

.subckt subadc_nor3 A B C Y VDD VSS
XMP1 X1 A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ; stack of three drives the decode gate inputs
XMP2 X2 B X1 VDD sg13_lv_pmos w=1.5u l=0.13u ; as XMP1
XMP3 Y C X2 VDD sg13_lv_pmos w=1.5u l=0.13u ; as XMP1
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum, one alone pulls low
XMN2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as XMN1
XMN3 Y C VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as XMN1
.ends subadc_nor3

* Clearable pair of set latches. CLEAR forces Q and QB low. The first of S and R to rise sets its
* own output, which then blocks the other until the next clear, so Q and QB are never both high.
.subckt subadc_latch S R CLEAR Q QB VDD VSS
XHOLDS S Q HS VDD VSS subadc_nor2
XQ CLEAR HS QB Q VDD VSS subadc_nor3
XHOLDR R QB HR VDD VSS subadc_nor2
XQB CLEAR HR Q QB VDD VSS subadc_nor3
.ends subadc_latch

.subckt subadc VINP VINN VREFP VREFN STROBE CLEAR DH DHB DL DLB VDD VSS

* reference ladder
* Eight equal rhigh units (3 + 2 + 3) put the taps at VCM +/- Vref/8.
XR1 VREFP L1 VSS rhigh w=1u l=20u ; about 30 kOhm, 238 kOhm and 1.7 uA for the ladder
XR2 L1 L2 VSS rhigh w=1u l=20u
XR3 L2 TAPH VSS rhigh w=1u l=20u
XR4 TAPH L3 VSS rhigh w=1u l=20u
XR5 L3 TAPL VSS rhigh w=1u l=20u
XR6 TAPL L4 VSS rhigh w=1u l=20u
XR7 L4 L5 VSS rhigh w=1u l=20u
XR8 L5 VREFN VSS rhigh w=1u l=20u

* tap decoupling
* The comparator that is far from its threshold kicks its own tap hardest as it fires, which moves
* the other comparator's reference during its decision. The cap across the taps counts double
* against that differential kick.
XCH TAPH VSS cap_cmim w=26u l=26u ; 1 pF
XCL TAPL VSS cap_cmim w=26u l=26u ; 1 pF
XCD TAPH TAPL cap_cmim w=26u l=26u ; 1 pF across, counts double against a differential kick

* comparators
* TAPH - TAPL = +Vref/4 for the high one, the same taps swapped for the low one
XHIGH VINP VINN TAPH TAPL STROBE HIGHP HIGHN VDD VSS strongarm
XLOW VINP VINN TAPL TAPH STROBE LOWP LOWN VDD VSS strongarm

* decision latches
XLATCHH HIGHP HIGHN CLEAR DH DHB VDD VSS subadc_latch
XLATCHL LOWP LOWN CLEAR DL DLB VDD VSS subadc_latch
.ends subadc
