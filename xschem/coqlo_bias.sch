v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coqlo_bias: bias from VREF12 on a degenerated NMOS, no self-biased loop} 0 -220 0 0 0.5 0.5 {}
T {Typed out by xschem/mksch.py from xschem/src/coqlo_bias.net; edit that file and rerun make netlist.} 0 -170 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VREF12}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VBN}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VBPC}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mref model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l_Mref_d lab=pref}
C {lab_pin.sym} -20 0 0 0 {name=l_Mref_g lab=VREF12}
C {lab_pin.sym} 20 30 0 0 {name=l_Mref_s lab=sref}
C {lab_pin.sym} 20 0 0 0 {name=l_Mref_b lab=VSS}
T {near weak inversion, so Vgs stays near 0.55 V and R sets 0.4 uA} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 0 0 0 {name=Rref1 model=res_high_po_0p35 spiceprefix=X L=400 mult=1}
C {lab_pin.sym} 420 -30 0 0 {name=l_Rref1_p lab=sref}
C {lab_pin.sym} 420 30 0 0 {name=l_Rref1_m lab=r1}
C {lab_pin.sym} 400 0 0 0 {name=l_Rref1_b lab=VSS}
T {1.6 MOhm in four pieces, a loose current is fine here} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 0 0 0 {name=Rref2 model=res_high_po_0p35 spiceprefix=X L=400 mult=1}
C {lab_pin.sym} 840 -30 0 0 {name=l_Rref2_p lab=r1}
C {lab_pin.sym} 840 30 0 0 {name=l_Rref2_m lab=r2}
C {lab_pin.sym} 820 0 0 0 {name=l_Rref2_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 0 0 0 {name=Rref3 model=res_high_po_0p35 spiceprefix=X L=400 mult=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l_Rref3_p lab=r2}
C {lab_pin.sym} 1260 30 0 0 {name=l_Rref3_m lab=r3}
C {lab_pin.sym} 1240 0 0 0 {name=l_Rref3_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=Rref4 model=res_high_po_0p35 spiceprefix=X L=400 mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l_Rref4_p lab=r3}
C {lab_pin.sym} 0 230 0 0 {name=l_Rref4_m lab=sw}
C {lab_pin.sym} -20 200 0 0 {name=l_Rref4_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=Msw model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 170 0 0 {name=l_Msw_d lab=sw}
C {lab_pin.sym} 400 200 0 0 {name=l_Msw_g lab=EN}
C {lab_pin.sym} 440 230 0 0 {name=l_Msw_s lab=VSS}
C {lab_pin.sym} 440 200 0 0 {name=l_Msw_b lab=VSS}
T {cuts the reference while EN is low, 1 mV drop} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 200 0 0 {name=Mpd model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 230 0 0 {name=l_Mpd_d lab=pref}
C {lab_pin.sym} 820 200 0 0 {name=l_Mpd_g lab=pref}
C {lab_pin.sym} 860 170 0 0 {name=l_Mpd_s lab=VDD}
C {lab_pin.sym} 860 200 0 0 {name=l_Mpd_b lab=VDD}
T {low Vt keeps Mref saturated down to 1.57 V at ss, -40 C} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 200 0 0 {name=Mpo model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 230 0 0 {name=l_Mpo_d lab=vbn}
C {lab_pin.sym} 1240 200 0 0 {name=l_Mpo_g lab=pref}
C {lab_pin.sym} 1280 170 0 0 {name=l_Mpo_s lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l_Mpo_b lab=VDD}
T {1:1 copy into the NMOS diode} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mnd model=nfet_01v8 spiceprefix=X W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 0 {name=l_Mnd_d lab=VBN}
C {lab_pin.sym} -20 400 0 0 {name=l_Mnd_g lab=VBN}
C {lab_pin.sym} 20 430 0 0 {name=l_Mnd_s lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l_Mnd_b lab=VSS}
T {0.4 uA, the OTA tail is half of it} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=Mnc model=nfet_01v8 spiceprefix=X W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 370 0 0 {name=l_Mnc_d lab=VBPC}
C {lab_pin.sym} 400 400 0 0 {name=l_Mnc_g lab=VBN}
C {lab_pin.sym} 440 430 0 0 {name=l_Mnc_s lab=VSS}
C {lab_pin.sym} 440 400 0 0 {name=l_Mnc_b lab=VSS}
T {0.2 uA into the cascode bias diode} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 400 0 0 {name=Mpc model=pfet_01v8_lvt spiceprefix=X W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 430 0 0 {name=l_Mpc_d lab=VBPC}
C {lab_pin.sym} 820 400 0 0 {name=l_Mpc_g lab=VBPC}
C {lab_pin.sym} 860 370 0 0 {name=l_Mpc_s lab=VDD}
C {lab_pin.sym} 860 400 0 0 {name=l_Mpc_b lab=VDD}
T {weak diode puts VBPC about 0.15 V below the mirror's gate} 900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 400 0 0 {name=Moffp model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 430 0 0 {name=l_Moffp_d lab=pref}
C {lab_pin.sym} 1240 400 0 0 {name=l_Moffp_g lab=EN}
C {lab_pin.sym} 1280 370 0 0 {name=l_Moffp_s lab=VDD}
C {lab_pin.sym} 1280 400 0 0 {name=l_Moffp_b lab=VDD}
T {holds the PMOS diode off while EN is low} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Moffn model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 0 {name=l_Moffn_d lab=VBN}
C {lab_pin.sym} -20 600 0 0 {name=l_Moffn_g lab=EN_b}
C {lab_pin.sym} 20 630 0 0 {name=l_Moffn_s lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l_Moffn_b lab=VSS}
T {holds the NMOS bias off while EN is low} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 600 0 0 {name=Moffc model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 630 0 0 {name=l_Moffc_d lab=VBPC}
C {lab_pin.sym} 400 600 0 0 {name=l_Moffc_g lab=EN}
C {lab_pin.sym} 440 570 0 0 {name=l_Moffc_s lab=VDD}
C {lab_pin.sym} 440 600 0 0 {name=l_Moffc_b lab=VDD}
T {parks the cascode gate at VDD while EN is low} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=Minvn model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 570 0 0 {name=l_Minvn_d lab=EN_b}
C {lab_pin.sym} 820 600 0 0 {name=l_Minvn_g lab=EN}
C {lab_pin.sym} 860 630 0 0 {name=l_Minvn_s lab=VSS}
C {lab_pin.sym} 860 600 0 0 {name=l_Minvn_b lab=VSS}
T {minimum inverter} 900 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 600 0 0 {name=Minvp model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 630 0 0 {name=l_Minvp_d lab=EN_b}
C {lab_pin.sym} 1240 600 0 0 {name=l_Minvp_g lab=EN}
C {lab_pin.sym} 1280 570 0 0 {name=l_Minvp_s lab=VDD}
C {lab_pin.sym} 1280 600 0 0 {name=l_Minvp_b lab=VDD}
T {minimum inverter} 1320 640 0 0 0.2 0.2 {}
T {estimated wire loads} 0 840 0 0 0.3 0.3 {}
C {capa.sym} 0 900 0 0 {name=Cw1 m=1 value=2.2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 870 0 0 {name=l_w1_p lab=EN_b}
C {lab_pin.sym} 0 930 0 0 {name=l_w1_m lab=VSS}
C {capa.sym} 80 900 0 0 {name=Cw2 m=1 value=3.0f footprint=1206 device="wire load"}
C {lab_pin.sym} 80 870 0 0 {name=l_w2_p lab=pref}
C {lab_pin.sym} 80 930 0 0 {name=l_w2_m lab=VSS}
C {capa.sym} 160 900 0 0 {name=Cw3 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 870 0 0 {name=l_w3_p lab=r1}
C {lab_pin.sym} 160 930 0 0 {name=l_w3_m lab=VSS}
C {capa.sym} 240 900 0 0 {name=Cw4 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 870 0 0 {name=l_w4_p lab=r2}
C {lab_pin.sym} 240 930 0 0 {name=l_w4_m lab=VSS}
C {capa.sym} 320 900 0 0 {name=Cw5 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 870 0 0 {name=l_w5_p lab=r3}
C {lab_pin.sym} 320 930 0 0 {name=l_w5_m lab=VSS}
C {capa.sym} 400 900 0 0 {name=Cw6 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 870 0 0 {name=l_w6_p lab=sref}
C {lab_pin.sym} 400 930 0 0 {name=l_w6_m lab=VSS}
C {capa.sym} 480 900 0 0 {name=Cw7 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 870 0 0 {name=l_w7_p lab=sw}
C {lab_pin.sym} 480 930 0 0 {name=l_w7_m lab=VSS}
C {capa.sym} 560 900 0 0 {name=Cw8 m=1 value=1.4f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 870 0 0 {name=l_w8_p lab=vbn}
C {lab_pin.sym} 560 930 0 0 {name=l_w8_m lab=VSS}
