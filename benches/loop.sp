* loop: phase margins of the differential, common-mode and boost loops

.include design/ota_core.spice
.include design/ota_boost.spice
.include design/cmfb.spice
.include design/bias.spice
.include design/sampler.spice
.include benches/nextstage.spice
.include $ROOT/design/wiring.spice

.param vdd=1.2
.param ibias=20u
.csparam vddc={vdd}

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcmsource 0 {vdd/2}
Rcm vcmsource vcm 10
Vrefp refpsource 0 {vdd/2 + 0.2}
Rrefp refpsource vrefp 10
Vrefn refnsource 0 {vdd/2 - 0.2}
Rrefn refnsource vrefn 10
Ibias vdd ibias {ibias}
Ribias vdd ibias 1meg
Vinp inpsource 0 {vdd/2}
Rinp inpsource vinp 50
Vinn innsource 0 {vdd/2}
Rinn innsource vinn 50

* control lines, static, in the P2 state with D = 0
Vph1 ph1 0 0
Vph1b ph1b 0 {vdd}
Vph1e ph1e 0 0
Vph1eb ph1eb 0 {vdd}
Vph2 ph2 0 {vdd}
Vph2b ph2b 0 0
Veh eh 0 0
Vehb ehb 0 {vdd}
Vez ez 0 {vdd}
Vezb ezb 0 0
Vel el 0 0
Velb elb 0 {vdd}

* stage around the OTA
Xbias ibias vbp vbn vx vy vbb vcmi vcmref vdd 0 bias
Xsampler vinp vinn topp topn outp outn vcmi vrefp vrefn vcm ph1 ph1b ph1e ph1eb ph2 ph2b
+ ph1 ph1b eh ehb ez ezb el elb vdd 0 sampler
Xota gn gp outp outn cmcgate xp xn yp yn gxpgate gxngate gypgate gyngate vbp vbn vdd 0 ota_core
Xboost xp xn yp yn gxp gxn gyp gyn vx vy vbb vdd 0 ota_boost
Xcmfb outp outn cmc vcm vcmref ph1 ph1b ph2 ph2b vdd 0 cmfb

* wiring between the blocks, on the sampler's and the boost amplifiers' side of each break
Xwsum topp topn 0 wire_summing
Xwout outp outn 0 wire_outputs
Xwboost xp xn yp yn gxp gxn gyp gyn 0 wire_boost

* next stage, sampling in P2
Vnext vcmi2 0 {vdd/2 - 0.15}
Xnext outp outn vcmi2 vcm vcm ph2 ph2b ph1 ph1b vdd 0 nextstage

* loop probes
* Each break has a zero-volt source in series and a current source into the
* OTA side, for the double injection of Middlebrook and Tian.
Vdiffp gp topp dc 0 ac 0
Idiffp 0 gp dc 0 ac 0
Vdiffn gn topn dc 0 ac 0 180
Idiffn 0 gn dc 0 ac 0 180
Vcmc cmcgate cmc dc 0 ac 0
Icmc 0 cmcgate dc 0 ac 0
Vgxp gxpgate gxp dc 0 ac 0
Igxp 0 gxpgate dc 0 ac 0
Vgxn gxngate gxn dc 0 ac 0
Igxn 0 gxngate dc 0 ac 0
Vgyp gypgate gyp dc 0 ac 0
Igyp 0 gypgate dc 0 ac 0
Vgyn gyngate gyn dc 0 ac 0
Igyn 0 gyngate dc 0 ac 0

* DC paths for floating nodes
* Each top plate goes to the level where the charge left by P1 puts it, so the
* loop stays closed at DC and an OTA offset cannot rail the outputs. With Cs = Cf
* and both bottom plates at VIN = VCM in P1, the charge balance reads
* VTOP = VCMI - VCM + (VBS + VBF)/2, which is VCMI again in P1.
* CMC goes where the settled CMFB leaves it.
* 10 Mohm, because leakage at ff_hot (about 0.2 nA) moved CMC by 0.23 V
* through 1 Gohm. The corners stay below 30 kHz, far under every crossing.
Etopp topplevel 0 value={v(vcmi) - v(vcm) + (v(xsampler.bsp) + v(xsampler.bfp))/2}
Etopn topnlevel 0 value={v(vcmi) - v(vcm) + (v(xsampler.bsn) + v(xsampler.bfn))/2}
Rtopp topp topplevel 1e7
Rtopn topn topnlevel 1e7
Ecmc cmcsource 0 value={v(vcmref) + (v(outp) + v(outn))/2 - v(vcm)}
Rcmc cmcsource cmc 1e7
Rrcp xcmfb.rcp cmcsource 1e7
Rrcn xcmfb.rcn cmcsource 1e7

.control
set num_threads=1
save topp topn gp gn cmc cmcgate gxp gxpgate gxn gxngate gyp gypgate gyn gyngate
+ vdiffp#branch vdiffn#branch vcmc#branch vgxp#branch vgxn#branch vgyp#branch vgyn#branch

* differential loop, P2
alter vdiffp acmag = 1
alter vdiffn acmag = 1
ac dec 40 10k 10g
let vr = v(topp) - v(topn)
let vf = v(gp) - v(gn)
alter vdiffp acmag = 0
alter vdiffn acmag = 0
alter idiffp acmag = 1
alter idiffn acmag = 1
ac dec 40 10k 10g
alter idiffp acmag = 0
alter idiffn acmag = 0
let iy = (i(vdiffn) - i(vdiffp))/2
let tv = -ac1.vr/ac1.vf
let ti = -iy/(iy + 1)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let diff_crossover_hz = 0
let diff_phase_deg = -180
meas ac diff_crossover_hz when tmag=1 fall=1
meas ac diff_phase_deg find tph when tmag=1 fall=1
* cph unwraps from 10 kHz, where some corners start a whole turn away, so each
* margin is folded into -180 to 180 degrees
let pm_deg = 180 + diff_phase_deg
let pm_deg = pm_deg - 360*floor((pm_deg + 180)/360)

* boost loops, P2, each broken at its cascode gate
alter vgxp acmag = 1
ac dec 40 10k 10g
let vr = v(gxp)
let vf = v(gxpgate)
alter vgxp acmag = 0
alter igxp acmag = 1
ac dec 40 10k 10g
alter igxp acmag = 0
let iy = -i(vgxp)
let tv = -ac3.vr/ac3.vf
let ti = -iy/(iy + 1)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let boost_xp_crossover_hz = 0
let boost_xp_phase_deg = -180
meas ac boost_xp_crossover_hz when tmag=1 fall=1
meas ac boost_xp_phase_deg find tph when tmag=1 fall=1
let boost_pm_xp_deg = 180 + boost_xp_phase_deg
let boost_pm_xp_deg = boost_pm_xp_deg - 360*floor((boost_pm_xp_deg + 180)/360)

alter vgxn acmag = 1
ac dec 40 10k 10g
let vr = v(gxn)
let vf = v(gxngate)
alter vgxn acmag = 0
alter igxn acmag = 1
ac dec 40 10k 10g
alter igxn acmag = 0
let iy = -i(vgxn)
let tv = -ac5.vr/ac5.vf
let ti = -iy/(iy + 1)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let boost_xn_crossover_hz = 0
let boost_xn_phase_deg = -180
meas ac boost_xn_crossover_hz when tmag=1 fall=1
meas ac boost_xn_phase_deg find tph when tmag=1 fall=1
let boost_pm_xn_deg = 180 + boost_xn_phase_deg
let boost_pm_xn_deg = boost_pm_xn_deg - 360*floor((boost_pm_xn_deg + 180)/360)

alter vgyp acmag = 1
ac dec 40 10k 10g
let vr = v(gyp)
let vf = v(gypgate)
alter vgyp acmag = 0
alter igyp acmag = 1
ac dec 40 10k 10g
alter igyp acmag = 0
let iy = -i(vgyp)
let tv = -ac7.vr/ac7.vf
let ti = -iy/(iy + 1)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let boost_yp_crossover_hz = 0
let boost_yp_phase_deg = -180
meas ac boost_yp_crossover_hz when tmag=1 fall=1
meas ac boost_yp_phase_deg find tph when tmag=1 fall=1
let boost_pm_yp_deg = 180 + boost_yp_phase_deg
let boost_pm_yp_deg = boost_pm_yp_deg - 360*floor((boost_pm_yp_deg + 180)/360)

alter vgyn acmag = 1
ac dec 40 10k 10g
let vr = v(gyn)
let vf = v(gyngate)
alter vgyn acmag = 0
alter igyn acmag = 1
ac dec 40 10k 10g
alter igyn acmag = 0
let iy = -i(vgyn)
let tv = -ac9.vr/ac9.vf
let ti = -iy/(iy + 1)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let boost_yn_crossover_hz = 0
let boost_yn_phase_deg = -180
meas ac boost_yn_crossover_hz when tmag=1 fall=1
meas ac boost_yn_phase_deg find tph when tmag=1 fall=1
let boost_pm_yn_deg = 180 + boost_yn_phase_deg
let boost_pm_yn_deg = boost_pm_yn_deg - 360*floor((boost_pm_yn_deg + 180)/360)

* common-mode loop, P2
alter vcmc acmag = 1
ac dec 40 10k 10g
let vr = v(cmc)
let vf = v(cmcgate)
alter vcmc acmag = 0
alter icmc acmag = 1
ac dec 40 10k 10g
alter icmc acmag = 0
let iy = -i(vcmc)
let tv = -ac11.vr/ac11.vf
let ti = -iy/(iy + 1)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let cm_p2_crossover_hz = 0
let cm_p2_phase_deg = -180
meas ac cm_p2_crossover_hz when tmag=1 fall=1
meas ac cm_p2_phase_deg find tph when tmag=1 fall=1
let cm_pm_p2_deg = 180 + cm_p2_phase_deg
let cm_pm_p2_deg = cm_pm_p2_deg - 360*floor((cm_pm_p2_deg + 180)/360)

* common-mode loop, P1
alter vph1 dc = $&vddc
alter vph1b dc = 0
alter vph1e dc = $&vddc
alter vph1eb dc = 0
alter vph2 dc = 0
alter vph2b dc = $&vddc
alter vez dc = 0
alter vezb dc = $&vddc
alter vcmc acmag = 1
ac dec 40 10k 10g
let vr = v(cmc)
let vf = v(cmcgate)
alter vcmc acmag = 0
alter icmc acmag = 1
ac dec 40 10k 10g
alter icmc acmag = 0
let iy = -i(vcmc)
let tv = -ac13.vr/ac13.vf
let ti = -iy/(iy + 1)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let cm_p1_crossover_hz = 0
let cm_p1_phase_deg = -180
meas ac cm_p1_crossover_hz when tmag=1 fall=1
meas ac cm_p1_phase_deg find tph when tmag=1 fall=1
let cm_pm_p1_deg = 180 + cm_p1_phase_deg
let cm_pm_p1_deg = cm_pm_p1_deg - 360*floor((cm_pm_p1_deg + 180)/360)

* summary, each result read from the plot that made it
let pm_deg = ac2.pm_deg
let boost_pm_xp_deg = ac4.boost_pm_xp_deg
let boost_pm_xn_deg = ac6.boost_pm_xn_deg
let boost_pm_yp_deg = ac8.boost_pm_yp_deg
let boost_pm_yn_deg = ac10.boost_pm_yn_deg
let cm_pm_p2_deg = ac12.cm_pm_p2_deg
let cm_pm_deg = cm_pm_p1_deg
if cm_pm_p2_deg < cm_pm_deg
  let cm_pm_deg = cm_pm_p2_deg
end
let boost_pm_deg = boost_pm_xp_deg
if boost_pm_xn_deg < boost_pm_deg
  let boost_pm_deg = boost_pm_xn_deg
end
if boost_pm_yp_deg < boost_pm_deg
  let boost_pm_deg = boost_pm_yp_deg
end
if boost_pm_yn_deg < boost_pm_deg
  let boost_pm_deg = boost_pm_yn_deg
end
echo "pm_deg = $&pm_deg"
echo "cm_pm_p1_deg = $&cm_pm_p1_deg"
echo "cm_pm_p2_deg = $&cm_pm_p2_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "boost_pm_xp_deg = $&boost_pm_xp_deg"
echo "boost_pm_xn_deg = $&boost_pm_xn_deg"
echo "boost_pm_yp_deg = $&boost_pm_yp_deg"
echo "boost_pm_yn_deg = $&boost_pm_yn_deg"
echo "boost_pm_deg = $&boost_pm_deg"
.endc

.end
