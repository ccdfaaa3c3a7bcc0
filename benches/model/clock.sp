gadres model: delay from the P2 pin to the feedback switches and to the release of the output reset

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/design/wiring.spice

.param fs=20e6
.param per={1/fs} half={per/2}

.csparam perv={per}
.csparam halfvdd={vdd/2}

* supply and analog levels
* The switches only load the clocks here, so every analog node sits on a source: the outputs at
* VCM, the inputs at VCM, and VCMI about where the bias cell puts it.
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
VCMI vcmi 0 {0.3*vdd}
VCMREF vcmref 0 {0.3*vdd}
VREFP vrefp 0 {vdd/2 + 0.2}
VREFN vrefn 0 {vdd/2 - 0.2}
VOUTP outp 0 {vdd/2}
VOUTN outn 0 {vdd/2}
VCMC cmc 0 {vdd/2}

* clocks as the residue bench drives them, 0.2 ns edges through 50 ohm
VP1 p1s 0 pulse(0 {vdd} 0 0.2n 0.2n {half-1.7n} {per})
VP1E p1es 0 pulse(0 {vdd} 0 0.2n 0.2n {half-2.2n} {per})
VP2 p2s 0 pulse(0 {vdd} {half-0.1n} 0.2n 0.2n {half-1.7n} {per})
RP1 p1s p1 50
RP1E p1es p1e 50
RP2 p2s p2 50

* D = +1, so EH switches in P2 as well
VDH dh 0 {vdd}
VDL dl 0 {vdd}

* clock generation and its loads
XLOGIC p1 p1e p2 dh dl ph1 ph1b ph1e ph1eb ph2 ph2b reset resetb eh ehb ez ezb el elb
+ strobe clear vdd 0 logic
XSAMPLER vcm vcm topp topn outp outn vcmi vrefp vrefn vcm ph1 ph1b ph1e ph1eb ph2 ph2b
+ reset resetb eh ehb ez ezb el elb vdd 0 sampler
XCMFB outp outn cmc vcm vcmref ph1 ph1b ph2 ph2b vdd 0 cmfb
XWCLK ph1 ph1b ph1e ph1eb ph2 ph2b reset resetb eh ehb ez ezb el elb 0 wire_clocks

.control
set num_threads=1
save p2 ph2 reset

* Three cycles from a cold start, the last one measured. The reset may let go before P2 (with P1)
* or after it, so its edge is looked for from the start of the cycle on.
let tstop = 3*perv
tran 20p $&tstop 0 20p uic
let tfrom = 2*perv
let tp2 = -1
let tph2 = -1
let treset = -1
meas tran tp2 when v(p2)=$&halfvdd rise=1 td=$&tfrom
meas tran tph2 when v(ph2)=$&halfvdd rise=1 td=$&tfrom
meas tran treset when v(reset)=$&halfvdd fall=1 td=$&tfrom
let ph2_delay_s = 1e9
let release_delay_s = 1e9
if tp2 > tfrom
  if tph2 > tfrom
    let ph2_delay_s = tph2 - tp2
  end
  if treset > tfrom
    let release_delay_s = treset - tp2
  end
end
echo "figure ph2_delay_s = $&ph2_delay_s"
echo "figure release_delay_s = $&release_delay_s"
.endc
.end
