Coqlo loop bench: loop gain of the OTA, follower and string at codes 0, 32 and 63
.include fixtures.spice
.param vref_err=0 code=32

Vsupply vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Xref vref12 vref06 bench_ref err={vref_err}
Xcode selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7 bench_code code={code}

* current generator as in coqlo_igen, opened at the OTA's feedback input
Xbias vdd 0 en vref12 vbn vbpc coqlo_bias
Xota vdd 0 en vbn vref06 vref12 fb_ota gate coqlo_ota
Xrdac vdd 0 en vref12 gate vbp fb selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7 coqlo_rdac
Xmirror vdd 0 en vbpc vbp ramp coqlo_mirror
Cw_gate gate 0 5f
Cw_fb fb 0 10f
Cw_vbn vbn 0 5f

* series injection: the follower's source drives the OTA's gate
Vinj fb_ota fb dc 0 ac 1
Vhold ramp 0 0.3

.control
let worst = 180
foreach c 0 32 63
  alterparam code = $c
  reset
  ac dec 20 100 1e9
  let loop_gain = -v(fb) / v(fb_ota)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)
  meas ac crossover when gain_db=0 fall=1
  meas ac phase_at find phase_deg at=crossover
  let margin = 180 + phase_at
  echo "code $c: crossover $&crossover Hz, phase margin $&margin deg"
  if margin < worst
    let worst = margin
  end
end
let pm_deg = worst
print pm_deg
.endc
.end
