gadres model: differential amplify-phase loop gain

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/nextstage.spice
.include $ROOT/design/wiring.spice

.param ibias=20u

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
Xota gn gp outp outn cmc xp xn yp yn gxp gxn gyp gyn vbp vbn vdd 0 ota_core
Xboost xp xn yp yn gxp gxn gyp gyn vx vy vbb vdd 0 ota_boost
Xcmfb outp outn cmc vcm vcmref ph1 ph1b ph2 ph2b vdd 0 cmfb

* wiring between the blocks, on the sampler's side of the break
Xwsum topp topn 0 wire_summing
Xwout outp outn 0 wire_outputs
Xwboost xp xn yp yn gxp gxn gyp gyn 0 wire_boost

* next stage, sampling in P2
Vnext vcmi2 0 {vdd/2 - 0.15}
Xnext outp outn vcmi2 vcm vcm ph2 ph2b ph1 ph1b vdd 0 nextstage

* loop break, double injection of Middlebrook and Tian
* The voltage sources also carry the closed-loop step: 10 mV differential at 2 ns.
Vdiffp gp topp dc 0 ac 0 pulse(0 5m 2n 10p 10p 1 2)
Idiffp 0 gp dc 0 ac 0
Vdiffn gn topn dc 0 ac 0 180 pulse(0 -5m 2n 10p 10p 1 2)
Idiffn 0 gn dc 0 ac 0 180

* DC paths for floating nodes
* Each top plate goes to the level where the charge left by P1 puts it, so the loop stays closed at
* DC. CMC goes where the settled CMFB leaves it.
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
save topp topn gp gn outp outn vdiffp#branch vdiffn#branch

alter vdiffp acmag = 1
alter vdiffn acmag = 1
ac dec 40 100k 10g
let vr = v(topp) - v(topn)
let vf = v(gp) - v(gn)
let gain = mag((v(outp) - v(outn))/vf)
alter vdiffp acmag = 0
alter vdiffn acmag = 0
alter idiffp acmag = 1
alter idiffn acmag = 1
ac dec 40 100k 10g
let iy = (i(vdiffn) - i(vdiffp))/2
let tv = -ac1.vr/ac1.vf
let ti = -iy/(iy + 1)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)

* loop and OTA gain at 1 MHz, and the crossover
* At 1 MHz both fall as 1/f, far from the DC paths and from the poles above the crossover.
let loop_1mhz = -1
let ota_1mhz = -1
let crossover_hz = -1
let crossover_phase_deg = 0
meas ac loop_1mhz find tmag at=1e6
meas ac ota_1mhz find ac1.gain at=1e6
meas ac crossover_hz when tmag=1 fall=1
meas ac crossover_phase_deg find tph when tmag=1 fall=1
echo "figure loop_1mhz = $&loop_1mhz"
echo "figure ota_1mhz = $&ota_1mhz"
echo "figure crossover_hz = $&crossover_hz"
echo "figure crossover_phase_deg = $&crossover_phase_deg"

* closed-loop step
* The loop gain rises above its 1/f line towards the crossover, so the settling is slower than the
* crossover suggests. We time the output error through 10% and 1% of the step, counted from the
* step, and take the last crossing of each.
tran 10p 40n 0 50p
let vout = v(outp) - v(outn)
let vbefore = 1e9
let vafter = 1e9
meas tran vbefore find vout at=1.9n
meas tran vafter find vout at=39.9n
let verr = abs(vout - vafter)/abs(vafter - vbefore)
let step_10pct_s = -1
let step_1pct_s = -1
meas tran step_10pct_s when verr=0.1 fall=last
meas tran step_1pct_s when verr=0.01 fall=last
let step_10pct_s = step_10pct_s - 2n
let step_1pct_s = step_1pct_s - 2n
if abs(vafter - vbefore) > 1
  let step_10pct_s = -1
end
echo "figure step_10pct_s = $&step_10pct_s"
echo "figure step_1pct_s = $&step_1pct_s"
.endc
.end
