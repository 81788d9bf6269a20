Coqlo idd bench, trim logic: leakage while it holds code 32 with both clocks stopped
.include ../build/logic/coqlo_trim.spice

* VPWR with VPB, and VGND with VNB, each on a source of its own
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vlow low 0 0

* reset, then two CLK_TRIM edges to clear the reset synchroniser
Vrst rst_n 0 pwl(0 0 10n 0 11n {vdd})
Vclk clk_trim 0 pwl(0 0 20n 0 21n {vdd} 30n {vdd} 31n 0 40n 0 41n {vdd} 50n {vdd} 51n 0)
* START, OVR, OVR_CODE and CLK_OSC low
Xtrim clk_trim rst_n low low low low low low low low low
+ code0 code1 code2 code3 code4 code5 done
+ sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7 sel_f0 sel_f1 sel_f2 sel_f3 sel_f4 sel_f5 sel_f6 sel_f7
+ vgnd vgnd vpwr vpwr coqlo_trim

.control
save i(vpwr) i(vgnd) v(vpwr) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
* Gear, because trapezoidal steps of a millisecond ring in the capacitor
* currents, which then swamp the nanoamperes read at the end. KLU factors
* the matrix about ten times faster than the default solver here.
option method=gear klu
tran 0.1n 10m 0 1m
let last = length(time) - 1
let half = v(vpwr)[last] / 2
let held = 0
let weight = 1
foreach bit 0 1 2 3 4 5
let held = held + weight * (v(code$bit)[last] gt half)
let weight = 2 * weight
end
let done_level = v(done)[last]
if held ne 32 or done_level gt half
echo "Error: the logic holds code $&held with DONE at $&done_level V, not code 32 with DONE low"
end
let idd_logic_ua = -1e6 * i(vpwr)[last]
let idd_logic_gnd_ua = 1e6 * i(vgnd)[last]
print held idd_logic_ua idd_logic_gnd_ua
.endc
.end
