Coqlo comp bench: offset by a slow ramp each way, and delay at the ramp's own slope
.include fixtures.spice
.param vref_err=0

Vdd VDD 0 {vdd}
Xref VREF12 VREF06 bench_ref err={vref_err}

* bias as the mirror's input side sets it, 1 uA
Ibias VBP 0 1u
XMmain bmid VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=50 L=12.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058
XMcasc VBP VBPC bmid VDD sky130_fd_pr__pfet_01v8_lvt W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058
Icasc VBPC 0 0.2u
XMcdio VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* hold current of the shaper, as the bias diode sets it
Ibn VDD VBN 0.4u
XMbn VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

Ven EN_src 0 pwl(0 0 0.5u 0 0.51u {vdd})
Ren EN_src EN 1k

* one ramp at the core's slope (0.12 V/us), a discharge, then 20 mV
* each way around VREF06 over 100 us
Vinp INP_src 0 pwl(0 0 3u 0 9u 0.72 9.1u 0 11u 0 12u 0.59 112u 0.61 113u 0.61 213u 0.59)
Rinp INP_src INP 1k

* the shaper is the comparator's load in the core
Xdut VDD 0 EN VBP VBPC INP VREF06 OUT coqlo_comp
Xshaper VDD 0 EN OUT dis coqlo_schmitt
Cdis dis 0 30f

.control
save v(vdd) v(inp) v(vref06) v(out)
tran 10n 214u 0 50n
let half = v(vdd)[0] / 2
let diff = v(inp) - v(vref06)
meas tran t_in when diff=0 rise=1
meas tran t_out when v(out)=$&half rise=1
meas tran up find diff when v(out)=$&half rise=2
meas tran down find diff when v(out)=$&half fall=2
let delay_ns = (t_out - t_in) * 1e9
let offset_mv = (up + down) * 500
let hyst_mv = (up - down) * 1000
print delay_ns offset_mv hyst_mv
.endc
.end
