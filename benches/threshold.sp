gadres threshold bench: comparator thresholds inside the stage

.include design/gadres.spice
.include benches/nextstage.spice

.csparam supply={vdd}
.param ibias=20u

* supply, references and bias
VSUP vdd 0 {vdd}
VCMS vcms 0 {vdd/2}
RCM vcms vcm 10
VREFPS vrefps 0 {vdd/2 + 0.2}
RREFP vrefps vrefp 10
VREFNS vrefns 0 {vdd/2 - 0.2}
RREFN vrefns vrefn 10
IBIAS vdd ibias {ibias}
RBIAS vdd ibias 1meg

* input, stepped in the amplify phase by the search
VINPS vinps 0 pulse({vdd/2} {vdd/2} 1 0.2n 0.2n 1 2)
RINP vinps vinp 50
VINNS vinns 0 pulse({vdd/2} {vdd/2} 1 0.2n 0.2n 1 2)
RINN vinns vinn 50

* clocks at 20 MS/s, 0.2 ns edges through 50 ohm, starting in the sampling phase
* P1E falls 23 ns into each cycle and strobes both comparators.
VP1 p1s 0 pulse({vdd} 0 23.5n 0.2n 0.2n 26.3n 50n)
VP1E p1es 0 pulse({vdd} 0 23n 0.2n 0.2n 26.8n 50n)
VP2 p2s 0 pulse(0 {vdd} 24.9n 0.2n 0.2n 23.3n 50n)
RP1 p1s p1 50
RP1E p1es p1e 50
RP2 p2s p2 50

XDUT vinp vinn voutp voutn vrefp vrefn vcm ibias p1 p1e p2 dh dl vdd 0 gadres

* next stage, holding mid-scale levels while we sample
VCMI2 vcmi2 0 {0.3*vdd}
XNEXTCLK p2 samp sampb vdd 0 nextstage_clock
VHOLD hold 0 pulse({vdd} 0 23.5n 0.2n 0.2n 26.3n 50n)
VHOLDB holdb 0 pulse(0 {vdd} 23.5n 0.2n 0.2n 26.3n 50n)
XNEXT voutp voutn vcmi2 vcms vcms samp sampb hold holdb vdd 0 nextstage

* DC path for CMC, which only the sense capacitors hold in the sampling phase
* 1 Mohm behind 1 MH settles the operating point and is open over the whole run.
.subckt dcpath node level
R1 node middle 1meg
L1 middle level 1meg
.ends dcpath
ECMC cmcs 0 value={v(xdut.vcmref) + (v(voutp) + v(voutn))/2 - v(vcm)}
XDCCMC xdut.cmc cmcs dcpath

.control
set num_threads=1
save v(dh) v(dl)
let half = $&supply/2
let period = 50n

* Every strobe and reset kicks the high-ohmic taps, which take several cycles to settle, so the
* search runs as one long conversion with a new input each cycle. The input steps 29 ns into a
* cycle, in the amplify phase, and its decision is read 28 ns into the next cycle. Three cycles at
* zero input bring the taps close to their periodic state, and the last of them is the first step
* of both searches. Each threshold is searched over its nominal +-100 mV with nine halvings, to
* 0.4 mV, on the same grid as a search over +-0.4 V.
let warm = 3
let steps = 9
let cycles = warm + 2*steps
let tstop = (cycles - 1)*period + 28n
let lower = vector(2)
let upper = vector(2)
let lower[0] = 0
let upper[0] = 0.2
let lower[1] = -0.2
let upper[1] = 0
let bottom = lower
let top = upper
let level = 0
let trial = warm
let read_time = (warm - 1)*period + 28n
let misses = 0

* reltol 1e-3 halves the run time and moved neither threshold at tt
* The first step is 20 ps. With 100 ps the first time point failed to converge at ff_cold and in
* two of the 30 mismatch samples (timestep too small at 1 ps), though nothing switches there yet.
option reltol=1e-3
stop when time > $&read_time
tran 0.02n $&tstop 0 1n

while trial <= cycles
  let last = length(time) - 1
  if abs(time[last] - read_time) > 1n
    let misses = misses + 1
  end
  let high_decision = v(dh)[last]
  let low_decision = v(dl)[last]

  * update the bracket under test, both after the warm-up
  if trial eq warm
    let which = 2
  else
    let which = floor((trial - warm - 1)/steps)
  end
  if which ne 1
    if high_decision > half
      let top[0] = level
    else
      let bottom[0] = level
    end
  end
  if which ne 0
    if low_decision > half
      let top[1] = level
    else
      let bottom[1] = level
    end
  end

  * next input, then run to the next decision
  if trial < cycles
    let which = floor((trial - warm)/steps)
    let old_plus = half + level/2
    let old_minus = half - level/2
    let level = (bottom[which] + top[which])/2
    let plus = half + level/2
    let minus = half - level/2
    let change = time[last] + 1n
    alter @vinps[pulse] = [ $&old_plus $&plus $&change 0.2n 0.2n 1 2 ]
    alter @vinns[pulse] = [ $&old_minus $&minus $&change 0.2n 0.2n 1 2 ]
    delete all
    let read_time = trial*period + 28n
    if trial < cycles - 1
      stop when time > $&read_time
    end
    resume
  end
  let trial = trial + 1
end

* no figures if any decision was read at the wrong time
* A search that never left an edge of its bracket has its threshold outside, so it prints no
* figure and its rows fail rather than read the edge as a threshold within the limits.
if misses eq 0
  let high_error_mv = ((bottom[0] + top[0])/2 - 0.1)*1000
  let low_error_mv = ((bottom[1] + top[1])/2 + 0.1)*1000
  if abs(bottom[0] - lower[0]) < 1u or abs(top[0] - upper[0]) < 1u
    echo high threshold outside the search bracket
  else
    echo high_error_mv = $&high_error_mv
  end
  if abs(bottom[1] - lower[1]) < 1u or abs(top[1] - upper[1]) < 1u
    echo low threshold outside the search bracket
  else
    echo low_error_mv = $&low_error_mv
  end
else
  echo decisions read off time: $&misses
end
.endc
.end
