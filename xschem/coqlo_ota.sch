v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coqlo_ota: cascoded OTA with a 1:N weak-inversion pair for the PTAT term} 0 -220 0 0 0.5 0.5 {}
T {Typed out by xschem/mksch.py from xschem/src/coqlo_ota.net; edit that file and rerun make netlist.} 0 -170 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VBN}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VREF06}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VREF12}
C {iopin.sym} -300 240 0 0 {name=p7 lab=FB}
C {iopin.sym} -300 280 0 0 {name=p8 lab=OUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mwide model=nfet_01v8_lvt spiceprefix=X W=160 L=2 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l_Mwide_d lab=dwide}
C {lab_pin.sym} -20 0 0 0 {name=l_Mwide_g lab=VREF06}
C {lab_pin.sym} 20 30 0 0 {name=l_Mwide_s lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l_Mwide_b lab=VSS}
T {32 units of 5/2 on VREF06, weak inversion, FB settles n kT/q ln 32 above VREF06} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=Mone model=nfet_01v8_lvt spiceprefix=X W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -30 0 0 {name=l_Mone_d lab=done}
C {lab_pin.sym} 400 0 0 0 {name=l_Mone_g lab=FB}
C {lab_pin.sym} 440 30 0 0 {name=l_Mone_s lab=tail}
C {lab_pin.sym} 440 0 0 0 {name=l_Mone_b lab=VSS}
T {one unit on the feedback side} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 0 {name=Mcwide model=nfet_01v8_lvt spiceprefix=X W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -30 0 0 {name=l_Mcwide_d lab=mir}
C {lab_pin.sym} 820 0 0 0 {name=l_Mcwide_g lab=VREF12}
C {lab_pin.sym} 860 30 0 0 {name=l_Mcwide_s lab=dwide}
C {lab_pin.sym} 860 0 0 0 {name=l_Mcwide_b lab=VSS}
T {low Vt keeps 0.32 V across it at ss, -40 C, 1.62 V} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 0 0 0 {name=Mcone model=nfet_01v8_lvt spiceprefix=X W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -30 0 0 {name=l_Mcone_d lab=OUT}
C {lab_pin.sym} 1240 0 0 0 {name=l_Mcone_g lab=VREF12}
C {lab_pin.sym} 1280 30 0 0 {name=l_Mcone_s lab=done}
C {lab_pin.sym} 1280 0 0 0 {name=l_Mcone_b lab=VSS}
T {matches Mcwide} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=Mld model=pfet_01v8_lvt spiceprefix=X W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 0 {name=l_Mld_d lab=mir}
C {lab_pin.sym} -20 200 0 0 {name=l_Mld_g lab=mir}
C {lab_pin.sym} 20 170 0 0 {name=l_Mld_s lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l_Mld_b lab=VDD}
T {mirror load, long because its drain follows VDD and Mlo's does not, small so its pole stays above 1 MHz} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 200 0 0 {name=Mlo model=pfet_01v8_lvt spiceprefix=X W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 230 0 0 {name=l_Mlo_d lab=OUT}
C {lab_pin.sym} 400 200 0 0 {name=l_Mlo_g lab=mir}
C {lab_pin.sym} 440 170 0 0 {name=l_Mlo_s lab=VDD}
C {lab_pin.sym} 440 200 0 0 {name=l_Mlo_b lab=VDD}
T {output side of the load, 0.6 mV of FB over 1.62 to 1.98 V} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=Mtail model=nfet_01v8 spiceprefix=X W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 170 0 0 {name=l_Mtail_d lab=tail}
C {lab_pin.sym} 820 200 0 0 {name=l_Mtail_g lab=VBN}
C {lab_pin.sym} 860 230 0 0 {name=l_Mtail_s lab=VSS}
C {lab_pin.sym} 860 200 0 0 {name=l_Mtail_b lab=VSS}
T {half of the bias diode, 0.2 uA} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 200 0 0 {name=Ccomp model=cap_mim_m3_1 spiceprefix=X W=20 L=20 MF=1}
C {lab_pin.sym} 1260 170 0 0 {name=l_Ccomp_c0 lab=OUT}
C {lab_pin.sym} 1260 230 0 0 {name=l_Ccomp_c1 lab=VSS}
T {about 0.8 pF dominant pole, loop crossover well below the follower pole} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=Cref model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
C {lab_pin.sym} 0 370 0 0 {name=l_Cref_c0 lab=VREF06}
C {lab_pin.sym} 0 430 0 0 {name=l_Cref_c1 lab=VSS}
T {decouples VREF06 inside the macro against the comparator's kick} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 400 0 0 {name=Mpre model=pfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 430 0 0 {name=l_Mpre_d lab=OUT}
C {lab_pin.sym} 400 400 0 0 {name=l_Mpre_g lab=EN}
C {lab_pin.sym} 440 370 0 0 {name=l_Mpre_s lab=VREF12}
C {lab_pin.sym} 440 400 0 0 {name=l_Mpre_b lab=VDD}
T {start-up boost: parks the follower gate at VREF12 while EN is low} 480 440 0 0 0.2 0.2 {}
