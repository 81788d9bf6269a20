Coqlo dac bench: charging current for every code at DC
.include ../spice/coqlo_igen.spice
.include fixtures.spice
.param vref_err=0 code=0

Vsupply vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Xref vref12 vref06 bench_ref err={vref_err}
Xcode selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7 bench_code code={code}
Xigen vdd 0 en vref12 vref06 selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7
+ ramp vbp vbpc vbn coqlo_igen

* ramp node held at mid-swing
Vhold ramp 0 0.3

.control
let currents = vector(64)
let n = 0
while n < 64
  alterparam code = $&n
  reset
  op
  let currents[n] = op1.i(vhold)
  destroy op1
  let n = n + 1
end
let steps = 100 * (currents[1,63] / currents[0,62] - 1)
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let range_up_pct = 100 * (currents[63] / currents[32] - 1)
let range_down_pct = 100 * (1 - currents[0] / currents[32])
let i_mid_ua = currents[32] * 1e6
print i_mid_ua step_min_pct step_max_pct range_up_pct range_down_pct
.endc
.end
