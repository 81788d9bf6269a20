Coqlo igen bench: charging current at code 32, -40, 27 and 105 C
.include ../spice/coqlo_igen.spice
.include fixtures.spice
.param vref_err=0 code=32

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
set temp=27
op
let current = i(vhold)
set i_room = "$&current"
let vr = v(xigen.fb)
print vr
set temp=-40
op
let current = i(vhold)
set i_cold = "$&current"
set temp=105
op
let current = i(vhold)
set i_hot = "$&current"
let i_ua = $i_room * 1e6
let cold_pct = 100 * ($i_cold / $i_room - 1)
let hot_pct = 100 * ($i_hot / $i_room - 1)
let drift_max_pct = max(cold_pct, hot_pct)
let drift_min_pct = min(cold_pct, hot_pct)
print i_ua cold_pct hot_pct drift_max_pct drift_min_pct
.endc
.end
