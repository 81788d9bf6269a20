Coqlo pins bench: what the reference pins load their source with
.include ../spice/coqlo_osc.spice
.include fixtures.spice
.param code=32

* Ideal pin sources, so that their currents are the pins' own. The operating
* point is a held state of the loop, not the running oscillator, which is
* close enough for gate and MIM capacitance. The pins' DC currents are not
* printed, because the operating point leaves nA of error in them.
Vsupply vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Ven en 0 {vdd}
V12 vref12 0 dc 1.2 ac 0
V06 vref06 0 dc 0.6 ac 0
Xcode selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7 bench_code code={code}
Xosc vdd 0 vref12 vref06 en selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7
+ clk_out coqlo_osc
Xload vdd_load 0 clk_out clk_buf bench_load

.control
* capacitance from the pin's admittance, one pin driven at a time
alter @v12[acmag] = 1
ac lin 1 10k 10k
let vref12_pf = 1e12 * imag(-i(v12)) / (2 * pi * 10e3)
print vref12_pf
alter @v12[acmag] = 0
alter @v06[acmag] = 1
ac lin 1 10k 10k
let vref06_pf = 1e12 * imag(-i(v06)) / (2 * pi * 10e3)
print vref06_pf

* at 1 MHz the comparator's filter capacitance hides behind its resistor
ac lin 1 1meg 1meg
let vref06_1mhz_pf = 1e12 * imag(-i(v06)) / (2 * pi * 1e6)
print vref06_1mhz_pf
.endc
.end
