* ota_ac: open-loop differential gain of the OTA in its amplify-phase load

.include design/ota_core.spice
.include design/ota_boost.spice
.include design/cmfb.spice
.include design/bias.spice
.include $ROOT/design/wiring.spice

.param vdd=1.2
.param ibias=20u
.csparam vddc={vdd}

* supplies and references
Vdd vdd 0 {vdd}
Vddota vddota vdd 0
Vddboost vddboost vdd 0
Vddbias vddbias vdd 0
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
Xbias ibias vbp vbn vx vy vbb vcmi vcmref vddbias 0 bias
Xota inp inn outp outn cmc xp xn yp yn gxp gxn gyp gyn vbp vbn vddota 0 ota_core
Xboost xp xn yp yn gxp gxn gyp gyn vx vy vbb vddboost 0 ota_boost
Xcmfb outp outn cmc vcm vcmref ph1 ph1b ph2 ph2b vdd 0 cmfb
Xwout outp outn 0 wire_outputs
Xwboost xp xn yp yn gxp gxn gyp gyn 0 wire_boost

* input drive
* The servo sets the input difference at DC so that the output difference sits
* at vtarget. It stays active at AC, so gain is taken as output over v(diff).
Vtarget target 0 0
Eservo servo 0 value={v(target) - (v(outp) - v(outn))}
Rservo servo diff 1meg
Cac diff acin 1m
Vac acin 0 dc 0 ac 1
Einp inpsource 0 value={v(vcmi) + v(diff)/2}
Einn innsource 0 value={v(vcmi) - v(diff)/2}
Rinp inpsource inp 50
Rinn innsource inn 50

* CMC holds at DC what the settled CMFB leaves on it
* 10 Mohm, because leakage at ff_hot (about 0.2 nA) moved CMC by 0.23 V
* through 1 Gohm. The corners stay below 30 kHz, far under every crossing.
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
save outp outn diff vcm vx vy xota.tail vddota#branch vddboost#branch vddbias#branch

* power and operating point at output CM = VCM
op
let power_mw = 1e3 * $&vddc * (-i(vddota))
let boost_power_mw = 1e3 * $&vddc * (-i(vddboost))
let bias_power_mw = 1e3 * $&vddc * (-i(vddbias))
let output_cm_mv = 1e3 * ((v(outp) + v(outn))/2 - v(vcm))
echo "power_mw = $&power_mw"
echo "boost_power_mw = $&boost_power_mw"
echo "bias_power_mw = $&bias_power_mw"
echo "output_cm_mv = $&output_cm_mv"
* cascode levels and the tail's drop, which must not grow with IBIAS
let vx_v = v(vx)
let vy_drop_v = $&vddc - v(vy)
let tail_drop_v = $&vddc - v(xota.tail)
echo "vx_v = $&vx_v"
echo "vy_drop_v = $&vy_drop_v"
echo "tail_drop_v = $&tail_drop_v"

* gain at VCM
ac dec 20 1 10g
let gain = db((v(outp) - v(outn))/v(diff))
let gain_db = gain[0]
meas ac ugf_hz when gain=0 fall=1
if ugf_hz > 1
  let ugf_mhz = ugf_hz/1e6
else
  let ugf_mhz = 0
end
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"

* gain at the swing ends
* An operating point that fails falls back to a transient one, which once came back here with
* the outputs railed and a gain of 21 dB. A point whose output difference misses its target by
* 10 mV or more prints no gain.
alter vtarget dc=-0.4
op
let low_miss_mv = 1e3*abs(v(outp) - v(outn) + 0.4)
set low_miss = "$&low_miss_mv"
ac dec 20 1 10
let gain_low_db = db((v(outp) - v(outn))/v(diff))[0]
set gain_low = "$&gain_low_db"
alter vtarget dc=0.4
op
let high_miss_mv = 1e3*abs(v(outp) - v(outn) - 0.4)
set high_miss = "$&high_miss_mv"
ac dec 20 1 10
let gain_high_db = db((v(outp) - v(outn))/v(diff))[0]

if $low_miss < 10
  echo "gain_low_db = $gain_low"
else
  echo "output at VCM - 0.2 V missed by $low_miss mV"
end
if $high_miss < 10
  echo "gain_high_db = $&gain_high_db"
else
  echo "output at VCM + 0.2 V missed by $high_miss mV"
end

* the lower end, where both were reached
if $low_miss < 10
  if $high_miss < 10
    let gain_ends_db = gain_high_db
    if $gain_low < gain_high_db
      let gain_ends_db = $gain_low
    end
    echo "gain_ends_db = $&gain_ends_db"
  end
end
.endc

.end
