Coqlo model block run: ramp, comparator and shaper terms of the period at a forced code
.include ../spice/coqlo_osc.spice
.include fixtures.spice
.param vref_err=0 code=32
* long enough for three ramps at the slowest code; a run may ask for less
.csparam stop_us=28

Vsupply vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Ven en_src 0 pwl(0 0 1u 0 1.01u {vdd})
Ren en_src en 1k
Xref vref12 vref06 bench_ref err={vref_err}
Xcode selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7 bench_code code={code}
Xosc vdd 0 vref12 vref06 en selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7
+ clk_out coqlo_osc
Xload vdd_load 0 clk_out clk_buf bench_load

.control
save v(vdd) v(vref06) v(xosc.xcore.ramp) v(xosc.xcore.cmp) v(xosc.xcore.dis)

* the third ramp after enable; the ramp is linear, so 20 ns steps are fine there
let stop = stop_us * 1e-6
tran 1n $&stop 0 20n
let half = v(vdd)[0] / 2
meas tran rise2 when v(xosc.xcore.dis)=$&half rise=2
meas tran fall3 when v(xosc.xcore.dis)=$&half fall=3
meas tran rise3 when v(xosc.xcore.dis)=$&half rise=3
meas tran cmp_rise2 when v(xosc.xcore.cmp)=$&half rise=2
meas tran cmp_fall2 when v(xosc.xcore.cmp)=$&half fall=2
meas tran low when v(xosc.xcore.ramp)=0.1 rise=3
meas tran restart min v(xosc.xcore.ramp) from=$&fall3 to=$&low
meas tran reference find v(vref06) at=$&low
meas tran threshold when v(xosc.xcore.ramp)=$&reference rise=3

* Charge runs from the end of the pulse to the ramp crossing VREF06, delay
* from there to the next pulse. The pulse lasts the longer of the hold and
* the comparator's high time.
let cycle_ns = (rise3 - rise2) * 1e9
let charge_ns = (threshold - fall3) * 1e9
let delay_ns = (rise3 - threshold) * 1e9
let pulse_ns = (fall3 - rise2) * 1e9
let cmp_high_ns = (cmp_fall2 - cmp_rise2) * 1e9
let restart_mv = restart * 1e3
let vref06_mv = reference * 1e3
print cycle_ns charge_ns delay_ns pulse_ns cmp_high_ns restart_mv vref06_mv
.endc
.end
