gadres probe: the residue bench with the OTA's internal nodes and branch currents written out

* A copy of benches/residue.sp (inputs, clocks, next stage and read times alike) for
* benches/probe/run.py, which fills in the header, the cells and the saves of the OTA core's
* branch currents. Changes to the residue bench's stimulus belong here too.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/design/gadres.spice
.include $ROOT/benches/nextstage.spice

.param fs=20e6
* read at 0.8 of the half period
.param tamp={0.4/fs}
* bias current at 1 uA per MS/s
.param ibias={fs*1e-12}
.param per={1/fs} half={per/2}
.param vcm={vdd/2}
.param warm=8 inputs=13

* supply and references, all from 0 V
VSUP vdd 0 pwl(0 0 20n {vdd})
VCMS vcms 0 pwl(0 0 20n {vcm})
VREFPS vrefps 0 pwl(0 0 20n {vcm+0.2})
VREFNS vrefns 0 pwl(0 0 20n {vcm-0.2})
RCM vcms vcmpin 10
RREFP vrefps vrefp 10
RREFN vrefns vrefn 10

* bias current, 1 Mohm beside the source
IBIAS vdd ibias {ibias}
RBIAS vdd ibias 1meg

* clocks, 0.2 ns edges through 50 ohm
VP1 p1s 0 pulse(0 {vdd} 0 0.2n 0.2n {half-1.7n} {per})
VP1E p1es 0 pulse(0 {vdd} 0 0.2n 0.2n {half-2.2n} {per})
VP2 p2s 0 pulse(0 {vdd} {half-0.1n} 0.2n 0.2n {half-1.7n} {per})
RP1 p1s p1 50
RP1E p1es p1e 50
RP2 p2s p2 50

* input: a new value in every P2, full-scale jumps both ways first
VDIFF vd 0 pwl(0 0 {(warm-1)*per+half+1n} 0 {(warm-1)*per+half+1.2n} 0.4
+ {(warm+0)*per+half+1n} 0.4 {(warm+0)*per+half+1.2n} -0.4 {(warm+1)*per+half+1n} -0.4
+ {(warm+1)*per+half+1.2n} 0.4 {(warm+2)*per+half+1n} 0.4 {(warm+2)*per+half+1.2n} -0.3
+ {(warm+3)*per+half+1n} -0.3 {(warm+3)*per+half+1.2n} 0.3 {(warm+4)*per+half+1n} 0.3
+ {(warm+4)*per+half+1.2n} -0.15 {(warm+5)*per+half+1n} -0.15 {(warm+5)*per+half+1.2n} 0.15
+ {(warm+6)*per+half+1n} 0.15 {(warm+6)*per+half+1.2n} -0.105 {(warm+7)*per+half+1n} -0.105
+ {(warm+7)*per+half+1.2n} 0.105 {(warm+8)*per+half+1n} 0.105 {(warm+8)*per+half+1.2n} -0.095
+ {(warm+9)*per+half+1n} -0.095 {(warm+9)*per+half+1.2n} 0.095 {(warm+10)*per+half+1n} 0.095
+ {(warm+10)*per+half+1.2n} 0.0 {(warm+11)*per+half+1n} 0.0 {(warm+11)*per+half+1.2n} -0.4)
BINP vinps 0 v = v(vcms) + v(vd)/2
BINN vinns 0 v = v(vcms) - v(vd)/2
RINP vinps vinp 50
RINN vinns vinn 50

XDUT vinp vinn voutp voutn vrefp vrefn vcmpin ibias p1 p1e p2 dh dl vdd 0 gadres

* next stage: its capacitors arrive holding our previous residue
VLEV levd 0 pwl(0 0 {(warm+1)*per+1n} 0 {(warm+1)*per+1.2n} 0.4 {(warm+2)*per+1n} 0.4
+ {(warm+2)*per+1.2n} -0.4 {(warm+3)*per+1n} -0.4 {(warm+3)*per+1.2n} 0.4
+ {(warm+4)*per+1n} 0.4 {(warm+4)*per+1.2n} -0.2 {(warm+5)*per+1n} -0.2
+ {(warm+5)*per+1.2n} 0.2 {(warm+6)*per+1n} 0.2 {(warm+6)*per+1.2n} 0.1 {(warm+7)*per+1n} 0.1
+ {(warm+7)*per+1.2n} -0.1 {(warm+8)*per+1n} -0.1 {(warm+8)*per+1.2n} 0.19
+ {(warm+9)*per+1n} 0.19 {(warm+9)*per+1.2n} -0.19 {(warm+11)*per+1n} -0.19
+ {(warm+11)*per+1.2n} 0.19 {(warm+12)*per+1n} 0.19 {(warm+12)*per+1.2n} 0.0)
BLEVP levp 0 v = v(vcms) + v(levd)/2
BLEVN levn 0 v = v(vcms) - v(levd)/2
VCMI2 vcmi2 0 pwl(0 0 20n {0.3*vdd})
XNEXTCLK p2 samp sampb vdd 0 nextstage_clock
VHOLD hold 0 pulse(0 {vdd} 0 0.2n 0.2n {half-1.7n} {per})
VHOLDB holdb 0 pulse({vdd} 0 0 0.2n 0.2n {half-1.7n} {per})
XNEXT voutp voutn vcmi2 levp levn samp sampb hold holdb vdd 0 nextstage

* experiment, no part of the stage: with --at clamp=1, benches/probe/run.py takes the "*clamp "
* off these lines, and 20 ohm hold the outputs together from P1E falling until PH2 closes the
* loop, so that the output leaves the non-overlap at zero. The conductance fades out as PH2 rises,
* since a hard switch stopped the run at tt with too small a time step.
*clamp VCLW clampw 0 pulse(0 1 {half-2n} 0.1n 0.1n 3.5n {per})
*clamp BCLAMP voutp voutn i = 0.05 * v(clampw) * max(0, 1 - v(xdut.ph2)/{vdd}) * (v(voutp) - v(voutn))

.csparam perv={per}
.csparam halfv={half}
.csparam tampv={tamp}
.csparam vddv={vdd}
.csparam vcmv={vcm}
.csparam fsv={fs}
.csparam ibiasv={ibias}
.csparam ncyc={warm+inputs}
.csparam first={warm}

* the residue bench's own nodes, then the stage inside: summing nodes, the OTA's tail, folding
* and cascode-gate nodes, CMFB and bias lines, the clocks of P2 and the sub-DAC, the bottom
* plates of Cs and Cf and of the next stage's P side
.save v(voutp) v(voutn) v(p2) v(dh) v(dl) v(vd) v(vrefp) v(vrefn) v(vcmpin) v(levd)
.save v(xdut.topp) v(xdut.topn) v(xdut.xota.tail) v(xdut.xp) v(xdut.xn) v(xdut.yp) v(xdut.yn)
.save v(xdut.gxp) v(xdut.gxn) v(xdut.gyp) v(xdut.gyn) v(xdut.cmc) v(xdut.vcmi) v(xdut.vcmref)
.save v(xdut.vbp) v(xdut.vbn) v(xdut.vx) v(xdut.vy) v(xdut.ph2) v(xdut.eh) v(xdut.ez) v(xdut.el)
.save v(xdut.xsampler.bsp) v(xdut.xsampler.bsn) v(xdut.xsampler.bfp) v(xdut.xsampler.bfn)
.save v(xnext.bsp) v(xnext.bsn)
* BRANCH SAVES

.control
set num_threads=1
let tstop = ncyc*perv

* the residue bench's options and steps, so that the probe reads the same residue
option reltol=1e-3
tran 50p $&tstop 0 0.2n uic

* samples, as the residue bench writes them
echo "gadres residue samples" > residue_samples.txt
echo "vdd $&vddv fs $&fsv tamp $&tampv" >> residue_samples.txt
let k = first
while k < ncyc
  let tin = k*perv + 10n
  let tread = k*perv + halfv + tampv
  let vin = 1e9
  let vop = 1e9
  let von = 1e9
  let vdh = 1e9
  let vdl = 1e9
  let vrp = 1e9
  let vrn = 1e9
  meas tran vin find v(vd) at=$&tin
  meas tran vop find v(voutp) at=$&tread
  meas tran von find v(voutn) at=$&tread
  meas tran vdh find v(dh) at=$&tread
  meas tran vdl find v(dl) at=$&tread
  meas tran vrp find v(vrefp) at=$&tread
  meas tran vrn find v(vrefn) at=$&tread
  let vout = vop - von
  let vref = vrp - vrn
  echo "cycle $&k vin $&vin vout $&vout dh $&vdh dl $&vdl vref $&vref" >> residue_samples.txt
  let k = k + 1
end

* waveforms for benches/probe/analyse.py
echo "gadres probe" > probe_settings.txt
echo "vdd $&vddv vcm $&vcmv fs $&fsv tamp $&tampv ibias $&ibiasv" >> probe_settings.txt
set wr_singlescale
set wr_vecnames
wrdata probe_wave.txt v(voutp) v(voutn) v(p2) v(vd) v(levd) v(vrefp) v(vrefn) v(vcmpin)
+ v(xdut.topp) v(xdut.topn) v(xdut.xota.tail) v(xdut.xp) v(xdut.xn) v(xdut.yp) v(xdut.yn)
+ v(xdut.gxp) v(xdut.gxn) v(xdut.gyp) v(xdut.gyn) v(xdut.cmc) v(xdut.vcmi) v(xdut.vcmref)
+ v(xdut.vbp) v(xdut.vbn) v(xdut.vx) v(xdut.vy) v(xdut.ph2) v(xdut.eh) v(xdut.ez) v(xdut.el)
+ v(xdut.xsampler.bsp) v(xdut.xsampler.bsn) v(xdut.xsampler.bfp) v(xdut.xsampler.bfn)
+ v(xnext.bsp) v(xnext.bsn)

* branch currents of the OTA core, each the sum of its devices' channel currents, into
* probe_branches.txt
* BRANCH SUMS
.endc
.end
