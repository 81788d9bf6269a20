v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coqlo_comp: Ramp comparator, two stages with a PMOS input pair} 0 -220 0 0 0.5 0.5 {}
T {Typed out by xschem/mksch.py from xschem/src/coqlo_comp.net; edit that file and rerun make netlist.} 0 -170 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VBP}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VBPC}
C {iopin.sym} -300 200 0 0 {name=p6 lab=INP}
C {iopin.sym} -300 240 0 0 {name=p7 lab=INN}
C {iopin.sym} -300 280 0 0 {name=p8 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MT1 model=pfet_01v8_lvt spiceprefix=X W=60 L=5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l_MT1_d lab=tail_m}
C {lab_pin.sym} -20 0 0 0 {name=l_MT1_g lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=l_MT1_s lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_MT1_b lab=VDD}
T {three times the W/L of the mirror, about 3 uA} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MT2 model=pfet_01v8_lvt spiceprefix=X W=60 L=5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 30 0 0 {name=l_MT2_d lab=tail_m}
C {lab_pin.sym} 400 0 0 0 {name=l_MT2_g lab=VBP}
C {lab_pin.sym} 440 -30 0 0 {name=l_MT2_s lab=VDD}
C {lab_pin.sym} 440 0 0 0 {name=l_MT2_b lab=VDD}
T {matches MT1} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MT3 model=pfet_01v8_lvt spiceprefix=X W=60 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 30 0 0 {name=l_MT3_d lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l_MT3_g lab=VBPC}
C {lab_pin.sym} 860 -30 0 0 {name=l_MT3_s lab=tail_m}
C {lab_pin.sym} 860 0 0 0 {name=l_MT3_b lab=VDD}
T {cascode} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MT4 model=pfet_01v8_lvt spiceprefix=X W=60 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 30 0 0 {name=l_MT4_d lab=tail}
C {lab_pin.sym} 1240 0 0 0 {name=l_MT4_g lab=VBPC}
C {lab_pin.sym} 1280 -30 0 0 {name=l_MT4_s lab=tail_m}
C {lab_pin.sym} 1280 0 0 0 {name=l_MT4_b lab=VDD}
T {cascode} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MP1 model=pfet_01v8_lvt spiceprefix=X W=40 L=3.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 0 {name=l_MP1_d lab=x}
C {lab_pin.sym} -20 200 0 0 {name=l_MP1_g lab=INP}
C {lab_pin.sym} 20 170 0 0 {name=l_MP1_s lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l_MP1_b lab=tail}
T {140 um2 for 1.3 mV pair sigma, lvt for headroom at ss cold} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 200 0 0 {name=MP2 model=pfet_01v8_lvt spiceprefix=X W=40 L=3.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 230 0 0 {name=l_MP2_d lab=d2}
C {lab_pin.sym} 400 200 0 0 {name=l_MP2_g lab=INN}
C {lab_pin.sym} 440 170 0 0 {name=l_MP2_s lab=tail}
C {lab_pin.sym} 440 200 0 0 {name=l_MP2_b lab=tail}
T {matches MP1} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MN1 model=nfet_01v8 spiceprefix=X W=6 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 170 0 0 {name=l_MN1_d lab=d2}
C {lab_pin.sym} 820 200 0 0 {name=l_MN1_g lab=d2}
C {lab_pin.sym} 860 230 0 0 {name=l_MN1_s lab=VSS}
C {lab_pin.sym} 860 200 0 0 {name=l_MN1_b lab=VSS}
T {long L keeps its offset share small, wide for the 3 uA per side} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=MN2 model=nfet_01v8 spiceprefix=X W=6 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 170 0 0 {name=l_MN2_d lab=x}
C {lab_pin.sym} 1240 200 0 0 {name=l_MN2_g lab=d2}
C {lab_pin.sym} 1280 230 0 0 {name=l_MN2_s lab=VSS}
C {lab_pin.sym} 1280 200 0 0 {name=l_MN2_b lab=VSS}
T {matches MN1} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN3 model=nfet_01v8 spiceprefix=X W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 0 {name=l_MN3_d lab=OUT}
C {lab_pin.sym} -20 400 0 0 {name=l_MN3_g lab=x}
C {lab_pin.sym} 20 430 0 0 {name=l_MN3_s lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l_MN3_b lab=VSS}
T {after a discharge x returns only as the tail recovers, so OUT stays high 24 to 85 ns at tt from -40 to 105 C} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 400 0 0 {name=ML1 model=pfet_01v8_lvt spiceprefix=X W=20 L=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 430 0 0 {name=l_ML1_d lab=out_m}
C {lab_pin.sym} 400 400 0 0 {name=l_ML1_g lab=VBP}
C {lab_pin.sym} 440 370 0 0 {name=l_ML1_s lab=VDD}
C {lab_pin.sym} 440 400 0 0 {name=l_ML1_b lab=VDD}
T {the mirror's W/L, about 1 uA as load} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 400 0 0 {name=ML2 model=pfet_01v8_lvt spiceprefix=X W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 430 0 0 {name=l_ML2_d lab=OUT}
C {lab_pin.sym} 820 400 0 0 {name=l_ML2_g lab=VBPC}
C {lab_pin.sym} 860 370 0 0 {name=l_ML2_s lab=out_m}
C {lab_pin.sym} 860 400 0 0 {name=l_ML2_b lab=VDD}
T {unit cascode} 900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 400 0 0 {name=MEP model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 430 0 0 {name=l_MEP_d lab=enb}
C {lab_pin.sym} 1240 400 0 0 {name=l_MEP_g lab=EN}
C {lab_pin.sym} 1280 370 0 0 {name=l_MEP_s lab=VDD}
C {lab_pin.sym} 1280 400 0 0 {name=l_MEP_b lab=VDD}
T {minimum inverter} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MEN model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 0 {name=l_MEN_d lab=enb}
C {lab_pin.sym} -20 600 0 0 {name=l_MEN_g lab=EN}
C {lab_pin.sym} 20 630 0 0 {name=l_MEN_s lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l_MEN_b lab=VSS}
T {minimum inverter} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 600 0 0 {name=MHC model=pfet_01v8_lvt spiceprefix=X W=1 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 630 0 0 {name=l_MHC_d lab=holdb}
C {lab_pin.sym} 400 600 0 0 {name=l_MHC_g lab=VBP}
C {lab_pin.sym} 440 570 0 0 {name=l_MHC_s lab=VDD}
C {lab_pin.sym} 440 600 0 0 {name=l_MHC_b lab=VDD}
T {about 25 nA, a fortieth of the mirror's W/L, starts with the bias} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=MHR model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 570 0 0 {name=l_MHR_d lab=holdb}
C {lab_pin.sym} 820 600 0 0 {name=l_MHR_g lab=enb}
C {lab_pin.sym} 860 630 0 0 {name=l_MHR_s lab=VSS}
C {lab_pin.sym} 860 600 0 0 {name=l_MHR_b lab=VSS}
T {empties holdb while EN is low} 900 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=MHK model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 570 0 0 {name=l_MHK_d lab=VSS}
C {lab_pin.sym} 1240 600 0 0 {name=l_MHK_g lab=holdb}
C {lab_pin.sym} 1280 630 0 0 {name=l_MHK_s lab=VSS}
C {lab_pin.sym} 1280 600 0 0 {name=l_MHK_b lab=VSS}
T {34 fF gate: about 1 us at 25 nA before blanking ends} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MHP model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 830 0 0 {name=l_MHP_d lab=hold}
C {lab_pin.sym} -20 800 0 0 {name=l_MHP_g lab=holdb}
C {lab_pin.sym} 20 770 0 0 {name=l_MHP_s lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l_MHP_b lab=VDD}
T {minimum inverter} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=MHN model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 770 0 0 {name=l_MHN_d lab=hold}
C {lab_pin.sym} 400 800 0 0 {name=l_MHN_g lab=holdb}
C {lab_pin.sym} 440 830 0 0 {name=l_MHN_s lab=VSS}
C {lab_pin.sym} 440 800 0 0 {name=l_MHN_b lab=VSS}
T {minimum inverter} 480 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=MOFF model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 770 0 0 {name=l_MOFF_d lab=OUT}
C {lab_pin.sym} 820 800 0 0 {name=l_MOFF_g lab=hold}
C {lab_pin.sym} 860 830 0 0 {name=l_MOFF_s lab=VSS}
C {lab_pin.sym} 860 800 0 0 {name=l_MOFF_b lab=VSS}
T {outruns the 1 uA load} 900 840 0 0 0.2 0.2 {}
