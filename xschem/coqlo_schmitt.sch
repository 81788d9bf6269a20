v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coqlo_schmitt: Schmitt shaper, pulse latch and hold of the discharge pulse} 0 -220 0 0 0.5 0.5 {}
T {Typed out by xschem/mksch.py from xschem/src/coqlo_schmitt.net; edit that file and rerun make netlist.} 0 -170 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 120 0 0 {name=p4 lab=IN}
C {iopin.sym} -300 160 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l_MP1_d lab=p1}
C {lab_pin.sym} -20 0 0 0 {name=l_MP1_g lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=l_MP1_s lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_MP1_b lab=VDD}
T {pull-up stack} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MP2 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 30 0 0 {name=l_MP2_d lab=outb}
C {lab_pin.sym} 400 0 0 0 {name=l_MP2_g lab=IN}
C {lab_pin.sym} 440 -30 0 0 {name=l_MP2_s lab=p1}
C {lab_pin.sym} 440 0 0 0 {name=l_MP2_b lab=VDD}
T {pull-up stack} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MN1 model=nfet_01v8 spiceprefix=X W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -30 0 0 {name=l_MN1_d lab=n1}
C {lab_pin.sym} 820 0 0 0 {name=l_MN1_g lab=IN}
C {lab_pin.sym} 860 30 0 0 {name=l_MN1_s lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l_MN1_b lab=VSS}
T {pull-down stack} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN2 model=nfet_01v8 spiceprefix=X W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -30 0 0 {name=l_MN2_d lab=outb}
C {lab_pin.sym} 1240 0 0 0 {name=l_MN2_g lab=IN}
C {lab_pin.sym} 1280 30 0 0 {name=l_MN2_s lab=n1}
C {lab_pin.sym} 1280 0 0 0 {name=l_MN2_b lab=VSS}
T {pull-down stack} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP3 model=pfet_01v8 spiceprefix=X W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 0 {name=l_MP3_d lab=p1}
C {lab_pin.sym} -20 200 0 0 {name=l_MP3_g lab=outb}
C {lab_pin.sym} 20 170 0 0 {name=l_MP3_s lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l_MP3_b lab=VDD}
T {sets the falling threshold} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MN3 model=nfet_01v8 spiceprefix=X W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 170 0 0 {name=l_MN3_d lab=n1}
C {lab_pin.sym} 400 200 0 0 {name=l_MN3_g lab=outb}
C {lab_pin.sym} 440 230 0 0 {name=l_MN3_s lab=VDD}
C {lab_pin.sym} 440 200 0 0 {name=l_MN3_b lab=VSS}
T {sets the rising threshold} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MP6 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 230 0 0 {name=l_MP6_d lab=pulse}
C {lab_pin.sym} 820 200 0 0 {name=l_MP6_g lab=outb}
C {lab_pin.sym} 860 170 0 0 {name=l_MP6_s lab=VDD}
C {lab_pin.sym} 860 200 0 0 {name=l_MP6_b lab=VDD}
T {NAND3 of outb, EN and back} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 200 0 0 {name=MP7 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 230 0 0 {name=l_MP7_d lab=pulse}
C {lab_pin.sym} 1240 200 0 0 {name=l_MP7_g lab=EN}
C {lab_pin.sym} 1280 170 0 0 {name=l_MP7_s lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l_MP7_b lab=VDD}
T {NAND3 of outb, EN and back} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP8 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 430 0 0 {name=l_MP8_d lab=pulse}
C {lab_pin.sym} -20 400 0 0 {name=l_MP8_g lab=back}
C {lab_pin.sym} 20 370 0 0 {name=l_MP8_s lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l_MP8_b lab=VDD}
T {NAND3 of outb, EN and back} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=MN10 model=nfet_01v8 spiceprefix=X W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 370 0 0 {name=l_MN10_d lab=pulse}
C {lab_pin.sym} 400 400 0 0 {name=l_MN10_g lab=outb}
C {lab_pin.sym} 440 430 0 0 {name=l_MN10_s lab=s1}
C {lab_pin.sym} 440 400 0 0 {name=l_MN10_b lab=VSS}
T {NAND3 of outb, EN and back, three in series at three times the minimum width} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 400 0 0 {name=MN11 model=nfet_01v8 spiceprefix=X W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 370 0 0 {name=l_MN11_d lab=s1}
C {lab_pin.sym} 820 400 0 0 {name=l_MN11_g lab=EN}
C {lab_pin.sym} 860 430 0 0 {name=l_MN11_s lab=s2}
C {lab_pin.sym} 860 400 0 0 {name=l_MN11_b lab=VSS}
T {NAND3 of outb, EN and back, three in series at three times the minimum width} 900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 400 0 0 {name=MN12 model=nfet_01v8 spiceprefix=X W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 370 0 0 {name=l_MN12_d lab=s2}
C {lab_pin.sym} 1240 400 0 0 {name=l_MN12_g lab=back}
C {lab_pin.sym} 1280 430 0 0 {name=l_MN12_s lab=VSS}
C {lab_pin.sym} 1280 400 0 0 {name=l_MN12_b lab=VSS}
T {NAND3 of outb, EN and back, three in series at three times the minimum width} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP9 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 630 0 0 {name=l_MP9_d lab=back}
C {lab_pin.sym} -20 600 0 0 {name=l_MP9_g lab=relb}
C {lab_pin.sym} 20 570 0 0 {name=l_MP9_s lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l_MP9_b lab=VDD}
T {NAND2 of relb and pulse} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 600 0 0 {name=MP10 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 630 0 0 {name=l_MP10_d lab=back}
C {lab_pin.sym} 400 600 0 0 {name=l_MP10_g lab=pulse}
C {lab_pin.sym} 440 570 0 0 {name=l_MP10_s lab=VDD}
C {lab_pin.sym} 440 600 0 0 {name=l_MP10_b lab=VDD}
T {NAND2 of relb and pulse} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=MN13 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 570 0 0 {name=l_MN13_d lab=back}
C {lab_pin.sym} 820 600 0 0 {name=l_MN13_g lab=relb}
C {lab_pin.sym} 860 630 0 0 {name=l_MN13_s lab=s3}
C {lab_pin.sym} 860 600 0 0 {name=l_MN13_b lab=VSS}
T {NAND2 of relb and pulse} 900 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=MN14 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 570 0 0 {name=l_MN14_d lab=s3}
C {lab_pin.sym} 1240 600 0 0 {name=l_MN14_g lab=pulse}
C {lab_pin.sym} 1280 630 0 0 {name=l_MN14_s lab=VSS}
C {lab_pin.sym} 1280 600 0 0 {name=l_MN14_b lab=VSS}
T {NAND2 of relb and pulse} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP5 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 830 0 0 {name=l_MP5_d lab=hold}
C {lab_pin.sym} -20 800 0 0 {name=l_MP5_g lab=pulse}
C {lab_pin.sym} 20 770 0 0 {name=l_MP5_s lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l_MP5_b lab=VDD}
T {fills CH in the microseconds between pulses} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 800 0 0 {name=RH1 model=res_high_po_0p35 spiceprefix=X L=257 mult=1}
C {lab_pin.sym} 420 770 0 0 {name=l_RH1_p lab=hold}
C {lab_pin.sym} 420 830 0 0 {name=l_RH1_m lab=r1}
C {lab_pin.sym} 400 800 0 0 {name=l_RH1_b lab=VSS}
T {about 1 MOhm in four pieces} 480 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 800 0 0 {name=RH2 model=res_high_po_0p35 spiceprefix=X L=257 mult=1}
C {lab_pin.sym} 840 770 0 0 {name=l_RH2_p lab=r1}
C {lab_pin.sym} 840 830 0 0 {name=l_RH2_m lab=r2}
C {lab_pin.sym} 820 800 0 0 {name=l_RH2_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 800 0 0 {name=RH3 model=res_high_po_0p35 spiceprefix=X L=257 mult=1}
C {lab_pin.sym} 1260 770 0 0 {name=l_RH3_p lab=r2}
C {lab_pin.sym} 1260 830 0 0 {name=l_RH3_m lab=r3}
C {lab_pin.sym} 1240 800 0 0 {name=l_RH3_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1000 0 0 {name=RH4 model=res_high_po_0p35 spiceprefix=X L=257 mult=1}
C {lab_pin.sym} 0 970 0 0 {name=l_RH4_p lab=r3}
C {lab_pin.sym} 0 1030 0 0 {name=l_RH4_m lab=rbot}
C {lab_pin.sym} -20 1000 0 0 {name=l_RH4_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 1000 0 0 {name=MN5 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 970 0 0 {name=l_MN5_d lab=rbot}
C {lab_pin.sym} 400 1000 0 0 {name=l_MN5_g lab=pulse}
C {lab_pin.sym} 440 1030 0 0 {name=l_MN5_s lab=ren}
C {lab_pin.sym} 440 1000 0 0 {name=l_MN5_b lab=VSS}
T {a few kOhm against RH} 480 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1000 0 0 {name=MN6 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 970 0 0 {name=l_MN6_d lab=ren}
C {lab_pin.sym} 820 1000 0 0 {name=l_MN6_g lab=EN}
C {lab_pin.sym} 860 1030 0 0 {name=l_MN6_s lab=VSS}
C {lab_pin.sym} 860 1000 0 0 {name=l_MN6_b lab=VSS}
T {opens RH while EN is low, so the parked node draws no current} 900 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1000 0 0 {name=CH model=cap_mim_m3_1 spiceprefix=X W=12 L=12 MF=1}
C {lab_pin.sym} 1260 970 0 0 {name=l_CH_c0 lab=hold}
C {lab_pin.sym} 1260 1030 0 0 {name=l_CH_c1 lab=VSS}
T {about 290 fF, a pulse of 212 ns at tt and 150 ns at ff, 105 C, 1.98 V, where the comparator stays high 99 ns} 1320 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MDP model=pfet_01v8_lvt spiceprefix=X W=1.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1230 0 0 {name=l_MDP_d lab=rel}
C {lab_pin.sym} -20 1200 0 0 {name=l_MDP_g lab=hold}
C {lab_pin.sym} 20 1170 0 0 {name=l_MDP_s lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l_MDP_b lab=VDD}
T {with MDN, a threshold near a fixed share of VDD, so the hold alone moves under 2 ns over 1.62 to 1.98 V} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1200 0 0 {name=MDN model=nfet_01v8_lvt spiceprefix=X W=1.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1170 0 0 {name=l_MDN_d lab=rel}
C {lab_pin.sym} 400 1200 0 0 {name=l_MDN_g lab=hold}
C {lab_pin.sym} 440 1230 0 0 {name=l_MDN_s lab=VSS}
C {lab_pin.sym} 440 1200 0 0 {name=l_MDN_b lab=VSS}
T {long: at 0.15 um the threshold fell from 48% to 44% of VDD over 1.62 to 1.98 V (ss, -40 C)} 480 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1200 0 0 {name=MP11 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1230 0 0 {name=l_MP11_d lab=relb}
C {lab_pin.sym} 820 1200 0 0 {name=l_MP11_g lab=rel}
C {lab_pin.sym} 860 1170 0 0 {name=l_MP11_s lab=VDD}
C {lab_pin.sym} 860 1200 0 0 {name=l_MP11_b lab=VDD}
T {squares the slow edge of rel} 900 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1200 0 0 {name=MN15 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 1170 0 0 {name=l_MN15_d lab=relb}
C {lab_pin.sym} 1240 1200 0 0 {name=l_MN15_g lab=rel}
C {lab_pin.sym} 1280 1230 0 0 {name=l_MN15_s lab=VSS}
C {lab_pin.sym} 1280 1200 0 0 {name=l_MN15_b lab=VSS}
T {squares the slow edge of rel} 1320 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPEN model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1430 0 0 {name=l_MPEN_d lab=hold}
C {lab_pin.sym} -20 1400 0 0 {name=l_MPEN_g lab=EN}
C {lab_pin.sym} 20 1370 0 0 {name=l_MPEN_s lab=VDD}
C {lab_pin.sym} 20 1400 0 0 {name=l_MPEN_b lab=VDD}
T {parks the hold node at VDD} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1400 0 0 {name=MP12 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1430 0 0 {name=l_MP12_d lab=pulse_b}
C {lab_pin.sym} 400 1400 0 0 {name=l_MP12_g lab=pulse}
C {lab_pin.sym} 440 1370 0 0 {name=l_MP12_s lab=VDD}
C {lab_pin.sym} 440 1400 0 0 {name=l_MP12_b lab=VDD}
T {buffer} 480 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1400 0 0 {name=MN16 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1370 0 0 {name=l_MN16_d lab=pulse_b}
C {lab_pin.sym} 820 1400 0 0 {name=l_MN16_g lab=pulse}
C {lab_pin.sym} 860 1430 0 0 {name=l_MN16_s lab=VSS}
C {lab_pin.sym} 860 1400 0 0 {name=l_MN16_b lab=VSS}
T {buffer} 900 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1400 0 0 {name=MP4 model=pfet_01v8 spiceprefix=X W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 1430 0 0 {name=l_MP4_d lab=OUT}
C {lab_pin.sym} 1240 1400 0 0 {name=l_MP4_g lab=pulse_b}
C {lab_pin.sym} 1280 1370 0 0 {name=l_MP4_s lab=VDD}
C {lab_pin.sym} 1280 1400 0 0 {name=l_MP4_b lab=VDD}
T {drives the discharge gate and the divider clock} 1320 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MN4 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1570 0 0 {name=l_MN4_d lab=OUT}
C {lab_pin.sym} -20 1600 0 0 {name=l_MN4_g lab=pulse_b}
C {lab_pin.sym} 20 1630 0 0 {name=l_MN4_s lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l_MN4_b lab=VSS}
T {drives the discharge gate and the divider clock} 60 1640 0 0 0.2 0.2 {}
T {estimated wire loads} 0 1840 0 0 0.3 0.3 {}
C {capa.sym} 0 1900 0 0 {name=Cw1 m=1 value=3.0f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1870 0 0 {name=l_w1_p lab=back}
C {lab_pin.sym} 0 1930 0 0 {name=l_w1_m lab=VSS}
C {capa.sym} 80 1900 0 0 {name=Cw2 m=1 value=3.4f footprint=1206 device="wire load"}
C {lab_pin.sym} 80 1870 0 0 {name=l_w2_p lab=hold}
C {lab_pin.sym} 80 1930 0 0 {name=l_w2_m lab=VSS}
C {capa.sym} 160 1900 0 0 {name=Cw3 m=1 value=2.2f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 1870 0 0 {name=l_w3_p lab=n1}
C {lab_pin.sym} 160 1930 0 0 {name=l_w3_m lab=VSS}
C {capa.sym} 240 1900 0 0 {name=Cw4 m=1 value=3.4f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 1870 0 0 {name=l_w4_p lab=outb}
C {lab_pin.sym} 240 1930 0 0 {name=l_w4_m lab=VSS}
C {capa.sym} 320 1900 0 0 {name=Cw5 m=1 value=2.2f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 1870 0 0 {name=l_w5_p lab=p1}
C {lab_pin.sym} 320 1930 0 0 {name=l_w5_m lab=VSS}
C {capa.sym} 400 1900 0 0 {name=Cw6 m=1 value=5.0f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 1870 0 0 {name=l_w6_p lab=pulse}
C {lab_pin.sym} 400 1930 0 0 {name=l_w6_m lab=VSS}
C {capa.sym} 480 1900 0 0 {name=Cw7 m=1 value=2.6f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 1870 0 0 {name=l_w7_p lab=pulse_b}
C {lab_pin.sym} 480 1930 0 0 {name=l_w7_m lab=VSS}
C {capa.sym} 560 1900 0 0 {name=Cw8 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 1870 0 0 {name=l_w8_p lab=r1}
C {lab_pin.sym} 560 1930 0 0 {name=l_w8_m lab=VSS}
C {capa.sym} 640 1900 0 0 {name=Cw9 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 1870 0 0 {name=l_w9_p lab=r2}
C {lab_pin.sym} 640 1930 0 0 {name=l_w9_m lab=VSS}
C {capa.sym} 720 1900 0 0 {name=Cw10 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 1870 0 0 {name=l_w10_p lab=r3}
C {lab_pin.sym} 720 1930 0 0 {name=l_w10_m lab=VSS}
C {capa.sym} 800 1900 0 0 {name=Cw11 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 1870 0 0 {name=l_w11_p lab=rbot}
C {lab_pin.sym} 800 1930 0 0 {name=l_w11_m lab=VSS}
C {capa.sym} 880 1900 0 0 {name=Cw12 m=1 value=2.6f footprint=1206 device="wire load"}
C {lab_pin.sym} 880 1870 0 0 {name=l_w12_p lab=rel}
C {lab_pin.sym} 880 1930 0 0 {name=l_w12_m lab=VSS}
C {capa.sym} 0 2020 0 0 {name=Cw13 m=1 value=2.6f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1990 0 0 {name=l_w13_p lab=relb}
C {lab_pin.sym} 0 2050 0 0 {name=l_w13_m lab=VSS}
C {capa.sym} 80 2020 0 0 {name=Cw14 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 80 1990 0 0 {name=l_w14_p lab=ren}
C {lab_pin.sym} 80 2050 0 0 {name=l_w14_m lab=VSS}
C {capa.sym} 160 2020 0 0 {name=Cw15 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 1990 0 0 {name=l_w15_p lab=s1}
C {lab_pin.sym} 160 2050 0 0 {name=l_w15_m lab=VSS}
C {capa.sym} 240 2020 0 0 {name=Cw16 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 1990 0 0 {name=l_w16_p lab=s2}
C {lab_pin.sym} 240 2050 0 0 {name=l_w16_m lab=VSS}
C {capa.sym} 320 2020 0 0 {name=Cw17 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 1990 0 0 {name=l_w17_p lab=s3}
C {lab_pin.sym} 320 2050 0 0 {name=l_w17_m lab=VSS}
