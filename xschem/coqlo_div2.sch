v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coqlo_div2: Divide-by-two toggle flip-flop with reset} 0 -220 0 0 0.5 0.5 {}
T {Typed out by xschem/mksch.py from xschem/src/coqlo_div2.net; edit that file and rerun make netlist.} 0 -170 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 120 0 0 {name=p4 lab=CLK}
C {iopin.sym} -300 160 0 0 {name=p5 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l_MP1_d lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l_MP1_g lab=CLK}
C {lab_pin.sym} 20 -30 0 0 {name=l_MP1_s lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_MP1_b lab=VDD}
T {local clock inverter} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MN1 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -30 0 0 {name=l_MN1_d lab=clkb}
C {lab_pin.sym} 400 0 0 0 {name=l_MN1_g lab=CLK}
C {lab_pin.sym} 440 30 0 0 {name=l_MN1_s lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l_MN1_b lab=VSS}
T {local clock inverter} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MP2 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 30 0 0 {name=l_MP2_d lab=clkp}
C {lab_pin.sym} 820 0 0 0 {name=l_MP2_g lab=clkb}
C {lab_pin.sym} 860 -30 0 0 {name=l_MP2_s lab=VDD}
C {lab_pin.sym} 860 0 0 0 {name=l_MP2_b lab=VDD}
T {local clock inverter} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN2 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -30 0 0 {name=l_MN2_d lab=clkp}
C {lab_pin.sym} 1240 0 0 0 {name=l_MN2_g lab=clkb}
C {lab_pin.sym} 1280 30 0 0 {name=l_MN2_s lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l_MN2_b lab=VSS}
T {local clock inverter} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP3 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 0 {name=l_MP3_d lab=enb}
C {lab_pin.sym} -20 200 0 0 {name=l_MP3_g lab=EN}
C {lab_pin.sym} 20 170 0 0 {name=l_MP3_s lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l_MP3_b lab=VDD}
T {minimum inverter} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MN3 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 170 0 0 {name=l_MN3_d lab=enb}
C {lab_pin.sym} 400 200 0 0 {name=l_MN3_g lab=EN}
C {lab_pin.sym} 440 230 0 0 {name=l_MN3_s lab=VSS}
C {lab_pin.sym} 440 200 0 0 {name=l_MN3_b lab=VSS}
T {minimum inverter} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MP4 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 230 0 0 {name=l_MP4_d lab=m1}
C {lab_pin.sym} 820 200 0 0 {name=l_MP4_g lab=clkp}
C {lab_pin.sym} 860 170 0 0 {name=l_MP4_s lab=s3}
C {lab_pin.sym} 860 200 0 0 {name=l_MP4_b lab=VDD}
T {minimum gate} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=MN4 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 170 0 0 {name=l_MN4_d lab=m1}
C {lab_pin.sym} 1240 200 0 0 {name=l_MN4_g lab=clkb}
C {lab_pin.sym} 1280 230 0 0 {name=l_MN4_s lab=s3}
C {lab_pin.sym} 1280 200 0 0 {name=l_MN4_b lab=VSS}
T {minimum gate} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP5 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 430 0 0 {name=l_MP5_d lab=m2}
C {lab_pin.sym} -20 400 0 0 {name=l_MP5_g lab=m1}
C {lab_pin.sym} 20 370 0 0 {name=l_MP5_s lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l_MP5_b lab=VDD}
T {NAND with EN} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 400 0 0 {name=MP6 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 430 0 0 {name=l_MP6_d lab=m2}
C {lab_pin.sym} 400 400 0 0 {name=l_MP6_g lab=EN}
C {lab_pin.sym} 440 370 0 0 {name=l_MP6_s lab=VDD}
C {lab_pin.sym} 440 400 0 0 {name=l_MP6_b lab=VDD}
T {NAND with EN} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 400 0 0 {name=MN5 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 370 0 0 {name=l_MN5_d lab=m2}
C {lab_pin.sym} 820 400 0 0 {name=l_MN5_g lab=m1}
C {lab_pin.sym} 860 430 0 0 {name=l_MN5_s lab=mn}
C {lab_pin.sym} 860 400 0 0 {name=l_MN5_b lab=VSS}
T {NAND with EN} 900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 400 0 0 {name=MN6 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 370 0 0 {name=l_MN6_d lab=mn}
C {lab_pin.sym} 1240 400 0 0 {name=l_MN6_g lab=EN}
C {lab_pin.sym} 1280 430 0 0 {name=l_MN6_s lab=VSS}
C {lab_pin.sym} 1280 400 0 0 {name=l_MN6_b lab=VSS}
T {NAND with EN} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP7 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 630 0 0 {name=l_MP7_d lab=m3}
C {lab_pin.sym} -20 600 0 0 {name=l_MP7_g lab=m2}
C {lab_pin.sym} 20 570 0 0 {name=l_MP7_s lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l_MP7_b lab=VDD}
T {keeper, minimum} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=MN7 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 570 0 0 {name=l_MN7_d lab=m3}
C {lab_pin.sym} 400 600 0 0 {name=l_MN7_g lab=m2}
C {lab_pin.sym} 440 630 0 0 {name=l_MN7_s lab=VSS}
C {lab_pin.sym} 440 600 0 0 {name=l_MN7_b lab=VSS}
T {keeper, minimum} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=MP8 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 630 0 0 {name=l_MP8_d lab=m1}
C {lab_pin.sym} 820 600 0 0 {name=l_MP8_g lab=clkb}
C {lab_pin.sym} 860 570 0 0 {name=l_MP8_s lab=m3}
C {lab_pin.sym} 860 600 0 0 {name=l_MP8_b lab=VDD}
T {keeper gate} 900 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=MN8 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 570 0 0 {name=l_MN8_d lab=m1}
C {lab_pin.sym} 1240 600 0 0 {name=l_MN8_g lab=clkp}
C {lab_pin.sym} 1280 630 0 0 {name=l_MN8_s lab=m3}
C {lab_pin.sym} 1280 600 0 0 {name=l_MN8_b lab=VSS}
T {keeper gate} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP9 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 830 0 0 {name=l_MP9_d lab=s1}
C {lab_pin.sym} -20 800 0 0 {name=l_MP9_g lab=clkb}
C {lab_pin.sym} 20 770 0 0 {name=l_MP9_s lab=m2}
C {lab_pin.sym} 20 800 0 0 {name=l_MP9_b lab=VDD}
T {minimum gate} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=MN9 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 770 0 0 {name=l_MN9_d lab=s1}
C {lab_pin.sym} 400 800 0 0 {name=l_MN9_g lab=clkp}
C {lab_pin.sym} 440 830 0 0 {name=l_MN9_s lab=m2}
C {lab_pin.sym} 440 800 0 0 {name=l_MN9_b lab=VSS}
T {minimum gate} 480 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 800 0 0 {name=MP10 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 830 0 0 {name=l_MP10_d lab=sp}
C {lab_pin.sym} 820 800 0 0 {name=l_MP10_g lab=s1}
C {lab_pin.sym} 860 770 0 0 {name=l_MP10_s lab=VDD}
C {lab_pin.sym} 860 800 0 0 {name=l_MP10_b lab=VDD}
T {NOR with the reset} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 800 0 0 {name=MP11 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 830 0 0 {name=l_MP11_d lab=s2}
C {lab_pin.sym} 1240 800 0 0 {name=l_MP11_g lab=enb}
C {lab_pin.sym} 1280 770 0 0 {name=l_MP11_s lab=sp}
C {lab_pin.sym} 1280 800 0 0 {name=l_MP11_b lab=VDD}
T {NOR with the reset} 1320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN10 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 0 {name=l_MN10_d lab=s2}
C {lab_pin.sym} -20 1000 0 0 {name=l_MN10_g lab=s1}
C {lab_pin.sym} 20 1030 0 0 {name=l_MN10_s lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l_MN10_b lab=VSS}
T {NOR with the reset} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1000 0 0 {name=MN11 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 970 0 0 {name=l_MN11_d lab=s2}
C {lab_pin.sym} 400 1000 0 0 {name=l_MN11_g lab=enb}
C {lab_pin.sym} 440 1030 0 0 {name=l_MN11_s lab=VSS}
C {lab_pin.sym} 440 1000 0 0 {name=l_MN11_b lab=VSS}
T {NOR with the reset} 480 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1000 0 0 {name=MP12 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1030 0 0 {name=l_MP12_d lab=s3}
C {lab_pin.sym} 820 1000 0 0 {name=l_MP12_g lab=s2}
C {lab_pin.sym} 860 970 0 0 {name=l_MP12_s lab=VDD}
C {lab_pin.sym} 860 1000 0 0 {name=l_MP12_b lab=VDD}
T {keeper, minimum} 900 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1000 0 0 {name=MN12 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 970 0 0 {name=l_MN12_d lab=s3}
C {lab_pin.sym} 1240 1000 0 0 {name=l_MN12_g lab=s2}
C {lab_pin.sym} 1280 1030 0 0 {name=l_MN12_s lab=VSS}
C {lab_pin.sym} 1280 1000 0 0 {name=l_MN12_b lab=VSS}
T {keeper, minimum} 1320 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP13 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1230 0 0 {name=l_MP13_d lab=s1}
C {lab_pin.sym} -20 1200 0 0 {name=l_MP13_g lab=clkp}
C {lab_pin.sym} 20 1170 0 0 {name=l_MP13_s lab=s3}
C {lab_pin.sym} 20 1200 0 0 {name=l_MP13_b lab=VDD}
T {keeper gate} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=MN13 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1170 0 0 {name=l_MN13_d lab=s1}
C {lab_pin.sym} 400 1200 0 0 {name=l_MN13_g lab=clkb}
C {lab_pin.sym} 440 1230 0 0 {name=l_MN13_s lab=s3}
C {lab_pin.sym} 440 1200 0 0 {name=l_MN13_b lab=VSS}
T {keeper gate} 480 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1200 0 0 {name=MP14 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1230 0 0 {name=l_MP14_d lab=qb}
C {lab_pin.sym} 820 1200 0 0 {name=l_MP14_g lab=s2}
C {lab_pin.sym} 860 1170 0 0 {name=l_MP14_s lab=VDD}
C {lab_pin.sym} 860 1200 0 0 {name=l_MP14_b lab=VDD}
T {isolates s2 from the load} 900 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1200 0 0 {name=MN14 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 1170 0 0 {name=l_MN14_d lab=qb}
C {lab_pin.sym} 1240 1200 0 0 {name=l_MN14_g lab=s2}
C {lab_pin.sym} 1280 1230 0 0 {name=l_MN14_s lab=VSS}
C {lab_pin.sym} 1280 1200 0 0 {name=l_MN14_b lab=VSS}
T {isolates s2 from the load} 1320 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MP15 model=pfet_01v8 spiceprefix=X W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1430 0 0 {name=l_MP15_d lab=Q}
C {lab_pin.sym} -20 1400 0 0 {name=l_MP15_g lab=qb}
C {lab_pin.sym} 20 1370 0 0 {name=l_MP15_s lab=VDD}
C {lab_pin.sym} 20 1400 0 0 {name=l_MP15_b lab=VDD}
T {about 1 ns edges into 50 fF} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1400 0 0 {name=MN15 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1370 0 0 {name=l_MN15_d lab=Q}
C {lab_pin.sym} 400 1400 0 0 {name=l_MN15_g lab=qb}
C {lab_pin.sym} 440 1430 0 0 {name=l_MN15_s lab=VSS}
C {lab_pin.sym} 440 1400 0 0 {name=l_MN15_b lab=VSS}
T {about 1 ns edges into 50 fF} 480 1440 0 0 0.2 0.2 {}
T {estimated wire loads} 0 1640 0 0 0.3 0.3 {}
C {capa.sym} 0 1700 0 0 {name=Cw1 m=1 value=4.2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1670 0 0 {name=l_w1_p lab=clkb}
C {lab_pin.sym} 0 1730 0 0 {name=l_w1_m lab=VSS}
C {capa.sym} 80 1700 0 0 {name=Cw2 m=1 value=3.4f footprint=1206 device="wire load"}
C {lab_pin.sym} 80 1670 0 0 {name=l_w2_p lab=clkp}
C {lab_pin.sym} 80 1730 0 0 {name=l_w2_m lab=VSS}
C {capa.sym} 160 1700 0 0 {name=Cw3 m=1 value=2.6f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 1670 0 0 {name=l_w3_p lab=enb}
C {lab_pin.sym} 160 1730 0 0 {name=l_w3_m lab=VSS}
C {capa.sym} 240 1700 0 0 {name=Cw4 m=1 value=3.4f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 1670 0 0 {name=l_w4_p lab=m1}
C {lab_pin.sym} 240 1730 0 0 {name=l_w4_m lab=VSS}
C {capa.sym} 320 1700 0 0 {name=Cw5 m=1 value=3.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 1670 0 0 {name=l_w5_p lab=m2}
C {lab_pin.sym} 320 1730 0 0 {name=l_w5_m lab=VSS}
C {capa.sym} 400 1700 0 0 {name=Cw6 m=1 value=2.6f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 1670 0 0 {name=l_w6_p lab=m3}
C {lab_pin.sym} 400 1730 0 0 {name=l_w6_m lab=VSS}
C {capa.sym} 480 1700 0 0 {name=Cw7 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 1670 0 0 {name=l_w7_p lab=mn}
C {lab_pin.sym} 480 1730 0 0 {name=l_w7_m lab=VSS}
C {capa.sym} 560 1700 0 0 {name=Cw8 m=1 value=2.6f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 1670 0 0 {name=l_w8_p lab=qb}
C {lab_pin.sym} 560 1730 0 0 {name=l_w8_m lab=VSS}
C {capa.sym} 640 1700 0 0 {name=Cw9 m=1 value=3.4f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 1670 0 0 {name=l_w9_p lab=s1}
C {lab_pin.sym} 640 1730 0 0 {name=l_w9_m lab=VSS}
C {capa.sym} 720 1700 0 0 {name=Cw10 m=1 value=3.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 1670 0 0 {name=l_w10_p lab=s2}
C {lab_pin.sym} 720 1730 0 0 {name=l_w10_m lab=VSS}
C {capa.sym} 800 1700 0 0 {name=Cw11 m=1 value=3.4f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 1670 0 0 {name=l_w11_p lab=s3}
C {lab_pin.sym} 800 1730 0 0 {name=l_w11_m lab=VSS}
C {capa.sym} 880 1700 0 0 {name=Cw12 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 880 1670 0 0 {name=l_w12_p lab=sp}
C {lab_pin.sym} 880 1730 0 0 {name=l_w12_m lab=VSS}
