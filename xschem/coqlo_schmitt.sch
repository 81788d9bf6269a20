v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coqlo_schmitt: Schmitt shaper and hold of the discharge pulse} 0 -220 0 0 0.5 0.5 {}
T {Typed out by xschem/mksch.py from xschem/src/coqlo_schmitt.net; edit that file and rerun make netlist.} 0 -170 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VBN}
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
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MP5 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 230 0 0 {name=l_MP5_d lab=hold}
C {lab_pin.sym} 820 200 0 0 {name=l_MP5_g lab=outb}
C {lab_pin.sym} 860 170 0 0 {name=l_MP5_s lab=VDD}
C {lab_pin.sym} 860 200 0 0 {name=l_MP5_b lab=VDD}
T {fast edge at the start of the pulse} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=MN5 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 170 0 0 {name=l_MN5_d lab=hold}
C {lab_pin.sym} 1240 200 0 0 {name=l_MN5_g lab=outb}
C {lab_pin.sym} 1280 230 0 0 {name=l_MN5_s lab=starve}
C {lab_pin.sym} 1280 200 0 0 {name=l_MN5_b lab=VSS}
T {switch of the slow edge} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN6 model=nfet_01v8 spiceprefix=X W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 0 {name=l_MN6_d lab=starve}
C {lab_pin.sym} -20 400 0 0 {name=l_MN6_g lab=VBN}
C {lab_pin.sym} 20 430 0 0 {name=l_MN6_s lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l_MN6_b lab=VSS}
T {same as the bias diode, 0.4 uA from VREF12 and flat in VDD} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=MC model=nfet_01v8 spiceprefix=X W=3.75 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 370 0 0 {name=l_MC_d lab=VSS}
C {lab_pin.sym} 400 400 0 0 {name=l_MC_g lab=hold}
C {lab_pin.sym} 440 430 0 0 {name=l_MC_s lab=VSS}
C {lab_pin.sym} 440 400 0 0 {name=l_MC_b lab=VSS}
T {65 fF, sets the hold and places code 32 near 98.7 kHz} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 400 0 0 {name=MP7 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 430 0 0 {name=l_MP7_d lab=holdb}
C {lab_pin.sym} 820 400 0 0 {name=l_MP7_g lab=hold}
C {lab_pin.sym} 860 370 0 0 {name=l_MP7_s lab=VDD}
C {lab_pin.sym} 860 400 0 0 {name=l_MP7_b lab=VDD}
T {squares the slow edge} 900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 400 0 0 {name=MN7 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 370 0 0 {name=l_MN7_d lab=holdb}
C {lab_pin.sym} 1240 400 0 0 {name=l_MN7_g lab=hold}
C {lab_pin.sym} 1280 430 0 0 {name=l_MN7_s lab=VSS}
C {lab_pin.sym} 1280 400 0 0 {name=l_MN7_b lab=VSS}
T {squares the slow edge} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP4 model=pfet_01v8 spiceprefix=X W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 630 0 0 {name=l_MP4_d lab=OUT}
C {lab_pin.sym} -20 600 0 0 {name=l_MP4_g lab=holdb}
C {lab_pin.sym} 20 570 0 0 {name=l_MP4_s lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l_MP4_b lab=VDD}
T {drives the discharge gate and the divider clock} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=MN4 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 570 0 0 {name=l_MN4_d lab=OUT}
C {lab_pin.sym} 400 600 0 0 {name=l_MN4_g lab=holdb}
C {lab_pin.sym} 440 630 0 0 {name=l_MN4_s lab=VSS}
C {lab_pin.sym} 440 600 0 0 {name=l_MN4_b lab=VSS}
T {drives the discharge gate and the divider clock} 480 640 0 0 0.2 0.2 {}
T {estimated wire loads} 0 840 0 0 0.3 0.3 {}
C {capa.sym} 0 900 0 0 {name=Cw1 m=1 value=3.0f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 870 0 0 {name=l_w1_p lab=hold}
C {lab_pin.sym} 0 930 0 0 {name=l_w1_m lab=VSS}
C {capa.sym} 80 900 0 0 {name=Cw2 m=1 value=2.6f footprint=1206 device="wire load"}
C {lab_pin.sym} 80 870 0 0 {name=l_w2_p lab=holdb}
C {lab_pin.sym} 80 930 0 0 {name=l_w2_m lab=VSS}
C {capa.sym} 160 900 0 0 {name=Cw3 m=1 value=2.2f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 870 0 0 {name=l_w3_p lab=n1}
C {lab_pin.sym} 160 930 0 0 {name=l_w3_m lab=VSS}
C {capa.sym} 240 900 0 0 {name=Cw4 m=1 value=3.4f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 870 0 0 {name=l_w4_p lab=outb}
C {lab_pin.sym} 240 930 0 0 {name=l_w4_m lab=VSS}
C {capa.sym} 320 900 0 0 {name=Cw5 m=1 value=2.2f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 870 0 0 {name=l_w5_p lab=p1}
C {lab_pin.sym} 320 930 0 0 {name=l_w5_m lab=VSS}
C {capa.sym} 400 900 0 0 {name=Cw6 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 870 0 0 {name=l_w6_p lab=starve}
C {lab_pin.sym} 400 930 0 0 {name=l_w6_m lab=VSS}
