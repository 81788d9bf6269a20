Coqlo jitter bench: cycle jitter estimated from .noise of the current generator and the comparator
.include ../spice/coqlo_igen.spice
.include fixtures.spice
.param vref_err=0 code=32

Vsupply vdd 0 dc {vdd} ac 1
Ven en_src 0 {vdd}
Ren en_src en 1k
Xref vref12 vref06 bench_ref err={vref_err}
Xcode selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7 bench_code code={code}
Xigen vdd 0 en vref12 vref06 selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7
+ ramp vbp vbpc vbn coqlo_igen

* charging current read as a voltage, 1 V per A
Vhold ramp 0 0.3
Hsense isense 0 Vhold 1

* comparator held at its trip point: DC feedback to INN, which is grounded for AC
Vin inp 0 dc 0.6 ac 1
Xcomp vdd 0 en vbp vbpc inp inn cout coqlo_comp
Lservo cout inn 1e6
Cservo inn 0 1

* ngspice runs no noise analysis under KLU, the sign-off's solver
.option sparse

.control
* one ramp lasts about t1 at 100 kHz; noise below 100 Hz is wander, not cycle jitter
let t1 = 5e-6
let slope = 0.6 / t1
let fmin = 100

op
let current = i(vhold)
set current_s = "$&current"

noise v(isense) vsupply dec 20 100 100meg
setplot noise1
let f = frequency
let points = length(f)
let weight = (sin(pi * f * t1) / (pi * f))^2
let density = onoise_spectrum^2 * weight
let df = f[1, points - 1] - f[0, points - 2]
let strip = (density[1, points - 1] + density[0, points - 2]) / 2
let charge_var = mean(df * strip) * (points - 1)
let sigma_igen = sqrt(charge_var) / $current_s
set igen_s = "$&sigma_igen"

noise v(cout) vin dec 20 100 100meg
setplot noise3
let f = frequency
let points = length(f)
let gain0 = onoise_spectrum[0] / inoise_spectrum[0]
let density = onoise_spectrum^2
let df = f[1, points - 1] - f[0, points - 2]
let strip = (density[1, points - 1] + density[0, points - 2]) / 2
let sigma_in = sqrt(mean(df * strip) * (points - 1)) / gain0
let sigma_comp = sigma_in / slope

let sigma_igen = $igen_s

let sigma_ramp = sqrt(sigma_igen^2 + sigma_comp^2)
let igen_ps = 1e12 * sigma_igen
let comp_ps = 1e12 * sigma_comp
let comp_in_uv = 1e6 * sigma_in
let cycle_ppm = 1e6 * sqrt(2) * sigma_ramp / (2 * t1)
print igen_ps comp_in_uv comp_ps cycle_ppm
.endc
.end
