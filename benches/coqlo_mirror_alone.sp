Coqlo mirror bench: copy error of the ramp current against the string current
Vdd VDD 0 {vdd}
Ven EN_src 0 {vdd}
Ren EN_src EN 1k

* string current out of the input side, 1 uA
Ibias VBP 0 1u

* cascode bias as the comparator bench sets it, 0.2 uA into a long diode
Icasc VBPC 0 0.2u
XMcdio VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

Xdut VDD 0 EN VBPC VBP OUT coqlo_mirror

* ramp held at 0.3 V, then at the two ends of its swing
Vout OUT_src 0 0.3
Rout OUT OUT_src 100

.control
set num_threads=1
op
let error_pct = 100 * (i(vout) / 1u - 1)
print error_pct
alter vout dc = 0.05
op
let error_low_pct = 100 * (i(vout) / 1u - 1)
print error_low_pct
alter vout dc = 0.6
op
let error_high_pct = 100 * (i(vout) / 1u - 1)
print error_high_pct
.endc
.end
