* sampler: Cs/Cf of each side, read as charge into the held summing nodes

.include design/sampler.spice

.param vdd=1.2
.param step=0.1
.csparam stepc={step}

* supplies and references
Vdd vdd 0 {vdd}
Vinp vinp 0 {vdd/2}
Vinn vinn 0 {vdd/2}
Vcmi vcmi 0 {0.3*vdd}
Vrefp vrefp 0 {vdd/2 + 0.2}
Vrefn vrefn 0 {vdd/2 - 0.2}

* summing nodes held at VCMI, so that the open top-plate switches pass no current
Vtopp topp 0 {0.3*vdd}
Vtopn topn 0 {0.3*vdd}

* amplify phase with D = 0: Cf across from the outputs, Cs on VCM
Vph1 ph1 0 0
Vph1b ph1b 0 {vdd}
Vph1e ph1e 0 0
Vph1eb ph1eb 0 {vdd}
Vph2 ph2 0 {vdd}
Vph2b ph2b 0 0
Vreset reset 0 0
Vresetb resetb 0 {vdd}
Veh eh 0 0
Vehb ehb 0 {vdd}
Vez ez 0 {vdd}
Vezb ezb 0 0
Vel el 0 0
Velb elb 0 {vdd}

* the outputs step first and move the bottom plates of Cf, then VCM steps and moves those of Cs
* The ramps take 10 ns and the step is at most 5 ps because the integration error of the charge
* follows the edge. With 1 ns ramps and 10 ps the schematic read Cs/Cf 0.0096% high at tt, which
* hid the layout's own share; here it reads 0.0003%.
Voutp outp 0 pwl(0 {vdd/2} 5n {vdd/2} 15n {vdd/2 + step})
Voutn outn 0 pwl(0 {vdd/2} 5n {vdd/2} 15n {vdd/2 + step})
Vcm vcm 0 pwl(0 {vdd/2} 35n {vdd/2} 45n {vdd/2 + step})

XDUT vinp vinn topp topn outp outn vcmi vrefp vrefn vcm ph1 ph1b ph1e ph1eb ph2 ph2b reset resetb
+ eh ehb ez ezb el elb vdd 0 sampler

.control
set num_threads=1
save vtopp#branch vtopn#branch
tran 5p 65n 0 5p

* charges as the integrals of the summing nodes' currents, each step in its own window
let qfp = 0
let qsp = 0
let qfn = 0
let qsn = 0
meas tran qfp integ i(vtopp) from=3n to=33n
meas tran qsp integ i(vtopp) from=33n to=63n
meas tran qfn integ i(vtopn) from=3n to=33n
meas tran qsn integ i(vtopn) from=33n to=63n

* a failed measure leaves its zero, and a zero charge means the step moved nothing
if qfp * qsp * qfn * qsn = 0
  echo "a charge measure failed"
else
  let cs_cf_p = qsp/qfp
  let cs_cf_n = qsn/qfn
  let error_p_pct = 100*abs(cs_cf_p - 1)
  let error_n_pct = 100*abs(cs_cf_n - 1)
  let ratio_error_pct = error_p_pct
  if error_n_pct > error_p_pct
    let ratio_error_pct = error_n_pct
  end
  let cf_p_ff = 1e15*qfp/$&stepc
  let cs_p_ff = 1e15*qsp/$&stepc
  let cf_n_ff = 1e15*qfn/$&stepc
  let cs_n_ff = 1e15*qsn/$&stepc
  echo "cf_p_ff = $&cf_p_ff"
  echo "cs_p_ff = $&cs_p_ff"
  echo "cf_n_ff = $&cf_n_ff"
  echo "cs_n_ff = $&cs_n_ff"
  echo "cs_cf_p = $&cs_cf_p"
  echo "cs_cf_n = $&cs_cf_n"
  echo "ratio_error_pct = $&ratio_error_pct"
end
.endc

.end
