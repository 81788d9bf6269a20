Coqlo OTA bench: FB above VREF06 with the loop closed through a follower and a string load
.include fixtures.spice

Vdd VDD 0 {vdd}
Xref VREF12 VREF06 bench_ref err=0
Ven EN_src 0 {vdd}
Ren EN_src EN 1k

* tail bias as the bias diode sets it, 0.4 uA
Ibn VDD VBN 0.4u
XMbn VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

Xdut VDD 0 EN VBN VREF06 VREF12 FB OUT coqlo_ota

* follower as in coqlo_rdac, its drain on VDD, and about 720 kOhm of 2.85 um string
XMfol VDD OUT FB 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
XRs1 FB s1 0 sky130_fd_pr__res_high_po_2p85 L=1054 mult=1 m=1
XRs2 s1 s2 0 sky130_fd_pr__res_high_po_2p85 L=1054 mult=1 m=1
XRs3 s2 s3 0 sky130_fd_pr__res_high_po_2p85 L=1054 mult=1 m=1
XRs4 s3 s4 0 sky130_fd_pr__res_high_po_2p85 L=1054 mult=1 m=1
XRs5 s4 s5 0 sky130_fd_pr__res_high_po_2p85 L=1054 mult=1 m=1
XRs6 s5 0 0 sky130_fd_pr__res_high_po_2p85 L=1054 mult=1 m=1

.control
set num_threads=1
op
let dvgs_mv = 1000 * (v(fb) - v(vref06))
print dvgs_mv
.endc
.end
