Coqlo startup bench: enable to the end of the first full output period
.include ../spice/coqlo_osc.spice
.include fixtures.spice
.param vref_err=0 code=32 t_enable=2u

Vsupply vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable + 10n} {vdd})
Ren en_src en 1k
Xref vref12 vref06 bench_ref err={vref_err}
Xcode selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7 bench_code code={code}
Xosc vdd 0 vref12 vref06 en selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7
+ clk_out coqlo_osc
Xload vdd_load 0 clk_out clk_buf bench_load

.control
save v(vdd) v(clk_out) v(en)

* first run at code 32 picks the code nearest 100 kHz
* The maximum step is 5 ns, as in the osc bench, so that the divider's
* latches keep their state between discharge pulses.
tran 1n 80u 0 5n
let half = v(vdd)[0] / 2
meas tran rise3 when v(clk_out)=$&half rise=3
meas tran rise5 when v(clk_out)=$&half rise=5
let f_mid = 2 / (rise5 - rise3)
let nearest = 32 + floor(ln(1e5 / f_mid) / ln(1.0088) + 0.5)
if nearest > 63
  let nearest = 63
end
if nearest < 0
  let nearest = 0
end
let code_used = nearest
print code_used
alterparam code = $&nearest
reset

* second run: enable to the second rising edge of CLK_OUT
tran 1n 40u 0 5n
let half = v(vdd)[0] / 2
meas tran t_en when v(en)=$&half rise=1
meas tran t_second when v(clk_out)=$&half rise=2
let first_period_us = (t_second - t_en) * 1e6
print first_period_us

* shortest high or low time from the first rising edge to the end
* Crossings are counted on the samples first, so that every measure below
* has its event and none keeps a value from an earlier pass.
let above = v(clk_out) gt half
let points = length(above)
let change = above[1,points-1] - above[0,points-2]
let crossings = floor(mean(abs(change)) * (points - 1) + 0.5)
let k = 1 + above[0]
let found = 0
let previous = 0
let shortest = 1
while k le crossings and k le 400
  let crossing = -1
  meas tran crossing when v(clk_out)=$&half cross=$&k
  if crossing le previous
    let found = 0
    break
  end
  if found gt 0 and crossing - previous lt shortest
    let shortest = crossing - previous
  end
  let previous = crossing
  let found = found + 1
  let k = k + 1
end
if found ge 5
  let min_half_us = shortest * 1e6
  print min_half_us
else
  echo "min_half_us not measured: under two whole periods of CLK_OUT, or a crossing not found"
end
.endc
.end
