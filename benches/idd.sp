Coqlo idd bench: supply current over one output period, code pins held
.include ../spice/coqlo_osc.spice
.include fixtures.spice
.param vref_err=0 code=32

* the load buffer has its own supply, so only the macro is counted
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
save v(vdd) v(clk_out) i(vsupply)
tran 1n 60u 0 5n
let half = v(vdd)[0] / 2
meas tran rise3 when v(clk_out)=$&half rise=3
meas tran rise4 when v(clk_out)=$&half rise=4
meas tran supply avg i(vsupply) from=$&rise3 to=$&rise4
* the macro alone; the bench's post script adds the trim logic's leakage
let idd_macro_ua = -1e6 * supply
print idd_macro_ua
.endc
.end
