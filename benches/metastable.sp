gadres metastable bench: sub-DAC selection when a comparator is slow or unable to decide

* The logic and the sub-ADC drive the sampler's switches as in the stage, with the amplifier's
* outputs held at VCM. Each threshold is approached by bisection of one-cycle trials to within a
* few nV, where a StrongARM comparator may still be undecided when the strobe ends. Every trial
* is a conversion cycle of its own and is judged: at the read, 20 ns into P2, exactly one sub-DAC
* level must be selected, and it must be the level that the code on DH and DL names
* (D = DH + DL - 1). Two levels selected at any one time in P2 also count as a miss.

.include $ROOT/design/wiring.spice

.csparam supply={vdd}

* supply, references and VCM through 10 ohm
VSUP vdd 0 {vdd}
VCMS vcms 0 {vdd/2}
RCM vcms vcm 10
VREFPS vrefps 0 {vdd/2 + 0.2}
RREFP vrefps vrefp 10
VREFNS vrefns 0 {vdd/2 - 0.2}
RREFN vrefns vrefn 10

* the amplifier's outputs at VCM, and VCMI where the bias cell puts it at 1.08 V and -40 C
VOUTP voutp 0 {vdd/2}
VOUTN voutn 0 {vdd/2}
VCMI vcmi 0 {0.44*vdd}

* input through 50 ohm, set by the search before each trial
VINPS vinps 0 {vdd/2}
RINP vinps vinp 50
VINNS vinns 0 {vdd/2}
RINN vinns vinn 50

* clocks of the datasheet's clock table at 20 MS/s, 0.1 ns edges through 50 ohm
* Each trial starts in P1. P1E falls at 3 ns, P1 at 3.5 ns and P2 rises at 5 ns.
VP1 p1s 0 pwl(0 {vdd} 3.45n {vdd} 3.55n 0)
VP1E p1es 0 pwl(0 {vdd} 2.95n {vdd} 3.05n 0)
VP2 p2s 0 pwl(0 0 4.95n 0 5.05n {vdd})
RP1 p1s p1 50
RP1E p1es p1e 50
RP2 p2s p2 50

* the stage's three blocks as gadres.spice joins them
XLOGIC p1 p1e p2 dh dl ph1 ph1b ph1e ph1eb ph2 ph2b reset resetb eh ehb ez ezb el elb
+ strobe clear vdd 0 logic
XSUBADC vinp vinn vrefp vrefn strobe clear dh dhb dl dlb vdd 0 subadc
XSAMPLER vinp vinn topp topn voutp voutn vcmi vrefp vrefn vcm ph1 ph1b ph1e ph1eb ph2 ph2b
+ reset resetb eh ehb ez ezb el elb vdd 0 sampler
XWCLK ph1 ph1b ph1e ph1eb ph2 ph2b reset resetb eh ehb ez ezb el elb 0 wire_clocks
XWCMP strobe clear 0 wire_comparators

* DH and DL leave the stage, each into one logic input
XLOADH dh dhload vdd 0 logic_inv wn=0.5u wp=1u
XLOADL dl dlload vdd 0 logic_inv wn=0.5u wp=1u

.control
set num_threads=1
save v(strobe) v(dh) v(dhb) v(dl) v(dlb) v(eh) v(ehb) v(ez) v(ezb) v(el) v(elb)
let half = $&supply/2
* P2 rises at 5 ns, and each trial is read 20 ns later, where the residue is read at 20 MS/s. A
* decision latch that a late comparator has only half set can take some nanoseconds to settle.
let tp2 = 5n
let tstop = 25n

* Each search halves a bracket of the nominal threshold +-25 mV (the drawn comparators sit within
* 5 mV of it) 25 times, to 1.5 nV. A trial that leaves DH (DL) low counts as below the threshold,
* as the code on the pin reads it.
let steps = 25
let short = 0
let high_misses = -1
let low_misses = -1
let which = 0
while which < 2
  * the search's latch outputs: DH and DHB for the high comparator, DL and DLB for the low one
  let nominal = 0.1
  set pos = dh
  set neg = dhb
  if which eq 1
    let nominal = -0.1
    set pos = dl
    set neg = dlb
  end
  let bottom = nominal - 0.025
  let top = nominal + 0.025
  let misses = 0
  let open = 0
  let slowest = 0
  let moved = 0
  let step = 0
  while step < steps
    let level = (bottom + top)/2
    let plus = half + level/2
    let minus = half - level/2
    * a vector keeps the level to the last digit, where $& would round it to six
    alter @vinps[dc] = plus
    alter @vinns[dc] = minus
    tran 50p $&tstop
    let last = length(time) - 1
    if time[last] < tstop - 1p
      let short = short + 1
    end
    let above = v($pos)[last] gt half
    let below = v($neg)[last] gt half

    * the level that the code names, and the levels selected at the read and through P2: a level
    * is selected while its NMOS gates are above half the supply or its PMOS gates below
    let code = (v(dh)[last] gt half) + (v(dl)[last] gt half)
    let sel_h = ((v(eh) gt half) + (v(ehb) lt half)) gt 0
    let sel_z = ((v(ez) gt half) + (v(ezb) lt half)) gt 0
    let sel_l = ((v(el) gt half) + (v(elb) lt half)) gt 0
    let selected = sel_h + sel_z + sel_l
    let wanted = sel_h[last]
    if code eq 1
      let wanted = sel_z[last]
    end
    if code eq 0
      let wanted = sel_l[last]
    end
    let complements = ((v(eh)[last] gt half) eq (v(ehb)[last] gt half))
    let complements = complements + ((v(ez)[last] gt half) eq (v(ezb)[last] gt half))
    let complements = complements + ((v(el)[last] gt half) eq (v(elb)[last] gt half))
    let twice = vecmax(selected*(time gt tp2)) gt 1
    let now = selected[last]
    if (now ne 1) or (wanted lt 1) or (complements gt 0) or (twice gt 0)
      let misses = misses + 1
      echo miss at $&level V: code $&code with $&now levels selected at the read and $&twice for two at once
    end

    * how late the comparator decided, from the strobe's rise
    if above or below
      set out = $neg
      if above
        set out = $pos
      end
      meas tran decided trig v(strobe) val=$&half rise=1 targ v($out) val=$&half rise=1
      if decided > slowest
        let slowest = decided
      end
    else
      let open = open + 1
    end

    if above
      let top = level
      let moved = moved + 1
    else
      let bottom = level
    end
    destroy all
    let step = step + 1
  end
  let slowest_ns = slowest*1e9
  let width_nv = (top - bottom)*1e9
  echo search $&which ends in a bracket $&width_nv nV wide at $&bottom V with $&open trials undecided and the latest decision $&slowest_ns ns after the strobe rose
  * a search that never moved its top, or moved it every time, left its threshold outside and
  * gives no figure, so its row fails
  if moved > 0 and moved < steps
    if which eq 0
      let high_misses = misses
    else
      let low_misses = misses
    end
  end
  let which = which + 1
end

* no figures where a trial stopped short of its read
if short > 0
  echo $&short trials stopped short of the read
  let high_misses = -1
  let low_misses = -1
end
if high_misses ge 0
  echo high_misses = $&high_misses
else
  echo high threshold outside the search bracket
end
if low_misses ge 0
  echo low_misses = $&low_misses
else
  echo low threshold outside the search bracket
end
.endc
.end
