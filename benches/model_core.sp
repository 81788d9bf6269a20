Coqlo model core run: first discharge pulse after enable and a settled cycle at a forced code
.include ../spice/coqlo_osc.spice
.include fixtures.spice
.param vref_err=0 code=32
* long enough for seven ramps at the slowest code; a run may ask for less
.csparam stop_us=80
.csparam cycle=7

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
save v(vdd) v(xosc.xcore.dis)

* Enable as in the osc bench, so the first pulse gives the start-up. The
* comparator's input filter takes the step of its tail at enable and lets
* it go with a 4 us time constant, which leaves the second cycle 0.13% long
* at ss, so the sixth cycle after the first pulse is measured.
let stop = stop_us * 1e-6
tran 1n $&stop 0 5n
let half = v(vdd)[0] / 2
let before = cycle - 1
meas tran rise1 when v(xosc.xcore.dis)=$&half rise=1
meas tran rise_before when v(xosc.xcore.dis)=$&half rise=$&before
meas tran rise_last when v(xosc.xcore.dis)=$&half rise=$&cycle
let first_ns = rise1 * 1e9
let cycle_ns = (rise_last - rise_before) * 1e9
print first_ns cycle_ns
.endc
.end
