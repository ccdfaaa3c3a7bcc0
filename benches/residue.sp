gadres residue bench: whole stage from a supply ramp, inputs across full scale

.param fs=20e6
* read at 0.8 of the half period
.param tamp={0.4/fs}
* bias current at 1 uA per MS/s
.param ibias={fs*1e-12}
.param per={1/fs} half={per/2}
.param vcm={vdd/2}
.param warm=8 inputs=13

.include design/gadres.spice
.include benches/nextstage.spice

* supply and references, all from 0 V
* The first eight cycles are the wake-up time of the CMFB refresh and are not judged.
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

* next stage: its capacitors arrive holding our previous residue, its switches driven as ours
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

.csparam perv={per}
.csparam halfv={half}
.csparam tampv={tamp}
.csparam vddv={vdd}
.csparam halfvdd={vdd/2}
.csparam fsv={fs}
.csparam ibiasv={ibias}
.csparam ncyc={warm+inputs}
.csparam first={warm}

.save v(voutp) v(voutn) v(p2) v(dh) v(dl) v(vd) v(vrefp) v(vrefn) v(vcmpin) v(ibias) i(vsup) i(vrefps) i(vrefns) i(vcms)
.save v(xdut.ph1e) v(xdut.strobe) v(xdut.ph2) v(samp)

.control
set num_threads=1
let tstop = ncyc*perv

* reltol 1e-3 and 0.2 ns steps take 55% of the time of 1e-4 and 0.1 ns, and moved no residue by
* more than 8 uV at tt or ss_hot
option reltol=1e-3
tran 50p $&tstop 0 0.2n uic

* output waveform for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata residue_wave.txt v(voutp) v(voutn) v(p2)

* samples for the residue error, written for the post script
echo "gadres residue samples" > residue_samples.txt
echo "vdd $&vddv fs $&fsv tamp $&tampv" >> residue_samples.txt
let excursion_mv = 0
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

  * output where PH2 closes the loop, the far end of the non-overlap
  let tclose = -1
  let vclosep = 1e9
  let vclosen = 0
  meas tran tclose when v(xdut.ph2)=$&halfvdd rise=1 td=$&tin
  if tclose > tin
    meas tran vclosep find v(voutp) at=$&tclose
    meas tran vclosen find v(voutn) at=$&tclose
  end
  let vclose = vclosep - vclosen
  if abs(vclose) > 10
    let excursion_mv = 1e9
  end
  if 1e3*abs(vclose) > excursion_mv
    let excursion_mv = 1e3*abs(vclose)
  end
  echo "cycle $&k vin $&vin vout $&vout dh $&vdh dl $&vdl vref $&vref" >> residue_samples.txt
  let k = k + 1
end

* strobe against the top-plate opening
* The comparators must fire after PH1E has opened the top-plate switches, or their kickback on
* the input is sampled onto Cs and Cf.
let tedge = first*perv + halfv/2
let tsample = -1
let tstrobe = -1
meas tran tsample when v(xdut.ph1e)=$&halfvdd fall=1 td=$&tedge
meas tran tstrobe when v(xdut.strobe)=$&halfvdd rise=1 td=$&tedge
if tsample > tedge
  if tstrobe > tedge
    let strobe_lag_ps = 1e12*(tstrobe - tsample)
    echo "strobe_lag_ps = $&strobe_lag_ps"
  end
end

* next stage's switches against our feedback switches
let tph2 = -1
let tnext = -1
meas tran tph2 when v(xdut.ph2)=$&halfvdd rise=1 td=$&tedge
meas tran tnext when v(samp)=$&halfvdd rise=1 td=$&tedge
if tph2 > tedge
  if tnext > tedge
    let nextstage_lag_ps = 1e12*(tnext - tph2)
    echo "nextstage_lag_ps = $&nextstage_lag_ps"
  end
end
if excursion_mv < 1e6
  echo "excursion_mv = $&excursion_mv"
end

* power from supply, references, VCM and bias, over the measured cycles
let tfrom = first*perv
meas tran isup avg i(vsup) from=$&tfrom to=$&tstop
meas tran irefp avg i(vrefps) from=$&tfrom to=$&tstop
meas tran irefn avg i(vrefns) from=$&tfrom to=$&tstop
meas tran icm avg i(vcms) from=$&tfrom to=$&tstop
meas tran vbias avg v(ibias) from=$&tfrom to=$&tstop
let pmw = -1e3*(vddv*isup + (vddv/2+0.2)*irefp + (vddv/2-0.2)*irefn + (vddv/2)*icm) + 1e3*ibiasv*vbias
echo "power_mw = $&pmw"
.endc
.end
