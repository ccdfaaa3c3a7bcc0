* gadres sub-ADC comparator thresholds and decision time

.csparam supply={vdd}

* supply and references
VDD vdd 0 {vdd}
VREFP refp_source 0 {vdd/2 + 0.2}
RREFP refp_source vrefp 10
VREFN refn_source 0 {vdd/2 - 0.2}
RREFN refn_source vrefn 10

* input
* Each side steps from VCM to VCM +/- vd/2 at 2 ns. The control loop alters the step height.
VINP inp_source 0 pulse({vdd/2} {vdd/2} 2n 0.2n 0.2n 1 2)
RINP inp_source vinp 50
VINN inn_source 0 pulse({vdd/2} {vdd/2} 2n 0.2n 0.2n 1 2)
RINN inn_source vinn 50

* strobe and clear at 20 MS/s, as the logic makes them
* STROBE rises and CLEAR falls at 23 ns, where P1E falls. STROBE falls again at 25 ns, where P2
* rises, so a comparator must decide within that window.
VSTROBE strobe_source 0 pulse(0 {vdd} 23n 0.2n 0.2n 1.8n 50n)
RSTROBE strobe_source strobe 50
VCLEAR clear_source 0 pulse({vdd} 0 23n 0.2n 0.2n 26.8n 50n)
RCLEAR clear_source clear 50

XDUT vinp vinn vrefp vrefn strobe clear dh dhb dl dlb vdd 0 subadc

* the logic's input inverter on each of DH and DL (1 um / 2 um), estimated; DHB and DLB load
* nothing outside the sub-ADC
CDH dh 0 6f
CDL dl 0 6f

.control
set num_threads=1
save v(strobe) v(dh) v(dhb) v(dl) v(dlb)
let half = $&supply/2
let high_decision = 0
let decision_ns = 0

* Binary search of each threshold over the whole input range, +/-0.4 V, to 0.4 mV, so that a
* comparator far off its nominal still shows where it trips. Each trial is one clock cycle from a
* fresh operating point, read at 30 ns, 7 ns after the strobe.
let found = vector(2)
let which = 0
while which < 2
  let low = -0.4
  let high = 0.4
  let step = 0
  while step < 11
    let trial = (low + high)/2
    let plus = half + trial/2
    let minus = half - trial/2
    alter @vinp[pulse] = [ $&half $&plus 2n 0.2n 0.2n 1 2 ]
    alter @vinn[pulse] = [ $&half $&minus 2n 0.2n 0.2n 1 2 ]
    tran 0.1n 30n
    let last = length(time) - 1
    if which eq 0
      let decided = v(dh)[last]
    else
      let decided = v(dl)[last]
    end
    if decided > half
      let high = trial
    else
      let low = trial
    end
    destroy all
    let step = step + 1
  end
  let found[which] = (low + high)/2
  let which = which + 1
end
let high_error_mv = (found[0] - 0.1)*1000
let low_error_mv = (found[1] + 0.1)*1000

* decision time at 5 mV of overdrive past each measured threshold
let plus = half + (found[0] + 0.005)/2
let minus = half - (found[0] + 0.005)/2
alter @vinp[pulse] = [ $&half $&plus 2n 0.2n 0.2n 1 2 ]
alter @vinn[pulse] = [ $&half $&minus 2n 0.2n 0.2n 1 2 ]
tran 20p 30n
meas tran strobe_to_dh trig v(strobe) val=$&half rise=1 targ v(dh) val=$&half rise=1
let high_decision = strobe_to_dh
destroy all
let plus = half + (found[1] - 0.005)/2
let minus = half - (found[1] - 0.005)/2
alter @vinp[pulse] = [ $&half $&plus 2n 0.2n 0.2n 1 2 ]
alter @vinn[pulse] = [ $&half $&minus 2n 0.2n 0.2n 1 2 ]
tran 20p 30n
meas tran strobe_to_dlb trig v(strobe) val=$&half rise=1 targ v(dlb) val=$&half rise=1
let decision_ns = 1e9*high_decision
if strobe_to_dlb > high_decision
  let decision_ns = 1e9*strobe_to_dlb
end

echo high_error_mv = $&high_error_mv
echo low_error_mv = $&low_error_mv
echo decision_ns = $&decision_ns
.endc
