gadres settling bench: time to settle to 0.073% of a full-scale step, at a given bias

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/design/gadres.spice
.include $ROOT/benches/nextstage.spice

.param ibias=20u
.param per=80n half={per/2}
.param vcm={vdd/2}
.param warm=8 steps=4

* supply and references, all from 0 V
VSUP vdd 0 pwl(0 0 20n {vdd})
VCMS vcms 0 pwl(0 0 20n {vcm})
VREFPS vrefps 0 pwl(0 0 20n {vcm+0.2})
VREFNS vrefns 0 pwl(0 0 20n {vcm-0.2})
RCM vcms vcmpin 10
RREFP vrefps vrefp 10
RREFN vrefns vrefn 10

* swept bias current, 1 Mohm beside the source
IBIAS vdd ibias {ibias}
RBIAS vdd ibias 1meg

* clocks at 12.5 MS/s, so that a 38 ns amplify phase holds the settled value
VP1 p1s 0 pulse(0 {vdd} 0 0.2n 0.2n {half-1.7n} {per})
VP1E p1es 0 pulse(0 {vdd} 0 0.2n 0.2n {half-2.2n} {per})
VP2 p2s 0 pulse(0 {vdd} {half-0.1n} 0.2n 0.2n {half-1.7n} {per})
RP1 p1s p1 50
RP1E p1es p1e 50
RP2 p2s p2 50

* input: zero while the stage wakes, then +-0.4 V in turn, so the residue steps from zero to +-0.4 V
VDIFF vd 0 pwl(0 0 {(warm-1)*per+half+1n} 0 {(warm-1)*per+half+1.2n} 0.4
+ {(warm+0)*per+half+1n} 0.4 {(warm+0)*per+half+1.2n} -0.4 {(warm+1)*per+half+1n} -0.4
+ {(warm+1)*per+half+1.2n} 0.4 {(warm+2)*per+half+1n} 0.4 {(warm+2)*per+half+1.2n} -0.4)
BINP vinps 0 v = v(vcms) + v(vd)/2
BINN vinns 0 v = v(vcms) - v(vd)/2
RINP vinps vinp 50
RINN vinns vinn 50

XDUT vinp vinn voutp voutn vrefp vrefn vcmpin ibias p1 p1e p2 dh dl vdd 0 gadres

* next stage, its capacitors arriving empty (at its own mid level)
VCMI2 vcmi2 0 pwl(0 0 20n {0.3*vdd})
XNEXTCLK p2 samp sampb vdd 0 nextstage_clock
VHOLD hold 0 pulse(0 {vdd} 0 0.2n 0.2n {half-1.7n} {per})
VHOLDB holdb 0 pulse({vdd} 0 0 0.2n 0.2n {half-1.7n} {per})
XNEXT voutp voutn vcmi2 vcms vcms samp sampb hold holdb vdd 0 nextstage

BDIFF vout 0 v = v(voutp) - v(voutn)

.csparam perv={per}
.csparam halfv={half}
.csparam ncyc={warm+steps}
.csparam first={warm}

.save v(vout) v(p2) v(xdut.ph2)

.control
set num_threads=1
let tstop = ncyc*perv
option reltol=1e-3
tran 50p $&tstop 0 0.2n uic

* waveform for benches/sweep/run.py
set wr_singlescale
set wr_vecnames
set numdgt=9
wrdata settling_wave.txt v(vout) v(p2) v(xdut.ph2)

* The step runs from the shorted output of P1, read 2 ns before P2 rises, to the settled value,
* read 1.5 ns before P2 falls. The settling time is the last time that the output lies outside
* 0.073% of the step around the settled value, counted from P2 rising. The last time point outside
* the band tells which edge of the band was crossed last, and a measure then finds that crossing.
let fraction = 7.3e-4
let worst = -1
let largest = 0
let misses = 0
let index = vector(length(time))
let k = first
while k < ncyc
  let trise = k*perv + halfv
  let tbefore = trise - 2n
  let tend = (k + 1)*perv - 3.1n
  let vstart = 1e9
  let vfinal = 1e9
  meas tran vstart find v(vout) at=$&tbefore
  meas tran vfinal find v(vout) at=$&tend
  let step = abs(vfinal - vstart)
  let band = fraction*step
  let outside = (abs(v(vout) - vfinal) gt band) * (time ge trise) * (time le tend)
  let last = vecmax(outside*index)
  let settle = 1e9
  if last > 0
    let edge = vfinal - band
    if v(vout)[last] gt vfinal
      let edge = vfinal + band
    end
    let tcross = -1
    meas tran tcross when v(vout)=$&edge cross=last from=$&trise to=$&tend
    let settle = 1e9*(tcross - trise)
  end
  if abs(vfinal) > 10
    let misses = misses + 1
  end
  if settle < 0
    let misses = misses + 1
  end
  if settle > 100
    let misses = misses + 1
  end
  echo "step $&k from $&vstart to $&vfinal settles in $&settle ns"
  if settle > worst
    let worst = settle
  end
  if step > largest
    let largest = step
  end
  let k = k + 1
end

* no figures if a step was not found
if misses eq 0
  echo "figure settle_ns = $&worst"
  echo "figure step_v = $&largest"
else
  echo "settling not measured in $&misses steps"
end
.endc
.end
