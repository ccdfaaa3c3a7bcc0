# Clock buffers and sub-DAC decode

The logic turns the bench clocks P1, P1E and P2 into the complementary phase clocks, decodes the sub-ADC decision into the sub-DAC enables, and makes the comparator strobe and latch clear. Every gate is a small subcircuit on sg13_lv devices.

Each clock enters through one small inverter (1 um / 2 um), because the bench drives it through 50 Ohm. A complementary driver (`logic_driver`) then makes both polarities. The true output goes through three inverters, and the complement goes through an always-on transmission gate and two inverters, so the two switch within about 60 ps of each other at the corners in the table below. Scale 1 of the driver ends in 14 um / 28 um and drives 1 pF. PH1E uses scale 0.35 for its 0.3 pF, which keeps its delay close to that of PH1, and the enables use scale 0.5.

The enables follow the code on DH and DL alone: `EH = P2·DH·DL`, `EZ = P2·(DL·¬DH + DH·¬DL)` and `EL = P2·¬DH·¬DL`, from a NAND3, a complex gate (`logic_aoi`) and a NAND3, each into a half-size driver. The logic makes each inverse with one inverter on DH or DL. A comparator that is still undecided when STROBE falls leaves both outputs of its latch low, which reads as not above its threshold, in the decode as on the pin, so the sub-DAC takes the level below and the code names it. A late decision can only raise DH or DL within P2, so a level only ever gives way to a higher one. The true literals come through three more inverters at L = 0.4 µm (0.45 ns at ss_cold), so the level that is left opens before the next one closes, although EZ drives six times the NMOS gate width of EH and turns off up to 0.13 ns slower than EH turns on. The undecided-comparator note has the runs. STROBE is high only while P1E and P2 are both low, about 2 ns from the fall of P1E to the rise of P2, and comes from a NAND2 of PH1EB and P2BAR and one inverter. Taking the buffered PH1EB rather than P1EBAR makes the comparators fire about 100 ps after PH1E has opened the top-plate switches, so their kickback is not sampled (the settling-tail note has the numbers). The decision latches hold the result after that. A longer strobe let the comparator pairs pump the high-ohmic reference taps and moved both thresholds outwards by 5 to 12 mV (the sub-ADC in-stage note has the numbers). CLEAR is high while P1E is high. It comes from P1EBAR through one inverter, so the latches are released well before the comparators fire. The decision latches are cleared until this cycle's strobe, so no enable follows the previous cycle's decision.

| output | load assumed | follows |
| --- | --- | --- |
| PH1, PH1B | 1 pF each | P1 |
| PH1E, PH1EB | 0.3 pF each | P1E |
| PH2, PH2B | 1 pF each | P2 |
| EH, EHB, EZ, EZB, EL, ELB | 0.5 pF each | P2 and the decision |
| STROBE | comparator clocks | high while P1E and P2 are low |
| CLEAR | latch inputs | P1E |

Each output also carries an estimated wire load (cparasitic at about 0.15 fF per um): 40 fF on PH1, PH1B, PH2 and PH2B, 15 fF on PH1E, PH1EB, STROBE and CLEAR, and 20 fF on each enable.

## Results

These are hand runs with the bench clocks through 50 Ohm and 0.2 ns edges and the loads in the table. Edges are 10 to 90 %, the gap is from PH1 falling to PH2 rising at mid-rail, and PH1E lead is from PH1E falling to PH1 falling.

| corner | slowest edge (ns) | PH1 to PH2 gap (ns) | PH1E lead (ns) | PH1/PH1B skew (ps) | power (uW) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.26 | 1.52 | 0.49 | 31 | 191 |
| ss_cold | 0.36 | 1.52 | 0.48 | 61 | 154 |
| ff_cold | 0.17 | 1.51 | 0.50 | 13 | 233 |

The delay from a bench clock edge to its buffered edge is about 0.35 ns at tt. The metastable bench drives the sampler from this logic and the sub-ADC with inputs bisected to within 1.5 nV of each threshold, at tt, ss_cold and ss_hot; the undecided-comparator note has its figures.

The table above predates the short strobe and the wire loads. The wire loads add about 0.45 pF switched once a cycle, about 13 uW at tt. With both, the residue testbench at tt reported 1.279 mW for the whole stage.

## Open points

The power is over the 0.15 mW that was set for the comparators, logic and drivers. About 160 uW of the 191 uW at tt is the charge of the assumed loads (5.6 pF switched once a cycle at 1.2 V and 20 MS/s). The drivers themselves and the sub-ADC take about 40 uW. The figure should be taken again once the sampler's real gate loads are known.
