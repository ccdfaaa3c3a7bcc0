gadres model: OTA offset, DC gain and slew rate in its amplify-phase load

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/design/wiring.spice

.csparam vddc={vdd}

.param ibias=20u

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcmsource 0 {vdd/2}
Rcm vcmsource vcm 10
Ibias vdd ibias {ibias}
Ribias vdd ibias 1meg

* clocks held in the P2 state
Vph2 ph2 0 {vdd}
Vph2b ph2b 0 0
Vph1 ph1 0 0
Vph1b ph1b 0 {vdd}

* device under test
Xbias ibias vbp vbn vx vy vbb vcmi vcmref vdd 0 bias
Xota inp inn outp outn cmc xp xn yp yn gxp gxn gyp gyn vbp vbn vdd 0 ota_core
Xboost xp xn yp yn gxp gxn gyp gyn vx vy vbb vdd 0 ota_boost
Xcmfb outp outn cmc vcm vcmref ph1 ph1b ph2 ph2b vdd 0 cmfb
Xwout outp outn 0 wire_outputs
Xwboost xp xn yp yn gxp gxn gyp gyn 0 wire_boost

* input drive
* The servo holds the output difference at zero at DC, so the input difference it needs there is
* minus the input offset. The step source sits behind 1 mF and passes straight to the input.
Eservo servo 0 value={-(v(outp) - v(outn))}
Rservo servo diff 1meg
Cac diff acin 1m
Vac acin 0 dc 0 ac 1 pwl(0 0 5n 0 5.1n -0.4 60n -0.4 60.1n 0.4 110n 0.4 110.1n -0.4)
Einp inpsource 0 value={v(vcmi) + v(diff)/2}
Einn innsource 0 value={v(vcmi) - v(diff)/2}
Rinp inpsource inp 50
Rinn innsource inn 50

* CMC holds at DC what the settled CMFB leaves on it
Ecmc cmcsource 0 value={v(vcmref) + (v(outp) + v(outn))/2 - v(vcm)}
Rcmc cmcsource cmc 1e7
Rrcp xcmfb.rcp cmcsource 1e7
Rrcn xcmfb.rcn cmcsource 1e7

* amplify-phase load, P side
Xcfp outp sump cap_cmim w=25.8u l=25.8u
Xcsp sump vcm cap_cmim w=25.8u l=25.8u
Xcinp sump 0 cap_cmim w=15.3u l=15.3u
Rsump sump vcmi 1e9
Xnextpn outp ph2 nextp 0 sg13_lv_nmos w=15u l=0.4u ng=3
Xnextpp outp ph2b nextp vdd sg13_lv_pmos w=25u l=0.4u ng=5
Xnextcp nextp nexttopp cap_cmim w=25.8u l=25.8u
Xnexttp nexttopp ph2 vnext 0 sg13_lv_nmos w=5u l=0.3u

* amplify-phase load, N side
Xcfn outn sumn cap_cmim w=25.8u l=25.8u
Xcsn sumn vcm cap_cmim w=25.8u l=25.8u
Xcinn sumn 0 cap_cmim w=15.3u l=15.3u
Rsumn sumn vcmi 1e9
Xnextnn outn ph2 nextn 0 sg13_lv_nmos w=15u l=0.4u ng=3
Xnextnp outn ph2b nextn vdd sg13_lv_pmos w=25u l=0.4u ng=5
Xnextcn nextn nexttopn cap_cmim w=25.8u l=25.8u
Xnexttn nexttopn ph2 vnext 0 sg13_lv_nmos w=5u l=0.3u

* next stage's own input common mode
Vnext vnext 0 {vdd/2 - 0.15}

.control
set num_threads=1
save outp outn diff

* offset
op
let servo_diff_v = v(diff)
echo "figure servo_diff_v = $&servo_diff_v"

* DC gain at 1 Hz
ac lin 1 1 1
let gain_db = db((v(outp) - v(outn))/v(diff))
echo "figure gain_db = $&gain_db"

* slew rate
* The input swings between -0.4 V and +0.4 V, which steers the pair fully each way, so the output
* difference crosses the window from -0.1 V to +0.1 V at the slew rate.
tran 50p 160n
let vout = v(outp) - v(outn)
let slew_rise_s = -1
let slew_fall_s = -1
meas tran slew_rise_s trig vout val=-0.1 rise=1 td=50n targ vout val=0.1 rise=1 td=50n
meas tran slew_fall_s trig vout val=0.1 fall=1 td=100n targ vout val=-0.1 fall=1 td=100n
echo "figure slew_span_v = 0.2"
echo "figure slew_rise_s = $&slew_rise_s"
echo "figure slew_fall_s = $&slew_fall_s"
.endc
.end
