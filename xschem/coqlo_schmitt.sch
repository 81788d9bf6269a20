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
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MP5 model=pfet_01v8 spiceprefix=X W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 230 0 0 {name=l_MP5_d lab=hold}
C {lab_pin.sym} 820 200 0 0 {name=l_MP5_g lab=outb}
C {lab_pin.sym} 860 170 0 0 {name=l_MP5_s lab=VDD}
C {lab_pin.sym} 860 200 0 0 {name=l_MP5_b lab=VDD}
T {fills CH to VDD within a few ns while the comparator is high} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=MN5 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 170 0 0 {name=l_MN5_d lab=hold}
C {lab_pin.sym} 1240 200 0 0 {name=l_MN5_g lab=outb}
C {lab_pin.sym} 1280 230 0 0 {name=l_MN5_s lab=rtop}
C {lab_pin.sym} 1280 200 0 0 {name=l_MN5_b lab=VSS}
T {switch of the slow edge, a few kOhm against RH} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=RH1 model=res_high_po_0p35 spiceprefix=X L=257 mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l_RH1_p lab=rtop}
C {lab_pin.sym} 0 430 0 0 {name=l_RH1_m lab=r1}
C {lab_pin.sym} -20 400 0 0 {name=l_RH1_b lab=VSS}
T {about 1 MOhm in four pieces, poly and MIM so the hold moves little with temperature} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 400 0 0 {name=RH2 model=res_high_po_0p35 spiceprefix=X L=257 mult=1}
C {lab_pin.sym} 420 370 0 0 {name=l_RH2_p lab=r1}
C {lab_pin.sym} 420 430 0 0 {name=l_RH2_m lab=r2}
C {lab_pin.sym} 400 400 0 0 {name=l_RH2_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 400 0 0 {name=RH3 model=res_high_po_0p35 spiceprefix=X L=257 mult=1}
C {lab_pin.sym} 840 370 0 0 {name=l_RH3_p lab=r2}
C {lab_pin.sym} 840 430 0 0 {name=l_RH3_m lab=r3}
C {lab_pin.sym} 820 400 0 0 {name=l_RH3_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 400 0 0 {name=RH4 model=res_high_po_0p35 spiceprefix=X L=257 mult=1}
C {lab_pin.sym} 1260 370 0 0 {name=l_RH4_p lab=r3}
C {lab_pin.sym} 1260 430 0 0 {name=l_RH4_m lab=VSS}
C {lab_pin.sym} 1240 400 0 0 {name=l_RH4_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CH model=cap_mim_m3_1 spiceprefix=X W=10 L=10 MF=1}
C {lab_pin.sym} 0 570 0 0 {name=l_CH_c0 lab=hold}
C {lab_pin.sym} 0 630 0 0 {name=l_CH_c1 lab=VSS}
T {about 200 fF, sets the hold and places code 32 near 98.7 kHz} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 600 0 0 {name=MDP model=pfet_01v8_lvt spiceprefix=X W=1.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 630 0 0 {name=l_MDP_d lab=rel}
C {lab_pin.sym} 400 600 0 0 {name=l_MDP_g lab=hold}
C {lab_pin.sym} 440 570 0 0 {name=l_MDP_s lab=VDD}
C {lab_pin.sym} 440 600 0 0 {name=l_MDP_b lab=VDD}
T {threshold near VDD/2 at every corner} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 600 0 0 {name=MDN model=nfet_01v8_lvt spiceprefix=X W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 570 0 0 {name=l_MDN_d lab=rel}
C {lab_pin.sym} 820 600 0 0 {name=l_MDN_g lab=hold}
C {lab_pin.sym} 860 630 0 0 {name=l_MDN_s lab=VSS}
C {lab_pin.sym} 860 600 0 0 {name=l_MDN_b lab=VSS}
T {threshold near VDD/2 at every corner} 900 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 600 0 0 {name=MPEN model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 630 0 0 {name=l_MPEN_d lab=hold}
C {lab_pin.sym} 1240 600 0 0 {name=l_MPEN_g lab=EN}
C {lab_pin.sym} 1280 570 0 0 {name=l_MPEN_s lab=VDD}
C {lab_pin.sym} 1280 600 0 0 {name=l_MPEN_b lab=VDD}
T {parks the hold node at VDD} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP6 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 830 0 0 {name=l_MP6_d lab=pulse}
C {lab_pin.sym} -20 800 0 0 {name=l_MP6_g lab=outb}
C {lab_pin.sym} 20 770 0 0 {name=l_MP6_s lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l_MP6_b lab=VDD}
T {NAND of outb and rel} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=MP7 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 830 0 0 {name=l_MP7_d lab=pulse}
C {lab_pin.sym} 400 800 0 0 {name=l_MP7_g lab=rel}
C {lab_pin.sym} 440 770 0 0 {name=l_MP7_s lab=VDD}
C {lab_pin.sym} 440 800 0 0 {name=l_MP7_b lab=VDD}
T {NAND of outb and rel} 480 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=MN10 model=nfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 770 0 0 {name=l_MN10_d lab=pulse}
C {lab_pin.sym} 820 800 0 0 {name=l_MN10_g lab=outb}
C {lab_pin.sym} 860 830 0 0 {name=l_MN10_s lab=nand}
C {lab_pin.sym} 860 800 0 0 {name=l_MN10_b lab=VSS}
T {NAND of outb and rel} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=MN11 model=nfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 770 0 0 {name=l_MN11_d lab=nand}
C {lab_pin.sym} 1240 800 0 0 {name=l_MN11_g lab=rel}
C {lab_pin.sym} 1280 830 0 0 {name=l_MN11_s lab=VSS}
C {lab_pin.sym} 1280 800 0 0 {name=l_MN11_b lab=VSS}
T {NAND of outb and rel} 1320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP11 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1030 0 0 {name=l_MP11_d lab=pulse_b}
C {lab_pin.sym} -20 1000 0 0 {name=l_MP11_g lab=pulse}
C {lab_pin.sym} 20 970 0 0 {name=l_MP11_s lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l_MP11_b lab=VDD}
T {squares the slow edge of rel} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1000 0 0 {name=MN12 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 970 0 0 {name=l_MN12_d lab=pulse_b}
C {lab_pin.sym} 400 1000 0 0 {name=l_MN12_g lab=pulse}
C {lab_pin.sym} 440 1030 0 0 {name=l_MN12_s lab=VSS}
C {lab_pin.sym} 440 1000 0 0 {name=l_MN12_b lab=VSS}
T {squares the slow edge of rel} 480 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1000 0 0 {name=MP4 model=pfet_01v8 spiceprefix=X W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1030 0 0 {name=l_MP4_d lab=OUT}
C {lab_pin.sym} 820 1000 0 0 {name=l_MP4_g lab=pulse_b}
C {lab_pin.sym} 860 970 0 0 {name=l_MP4_s lab=VDD}
C {lab_pin.sym} 860 1000 0 0 {name=l_MP4_b lab=VDD}
T {drives the discharge gate and the divider clock} 900 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1000 0 0 {name=MN4 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 970 0 0 {name=l_MN4_d lab=OUT}
C {lab_pin.sym} 1240 1000 0 0 {name=l_MN4_g lab=pulse_b}
C {lab_pin.sym} 1280 1030 0 0 {name=l_MN4_s lab=VSS}
C {lab_pin.sym} 1280 1000 0 0 {name=l_MN4_b lab=VSS}
T {drives the discharge gate and the divider clock} 1320 1040 0 0 0.2 0.2 {}
T {estimated wire loads} 0 1240 0 0 0.3 0.3 {}
C {capa.sym} 0 1300 0 0 {name=Cw1 m=1 value=3.4f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1270 0 0 {name=l_w1_p lab=hold}
C {lab_pin.sym} 0 1330 0 0 {name=l_w1_m lab=VSS}
C {capa.sym} 80 1300 0 0 {name=Cw2 m=1 value=2.2f footprint=1206 device="wire load"}
C {lab_pin.sym} 80 1270 0 0 {name=l_w2_p lab=n1}
C {lab_pin.sym} 80 1330 0 0 {name=l_w2_m lab=VSS}
C {capa.sym} 160 1300 0 0 {name=Cw3 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 1270 0 0 {name=l_w3_p lab=nand}
C {lab_pin.sym} 160 1330 0 0 {name=l_w3_m lab=VSS}
C {capa.sym} 240 1300 0 0 {name=Cw4 m=1 value=4.2f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 1270 0 0 {name=l_w4_p lab=outb}
C {lab_pin.sym} 240 1330 0 0 {name=l_w4_m lab=VSS}
C {capa.sym} 320 1300 0 0 {name=Cw5 m=1 value=2.2f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 1270 0 0 {name=l_w5_p lab=p1}
C {lab_pin.sym} 320 1330 0 0 {name=l_w5_m lab=VSS}
C {capa.sym} 400 1300 0 0 {name=Cw6 m=1 value=3.0f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 1270 0 0 {name=l_w6_p lab=pulse}
C {lab_pin.sym} 400 1330 0 0 {name=l_w6_m lab=VSS}
C {capa.sym} 480 1300 0 0 {name=Cw7 m=1 value=2.6f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 1270 0 0 {name=l_w7_p lab=pulse_b}
C {lab_pin.sym} 480 1330 0 0 {name=l_w7_m lab=VSS}
C {capa.sym} 560 1300 0 0 {name=Cw8 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 1270 0 0 {name=l_w8_p lab=r1}
C {lab_pin.sym} 560 1330 0 0 {name=l_w8_m lab=VSS}
C {capa.sym} 640 1300 0 0 {name=Cw9 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 1270 0 0 {name=l_w9_p lab=r2}
C {lab_pin.sym} 640 1330 0 0 {name=l_w9_m lab=VSS}
C {capa.sym} 720 1300 0 0 {name=Cw10 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 1270 0 0 {name=l_w10_p lab=r3}
C {lab_pin.sym} 720 1330 0 0 {name=l_w10_m lab=VSS}
C {capa.sym} 800 1300 0 0 {name=Cw11 m=1 value=2.6f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 1270 0 0 {name=l_w11_p lab=rel}
C {lab_pin.sym} 800 1330 0 0 {name=l_w11_m lab=VSS}
C {capa.sym} 880 1300 0 0 {name=Cw12 m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 880 1270 0 0 {name=l_w12_p lab=rtop}
C {lab_pin.sym} 880 1330 0 0 {name=l_w12_m lab=VSS}
