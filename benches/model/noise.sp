gadres model: input-referred noise of the amplify phase and of the sampled charge

* ngspice has no periodic noise analysis, so the stage is held in each phase in turn.
* The sampled part is the noise of the charge that P1E traps on Cs and Cf, read as
* v(top) - (v(Cs bottom) + v(Cf bottom))/2 a side and integrated over the band.
* The amplify part is the output noise in P2 divided by the stage gain of two.

.param fmin=1k fmax=20g
.param ibias=20u

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/nextstage.spice
.include $ROOT/design/wiring.spice

* supplies and references
VSUP vdd 0 {vdd}
VCMS vcms 0 {vdd/2}
RCM vcms vcm 10
VREFPS vrefps 0 {vdd/2+0.2}
RREFP vrefps vrefp 10
VREFNS vrefns 0 {vdd/2-0.2}
RREFN vrefns vrefn 10
IBIAS vdd ibias {ibias}
RBIAS vdd ibias 1meg
VINPS vinps 0 {vdd/2} ac 0
RINP vinps vinp 50
VINNS vinns 0 {vdd/2}
RINN vinns vinn 50

* control lines, static; P2 with D = 0 first
VPH1 ph1 0 0
VPH1B ph1b 0 {vdd}
VPH1E ph1e 0 0
VPH1EB ph1eb 0 {vdd}
VPH2 ph2 0 {vdd}
VPH2B ph2b 0 0
VEH eh 0 0
VEHB ehb 0 {vdd}
VEZ ez 0 {vdd}
VEZB ezb 0 0
VEL el 0 0
VELB elb 0 {vdd}

* stage around the OTA
XBIAS ibias vbp vbn vx vy vbb vcmi vcmref vdd 0 bias
XSAMPLER vinp vinn topp topn outp outn vcmi vrefp vrefn vcm ph1 ph1b ph1e ph1eb ph2 ph2b
+ ph1 ph1b eh ehb ez ezb el elb vdd 0 sampler
XOTA topn topp outp outn cmc xp xn yp yn gxp gxn gyp gyn vbp vbn vdd 0 ota_core
XBOOST xp xn yp yn gxp gxn gyp gyn vx vy vbb vdd 0 ota_boost
XCMFB outp outn cmc vcm vcmref ph1 ph1b ph2 ph2b vdd 0 cmfb

* wiring between the blocks
XWSUM topp topn 0 wire_summing
XWOUT outp outn 0 wire_outputs
XWBOOST xp xn yp yn gxp gxn gyp gyn 0 wire_boost

* next stage, sampling in P2
VCMI2 vcmi2 0 {0.3*vdd}
XNEXT outp outn vcmi2 vcm vcm ph2 ph2b ph1 ph1b vdd 0 nextstage

* DC paths for floating nodes
* Each top plate goes to the level where the charge left by P1 puts it,
* VCMI - VCM + (VBS + VBF)/2 with Cs = Cf, so the amplifier stays in closed loop at DC and
* an offset cannot rail the outputs. CMC goes where the settled CMFB leaves it.
* Each path is a noiseless 1 Mohm behind 1 MH, so the operating point settles and the path
* is open above about 1 Hz. Plain 1e12 ohm let the operating point fail to a transient one.
.subckt dcpath node level
R1 node middle 1meg noisy=0
L1 middle level 1meg
.ends dcpath
ETOPP toppl 0 value={v(vcmi) - v(vcm) + (v(xsampler.bsp) + v(xsampler.bfp))/2}
ETOPN topnl 0 value={v(vcmi) - v(vcm) + (v(xsampler.bsn) + v(xsampler.bfn))/2}
ECMC cmcs 0 value={v(vcmref) + (v(outp) + v(outn))/2 - v(vcm)}
XDCTOPP topp toppl dcpath
XDCTOPN topn topnl dcpath
XDCCMC cmc cmcs dcpath
XDCRCP xcmfb.rcp cmcs dcpath
XDCRCN xcmfb.rcn cmcs dcpath

* charge on Cs and Cf, as an input voltage
BCHARGE charge 0 v = v(topp) - (v(xsampler.bsp) + v(xsampler.bfp))/2
+ - v(topn) + (v(xsampler.bsn) + v(xsampler.bfn))/2

.csparam fminv={fmin}
.csparam fmaxv={fmax}
.csparam vddv={vdd}

.control
set num_threads=1
option noopiter

* amplify phase
noise v(outp,outn) vinps dec 20 $&fminv $&fmaxv
setplot noise2
let amplify_uvrms = 1e6*onoise_total/2
set amplify = "$&amplify_uvrms"
echo "figure amplify_uvrms = $amplify"

* sampling phase
alter vph1 dc = $&vddv
alter vph1b dc = 0
alter vph1e dc = $&vddv
alter vph1eb dc = 0
alter vph2 dc = 0
alter vph2b dc = $&vddv
alter vez dc = 0
alter vezb dc = $&vddv
noise v(charge) vinps dec 20 $&fminv $&fmaxv
setplot noise4
let sampled_uvrms = 1e6*onoise_total
echo "figure sampled_uvrms = $&sampled_uvrms"

let input_uvrms = sqrt($amplify^2 + sampled_uvrms^2)
echo "figure input_uvrms = $&input_uvrms"

.endc
.end
