gadres tracking bench: charge on Cs and Cf after a full-scale input jump in P1

* The charge is read as v(top) - (v(Cs bottom) + v(Cf bottom))/2 a side, the input that the
* stage will amplify. Both capacitors start at the opposite full scale, so the whole tracking
* path (source, input gate, capacitor, top-plate gate, VCMI) is in the time constant.

.param vdd=1.2
.param ibias=20u
.param jump=0.8

.include $ROOT/design/wiring.spice

VSUP vdd 0 {vdd}
IBIAS vdd ibias {ibias}
RBIAS vdd ibias 1meg
VCMS vcms 0 {vdd/2}
RCM vcms vcm 10
VREFPS vrefps 0 {vdd/2+0.2}
RREFP vrefps vrefp 10
VREFNS vrefns 0 {vdd/2-0.2}
RREFN vrefns vrefn 10

* input jumps from +FS to -FS at 1 ns, through 50 ohm
VINPS vinps 0 pwl(0 {vdd/2+jump/4} 1n {vdd/2+jump/4} 1.2n {vdd/2-jump/4})
VINNS vinns 0 pwl(0 {vdd/2-jump/4} 1n {vdd/2-jump/4} 1.2n {vdd/2+jump/4})
RINP vinps vinp 50
RINN vinns vinn 50

* control lines in P1, driven as the logic drives them
VPH1 ph1s 0 {vdd}
VPH1B ph1bs 0 0
RPH1 ph1s ph1 50
RPH1B ph1bs ph1b 50
VPH1E ph1e 0 {vdd}
VPH1EB ph1eb 0 0
VPH2 ph2 0 0
VPH2B ph2b 0 {vdd}
VEH eh 0 0
VEHB ehb 0 {vdd}
VEZ ez 0 0
VEZB ezb 0 {vdd}
VEL el 0 0
VELB elb 0 {vdd}

XBIAS ibias vbp vbn vx vy vbb vcmi vcmref vdd 0 bias
XSAMPLER vinp vinn topp topn outp outn vcmi vrefp vrefn vcm ph1 ph1b ph1e ph1eb ph2 ph2b
+ ph1 ph1b eh ehb ez ezb el elb vdd 0 sampler
* OTA input gates, estimated, and the summing-node wiring up to them
CGP topp 0 0.11p
CGN topn 0 0.11p
XWSUM topp topn 0 wire_summing
ROUT outp vcm 1meg
ROUN outn vcm 1meg

BCHARGE charge 0 v = v(topp) - (v(xsampler.bsp) + v(xsampler.bfp))/2
+ - v(topn) + (v(xsampler.bsn) + v(xsampler.bfn))/2

.csparam jumpv={jump}

.control
set num_threads=1
save v(charge)
tran 10p 24n
let target = jumpv/2
let excess = abs(v(charge) - target)
let tau_level = jumpv*exp(-1)
meas tran tau_end when excess=$&tau_level fall=1
let tau_ns = 1e9*(tau_end - 1.1n)
meas tran residual find excess at=23n
let track_error_pct = 100*residual/jumpv
echo "tau_ns = $&tau_ns"
echo "track_error_pct = $&track_error_pct"
.endc
.end
