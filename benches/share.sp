Coqlo share bench: terms of the charging current that move with the MOS corner, at code 32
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
Vhold ramp 0 0.3

* 47.6 kOhm of res_high_po at the old and the new segment width, alone
Vpoly poly 0 {vdd}
Xnarrow poly narrow 0 sky130_fd_pr__res_high_po_0p69 L=100
Vnarrow narrow 0 0
Xwide poly wide 0 sky130_fd_pr__res_high_po_2p85 L=416.9
Vwide wide 0 0

.control
op
let string_ua = 1e6 * @m.xigen.xrdac.xmfol.msky130_fd_pr__nfet_01v8_lvt[id]
let i_ua = 1e6 * i(vhold)
let mirror_ratio = i_ua / string_ua
let dvgs_mv = 1000 * (v(xigen.fb) - v(vref06))
let loop_kohm = 1e3 * v(xigen.fb) / string_ua
let ron_kohm = 1e3 * v(xigen.xrdac.bot) / string_ua
let narrow_kohm = v(poly) / i(vnarrow) / 1e3
let wide_kohm = v(poly) / i(vwide) / 1e3
print i_ua string_ua mirror_ratio dvgs_mv loop_kohm ron_kohm narrow_kohm wide_kohm
.endc
.end
