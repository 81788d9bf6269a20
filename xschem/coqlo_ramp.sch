v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coqlo_ramp: ramp capacitor of MIM units with its NMOS discharge switch} 0 -220 0 0 0.5 0.5 {}
T {Typed out by xschem/mksch.py from xschem/src/coqlo_ramp.net; edit that file and rerun make netlist.} 0 -170 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 120 0 0 {name=p4 lab=DIS}
C {iopin.sym} -300 160 0 0 {name=p5 lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cu1 model=cap_mim_m3_1 spiceprefix=X W=26.05 L=26.05 MF=1}
C {lab_pin.sym} 0 -30 0 0 {name=l_Cu1_c0 lab=RAMP}
C {lab_pin.sym} 0 30 0 0 {name=l_Cu1_c1 lab=VSS}
T {five units of at most 30 um, 6.8 pF, places code 32 near 100 kHz on the schematic} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=Cu2 model=cap_mim_m3_1 spiceprefix=X W=26.05 L=26.05 MF=1}
C {lab_pin.sym} 420 -30 0 0 {name=l_Cu2_c0 lab=RAMP}
C {lab_pin.sym} 420 30 0 0 {name=l_Cu2_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=Cu3 model=cap_mim_m3_1 spiceprefix=X W=26.05 L=26.05 MF=1}
C {lab_pin.sym} 840 -30 0 0 {name=l_Cu3_c0 lab=RAMP}
C {lab_pin.sym} 840 30 0 0 {name=l_Cu3_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=Cu4 model=cap_mim_m3_1 spiceprefix=X W=26.05 L=26.05 MF=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l_Cu4_c0 lab=RAMP}
C {lab_pin.sym} 1260 30 0 0 {name=l_Cu4_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=Cu5 model=cap_mim_m3_1 spiceprefix=X W=26.05 L=26.05 MF=1}
C {lab_pin.sym} 0 170 0 0 {name=l_Cu5_c0 lab=RAMP}
C {lab_pin.sym} 0 230 0 0 {name=l_Cu5_c1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=Mdis model=nfet_01v8 spiceprefix=X W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 170 0 0 {name=l_Mdis_d lab=RAMP}
C {lab_pin.sym} 400 200 0 0 {name=l_Mdis_g lab=DIS}
C {lab_pin.sym} 440 230 0 0 {name=l_Mdis_s lab=VSS}
C {lab_pin.sym} 440 200 0 0 {name=l_Mdis_b lab=VSS}
T {under 0.3 kOhm at ss, 105 C, 1.62 V, so 8.1 pF empties in the reset pulse} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=Mhold model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 170 0 0 {name=l_Mhold_d lab=RAMP}
C {lab_pin.sym} 820 200 0 0 {name=l_Mhold_g lab=en_b}
C {lab_pin.sym} 860 230 0 0 {name=l_Mhold_s lab=VSS}
C {lab_pin.sym} 860 200 0 0 {name=l_Mhold_b lab=VSS}
T {holds the ramp discharged while EN is low} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=Minvn model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 170 0 0 {name=l_Minvn_d lab=en_b}
C {lab_pin.sym} 1240 200 0 0 {name=l_Minvn_g lab=EN}
C {lab_pin.sym} 1280 230 0 0 {name=l_Minvn_s lab=VSS}
C {lab_pin.sym} 1280 200 0 0 {name=l_Minvn_b lab=VSS}
T {minimum inverter} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Minvp model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 430 0 0 {name=l_Minvp_d lab=en_b}
C {lab_pin.sym} -20 400 0 0 {name=l_Minvp_g lab=EN}
C {lab_pin.sym} 20 370 0 0 {name=l_Minvp_s lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l_Minvp_b lab=VDD}
T {minimum inverter} 60 440 0 0 0.2 0.2 {}
T {estimated wire loads} 0 640 0 0 0.3 0.3 {}
C {capa.sym} 0 700 0 0 {name=Cw1 m=1 value=2.2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 670 0 0 {name=l_w1_p lab=en_b}
C {lab_pin.sym} 0 730 0 0 {name=l_w1_m lab=VSS}
