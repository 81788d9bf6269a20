v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coqlo_div2: divide-by-two toggle flip-flop with reset} 160 -360 0 0 0.5 0.5 {}
T {clock and reset} 330 -230 0 0 0.3 0.3 {}
T {MP1 and MP15 are 0.25 um long because CLK is high and Q is low while EN is low.
At 0.15 um they leaked 75 and 194 nA at ff, 105 C, 1.98 V.} 330 -200 0 0 0.2 0.2 {}
T {master, open while CLK is low} 330 200 0 0 0.3 0.3 {}
T {slave, open while CLK is high} 1210 200 0 0 0.3 0.3 {}
T {output} 2280 200 0 0 0.3 0.3 {}
T {master keeper} 540 800 0 0 0.3 0.3 {}
T {slave keeper} 1460 800 0 0 0.3 0.3 {}
C {iopin.sym} 160 -140 0 1 {name=p1 lab=VDD}
C {iopin.sym} 160 140 0 1 {name=p2 lab=VSS}
C {ipin.sym} 200 80 0 0 {name=p3 lab=EN}
C {ipin.sym} 200 0 0 0 {name=p4 lab=CLK}
C {opin.sym} 2900 500 0 0 {name=p5 lab=Q}

N 160 -140 1700 -140 {lab=VDD}
N 160 140 1700 140 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MP1 model=pfet_01v8 spiceprefix=X W=1.26 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {local clock inverter,
0.25 um long} 530 -76 0 0 0.2 0.2 {}
N 420 -140 420 -90 {lab=VDD}
N 420 -60 460 -60 {lab=VDD}
C {lab_pin.sym} 460 -60 0 1 {name=l1 lab=VDD}
N 200 0 360 0 {lab=CLK}
N 360 -60 360 0 {lab=CLK}
N 360 -60 380 -60 {lab=CLK}
N 420 -30 420 0 {lab=clkb}
N 420 0 420 30 {lab=clkb}

C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MN1 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {local clock inverter} 530 52 0 0 0.2 0.2 {}
N 360 0 360 60 {lab=CLK}
N 360 60 380 60 {lab=CLK}
N 420 60 460 60 {lab=VSS}
C {lab_pin.sym} 460 60 0 1 {name=l2 lab=VSS}
N 420 90 420 140 {lab=VSS}
N 420 0 720 0 {lab=clkb}
C {lab_wire.sym} 640 0 0 0 {name=l3 lab=clkb}

C {sky130_fd_pr/pfet_01v8.sym} 760 -60 0 0 {name=MP2 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {local clock inverter} 890 -68 0 0 0.2 0.2 {}
N 780 -140 780 -90 {lab=VDD}
N 780 -60 820 -60 {lab=VDD}
C {lab_pin.sym} 820 -60 0 1 {name=l4 lab=VDD}
N 720 -60 720 0 {lab=clkb}
N 720 -60 740 -60 {lab=clkb}
N 780 -30 780 0 {lab=clkp}
N 780 0 780 30 {lab=clkp}

C {sky130_fd_pr/nfet_01v8.sym} 760 60 0 0 {name=MN2 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {local clock inverter} 890 52 0 0 0.2 0.2 {}
N 720 0 720 60 {lab=clkb}
N 720 60 740 60 {lab=clkb}
N 780 60 820 60 {lab=VSS}
C {lab_pin.sym} 820 60 0 1 {name=l5 lab=VSS}
N 780 90 780 140 {lab=VSS}
N 780 0 1060 0 {lab=clkp}
C {lab_pin.sym} 1060 0 0 1 {name=l6 lab=clkp}

C {sky130_fd_pr/pfet_01v8.sym} 1440 -60 0 0 {name=MP3 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum inverter} 1570 -68 0 0 0.2 0.2 {}
N 1460 -140 1460 -90 {lab=VDD}
N 1460 -60 1500 -60 {lab=VDD}
C {lab_pin.sym} 1500 -60 0 1 {name=l7 lab=VDD}
N 1340 0 1400 0 {lab=EN}
C {lab_pin.sym} 1340 0 0 0 {name=l8 lab=EN}
N 1400 -60 1400 0 {lab=EN}
N 1400 -60 1420 -60 {lab=EN}
N 1460 -30 1460 0 {lab=enb}
N 1460 0 1460 30 {lab=enb}

C {sky130_fd_pr/nfet_01v8.sym} 1440 60 0 0 {name=MN3 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum inverter} 1570 52 0 0 0.2 0.2 {}
N 1400 0 1400 60 {lab=EN}
N 1400 60 1420 60 {lab=EN}
N 1460 60 1500 60 {lab=VSS}
C {lab_pin.sym} 1500 60 0 1 {name=l9 lab=VSS}
N 1460 90 1460 140 {lab=VSS}
N 1460 0 1580 0 {lab=enb}
C {lab_pin.sym} 1580 0 0 1 {name=l10 lab=enb}

C {lab_pin.sym} 200 260 0 0 {name=l11 lab=VDD}
N 200 260 2820 260 {lab=VDD}
C {lab_pin.sym} 200 740 0 0 {name=l12 lab=VSS}
N 200 740 2820 740 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 400 350 3 1 {name=MP4 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum gate} 420 302 0 0 0.2 0.2 {}
N 260 500 330 500 {lab=s3}
C {lab_pin.sym} 260 500 0 0 {name=l13 lab=s3}
N 330 370 370 370 {lab=s3}
N 330 370 330 500 {lab=s3}
N 430 370 470 370 {lab=m1}
N 470 370 470 500 {lab=m1}
N 400 330 400 300 {lab=clkp}
C {lab_pin.sym} 400 300 0 0 {name=l14 lab=clkp}
N 400 370 400 470 {lab=VDD}
C {lab_pin.sym} 400 470 0 1 {name=l15 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 400 650 1 1 {name=MN4 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum gate} 420 688 0 0 0.2 0.2 {}
N 330 500 330 630 {lab=s3}
N 330 630 370 630 {lab=s3}
N 430 630 470 630 {lab=m1}
N 470 500 470 630 {lab=m1}
N 400 670 400 700 {lab=clkb}
C {lab_pin.sym} 400 700 0 0 {name=l16 lab=clkb}
N 400 630 400 530 {lab=VSS}
C {lab_pin.sym} 400 530 0 1 {name=l17 lab=VSS}
N 470 500 580 500 {lab=m1}
C {lab_wire.sym} 540 500 0 0 {name=l18 lab=m1}

C {sky130_fd_pr/pfet_01v8.sym} 640 440 0 0 {name=MP5 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND with EN} 770 432 0 0 0.2 0.2 {}
N 660 260 660 410 {lab=VDD}
N 660 440 700 440 {lab=VDD}
C {lab_pin.sym} 700 440 0 1 {name=l19 lab=VDD}
N 580 440 580 500 {lab=m1}
N 580 440 620 440 {lab=m1}
N 660 470 660 500 {lab=m2}
N 660 500 660 530 {lab=m2}

C {sky130_fd_pr/pfet_01v8.sym} 960 440 0 0 {name=MP6 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND with EN} 1090 432 0 0 0.2 0.2 {}
N 980 260 980 410 {lab=VDD}
N 900 440 940 440 {lab=EN}
C {lab_pin.sym} 900 440 0 0 {name=l20 lab=EN}
N 980 440 1020 440 {lab=VDD}
C {lab_pin.sym} 1020 440 0 1 {name=l21 lab=VDD}
N 980 470 980 500 {lab=m2}
N 660 500 980 500 {lab=m2}
C {lab_wire.sym} 840 500 0 0 {name=l22 lab=m2}

C {sky130_fd_pr/nfet_01v8.sym} 640 560 0 0 {name=MN5 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND with EN} 770 552 0 0 0.2 0.2 {}
N 580 500 580 560 {lab=m1}
N 580 560 620 560 {lab=m1}
N 660 560 700 560 {lab=VSS}
C {lab_pin.sym} 700 560 0 1 {name=l23 lab=VSS}
N 660 590 660 630 {lab=mn}
C {lab_wire.sym} 660 610 0 1 {name=l24 lab=mn}

C {sky130_fd_pr/nfet_01v8.sym} 640 660 0 0 {name=MN6 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND with EN} 770 652 0 0 0.2 0.2 {}
N 580 660 620 660 {lab=EN}
C {lab_pin.sym} 580 660 0 0 {name=l25 lab=EN}
N 660 660 700 660 {lab=VSS}
C {lab_pin.sym} 700 660 0 1 {name=l26 lab=VSS}
N 660 690 660 740 {lab=VSS}

C {lab_pin.sym} 200 880 0 0 {name=l27 lab=VDD}
N 200 880 2200 880 {lab=VDD}
C {lab_pin.sym} 200 1340 0 0 {name=l28 lab=VSS}
N 200 1340 2200 1340 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 640 1050 0 0 {name=MP7 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeper, minimum} 770 1042 0 0 0.2 0.2 {}
N 660 880 660 1020 {lab=VDD}
N 660 1050 700 1050 {lab=VDD}
C {lab_pin.sym} 700 1050 0 1 {name=l29 lab=VDD}
N 540 1110 600 1110 {lab=m2}
C {lab_pin.sym} 540 1110 0 0 {name=l30 lab=m2}
N 600 1050 600 1110 {lab=m2}
N 600 1050 620 1050 {lab=m2}
N 660 1080 660 1110 {lab=m3}
N 660 1110 660 1140 {lab=m3}

C {sky130_fd_pr/nfet_01v8.sym} 640 1170 0 0 {name=MN7 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeper, minimum} 770 1162 0 0 0.2 0.2 {}
N 600 1110 600 1170 {lab=m2}
N 600 1170 620 1170 {lab=m2}
N 660 1170 700 1170 {lab=VSS}
C {lab_pin.sym} 700 1170 0 1 {name=l31 lab=VSS}
N 660 1200 660 1340 {lab=VSS}
N 660 1110 930 1110 {lab=m3}
C {lab_wire.sym} 880 1110 0 0 {name=l32 lab=m3}

C {sky130_fd_pr/pfet_01v8.sym} 1000 960 3 1 {name=MP8 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeper gate} 1020 912 0 0 0.2 0.2 {}
N 930 980 970 980 {lab=m3}
N 930 980 930 1110 {lab=m3}
N 1030 980 1070 980 {lab=m1}
N 1070 980 1070 1110 {lab=m1}
N 1000 940 1000 910 {lab=clkb}
C {lab_pin.sym} 1000 910 0 0 {name=l33 lab=clkb}
N 1000 980 1000 1080 {lab=VDD}
C {lab_pin.sym} 1000 1080 0 1 {name=l34 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1000 1260 1 1 {name=MN8 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeper gate} 1020 1298 0 0 0.2 0.2 {}
N 930 1110 930 1240 {lab=m3}
N 930 1240 970 1240 {lab=m3}
N 1030 1240 1070 1240 {lab=m1}
N 1070 1110 1070 1240 {lab=m1}
N 1000 1280 1000 1310 {lab=clkp}
C {lab_pin.sym} 1000 1310 0 0 {name=l35 lab=clkp}
N 1000 1240 1000 1140 {lab=VSS}
C {lab_pin.sym} 1000 1140 0 1 {name=l36 lab=VSS}
N 1070 1110 1160 1110 {lab=m1}
C {lab_pin.sym} 1160 1110 0 1 {name=l37 lab=m1}

C {sky130_fd_pr/pfet_01v8.sym} 1280 350 3 1 {name=MP9 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum gate} 1300 302 0 0 0.2 0.2 {}
N 980 500 1210 500 {lab=m2}
N 1210 370 1250 370 {lab=m2}
N 1210 370 1210 500 {lab=m2}
N 1310 370 1350 370 {lab=s1}
N 1350 370 1350 500 {lab=s1}
N 1280 330 1280 300 {lab=clkb}
C {lab_pin.sym} 1280 300 0 0 {name=l38 lab=clkb}
N 1280 370 1280 470 {lab=VDD}
C {lab_pin.sym} 1280 470 0 1 {name=l39 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1280 650 1 1 {name=MN9 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum gate} 1300 688 0 0 0.2 0.2 {}
N 1210 500 1210 630 {lab=m2}
N 1210 630 1250 630 {lab=m2}
N 1310 630 1350 630 {lab=s1}
N 1350 500 1350 630 {lab=s1}
N 1280 670 1280 700 {lab=clkp}
C {lab_pin.sym} 1280 700 0 0 {name=l40 lab=clkp}
N 1280 630 1280 530 {lab=VSS}
C {lab_pin.sym} 1280 530 0 1 {name=l41 lab=VSS}
N 1350 500 1440 500 {lab=s1}
C {lab_wire.sym} 1410 500 0 0 {name=l42 lab=s1}

C {sky130_fd_pr/pfet_01v8.sym} 1560 350 0 0 {name=MP10 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR with the reset} 1690 342 0 0 0.2 0.2 {}
N 1580 260 1580 320 {lab=VDD}
N 1580 350 1620 350 {lab=VDD}
C {lab_pin.sym} 1620 350 0 1 {name=l43 lab=VDD}
N 1440 350 1440 500 {lab=s1}
N 1440 350 1540 350 {lab=s1}
N 1580 380 1580 420 {lab=sp}
C {lab_wire.sym} 1580 400 0 1 {name=l44 lab=sp}

C {sky130_fd_pr/pfet_01v8.sym} 1560 450 0 0 {name=MP11 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR with the reset} 1690 442 0 0 0.2 0.2 {}
N 1500 450 1540 450 {lab=enb}
C {lab_pin.sym} 1500 450 0 0 {name=l45 lab=enb}
N 1580 450 1620 450 {lab=VDD}
C {lab_pin.sym} 1620 450 0 1 {name=l46 lab=VDD}
N 1580 480 1580 500 {lab=s2}
N 1580 500 1580 530 {lab=s2}

C {sky130_fd_pr/nfet_01v8.sym} 1560 560 0 0 {name=MN10 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR with the reset} 1690 552 0 0 0.2 0.2 {}
N 1440 500 1440 560 {lab=s1}
N 1440 560 1540 560 {lab=s1}
N 1580 560 1620 560 {lab=VSS}
C {lab_pin.sym} 1620 560 0 1 {name=l47 lab=VSS}
N 1580 590 1580 740 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1960 560 0 0 {name=MN11 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NOR with the reset} 2090 552 0 0 0.2 0.2 {}
N 1900 560 1940 560 {lab=enb}
C {lab_pin.sym} 1900 560 0 0 {name=l48 lab=enb}
N 1980 560 2020 560 {lab=VSS}
C {lab_pin.sym} 2020 560 0 1 {name=l49 lab=VSS}
N 1980 590 1980 740 {lab=VSS}
N 1980 500 1980 530 {lab=s2}
N 1580 500 1980 500 {lab=s2}
N 1980 500 2280 500 {lab=s2}
C {lab_wire.sym} 2220 500 0 0 {name=l50 lab=s2}

C {sky130_fd_pr/pfet_01v8.sym} 1560 1050 0 0 {name=MP12 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeper, minimum} 1690 1042 0 0 0.2 0.2 {}
N 1580 880 1580 1020 {lab=VDD}
N 1580 1050 1620 1050 {lab=VDD}
C {lab_pin.sym} 1620 1050 0 1 {name=l51 lab=VDD}
N 1460 1110 1520 1110 {lab=s2}
C {lab_pin.sym} 1460 1110 0 0 {name=l52 lab=s2}
N 1520 1050 1520 1110 {lab=s2}
N 1520 1050 1540 1050 {lab=s2}
N 1580 1080 1580 1110 {lab=s3}
N 1580 1110 1580 1140 {lab=s3}

C {sky130_fd_pr/nfet_01v8.sym} 1560 1170 0 0 {name=MN12 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeper, minimum} 1690 1162 0 0 0.2 0.2 {}
N 1520 1110 1520 1170 {lab=s2}
N 1520 1170 1540 1170 {lab=s2}
N 1580 1170 1620 1170 {lab=VSS}
C {lab_pin.sym} 1620 1170 0 1 {name=l53 lab=VSS}
N 1580 1200 1580 1340 {lab=VSS}
N 1580 1110 1850 1110 {lab=s3}
C {lab_wire.sym} 1800 1110 0 0 {name=l54 lab=s3}

C {sky130_fd_pr/pfet_01v8.sym} 1920 960 3 1 {name=MP13 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeper gate} 1940 912 0 0 0.2 0.2 {}
N 1850 980 1890 980 {lab=s3}
N 1850 980 1850 1110 {lab=s3}
N 1950 980 1990 980 {lab=s1}
N 1990 980 1990 1110 {lab=s1}
N 1920 940 1920 910 {lab=clkp}
C {lab_pin.sym} 1920 910 0 0 {name=l55 lab=clkp}
N 1920 980 1920 1080 {lab=VDD}
C {lab_pin.sym} 1920 1080 0 1 {name=l56 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1920 1260 1 1 {name=MN13 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeper gate} 1940 1298 0 0 0.2 0.2 {}
N 1850 1110 1850 1240 {lab=s3}
N 1850 1240 1890 1240 {lab=s3}
N 1950 1240 1990 1240 {lab=s1}
N 1990 1110 1990 1240 {lab=s1}
N 1920 1280 1920 1310 {lab=clkb}
C {lab_pin.sym} 1920 1310 0 0 {name=l57 lab=clkb}
N 1920 1240 1920 1140 {lab=VSS}
C {lab_pin.sym} 1920 1140 0 1 {name=l58 lab=VSS}
N 1990 1110 2080 1110 {lab=s1}
C {lab_pin.sym} 2080 1110 0 1 {name=l59 lab=s1}

C {sky130_fd_pr/pfet_01v8.sym} 2320 440 0 0 {name=MP14 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {isolates s2 from the load} 2450 432 0 0 0.2 0.2 {}
N 2340 260 2340 410 {lab=VDD}
N 2340 440 2380 440 {lab=VDD}
C {lab_pin.sym} 2380 440 0 1 {name=l60 lab=VDD}
N 2280 440 2280 500 {lab=s2}
N 2280 440 2300 440 {lab=s2}
N 2340 470 2340 500 {lab=qb}
N 2340 500 2340 530 {lab=qb}

C {sky130_fd_pr/nfet_01v8.sym} 2320 560 0 0 {name=MN14 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {isolates s2 from the load} 2450 552 0 0 0.2 0.2 {}
N 2280 500 2280 560 {lab=s2}
N 2280 560 2300 560 {lab=s2}
N 2340 560 2380 560 {lab=VSS}
C {lab_pin.sym} 2380 560 0 1 {name=l61 lab=VSS}
N 2340 590 2340 740 {lab=VSS}
N 2340 500 2680 500 {lab=qb}
C {lab_wire.sym} 2620 500 0 0 {name=l62 lab=qb}

C {sky130_fd_pr/pfet_01v8.sym} 2720 440 0 0 {name=MP15 model=pfet_01v8 spiceprefix=X W=3 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {about 1 ns edges into 50 fF,
0.25 um long} 2850 424 0 0 0.2 0.2 {}
N 2740 260 2740 410 {lab=VDD}
N 2740 440 2780 440 {lab=VDD}
C {lab_pin.sym} 2780 440 0 1 {name=l63 lab=VDD}
N 2680 440 2680 500 {lab=qb}
N 2680 440 2700 440 {lab=qb}
N 2740 470 2740 500 {lab=Q}
N 2740 500 2740 530 {lab=Q}

C {sky130_fd_pr/nfet_01v8.sym} 2720 560 0 0 {name=MN15 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {about 1 ns edges into 50 fF} 2850 552 0 0 0.2 0.2 {}
N 2680 500 2680 560 {lab=qb}
N 2680 560 2700 560 {lab=qb}
N 2740 560 2780 560 {lab=VSS}
C {lab_pin.sym} 2780 560 0 1 {name=l64 lab=VSS}
N 2740 590 2740 740 {lab=VSS}
N 2740 500 2900 500 {lab=Q}

T {estimated wire loads} 330 1420 0 0 0.3 0.3 {}
C {lab_pin.sym} 340 1580 0 0 {name=l65 lab=VSS}
N 340 1580 1960 1580 {lab=VSS}
C {capa.sym} 400 1550 0 0 {name=Cw1 m=1 value=4.2f footprint=1206 device="wire load"}
N 400 1500 400 1520 {lab=clkb}
C {lab_pin.sym} 400 1500 0 0 {name=l66 lab=clkb}
C {capa.sym} 540 1550 0 0 {name=Cw2 m=1 value=3.4f footprint=1206 device="wire load"}
N 540 1500 540 1520 {lab=clkp}
C {lab_pin.sym} 540 1500 0 0 {name=l67 lab=clkp}
C {capa.sym} 680 1550 0 0 {name=Cw3 m=1 value=2.6f footprint=1206 device="wire load"}
N 680 1500 680 1520 {lab=enb}
C {lab_pin.sym} 680 1500 0 0 {name=l68 lab=enb}
C {capa.sym} 820 1550 0 0 {name=Cw4 m=1 value=3.4f footprint=1206 device="wire load"}
N 820 1500 820 1520 {lab=m1}
C {lab_pin.sym} 820 1500 0 0 {name=l69 lab=m1}
C {capa.sym} 960 1550 0 0 {name=Cw5 m=1 value=3.8f footprint=1206 device="wire load"}
N 960 1500 960 1520 {lab=m2}
C {lab_pin.sym} 960 1500 0 0 {name=l70 lab=m2}
C {capa.sym} 1100 1550 0 0 {name=Cw6 m=1 value=2.6f footprint=1206 device="wire load"}
N 1100 1500 1100 1520 {lab=m3}
C {lab_pin.sym} 1100 1500 0 0 {name=l71 lab=m3}
C {capa.sym} 1240 1550 0 0 {name=Cw7 m=1 value=1.8f footprint=1206 device="wire load"}
N 1240 1500 1240 1520 {lab=mn}
C {lab_pin.sym} 1240 1500 0 0 {name=l72 lab=mn}
C {capa.sym} 1380 1550 0 0 {name=Cw8 m=1 value=2.6f footprint=1206 device="wire load"}
N 1380 1500 1380 1520 {lab=qb}
C {lab_pin.sym} 1380 1500 0 0 {name=l73 lab=qb}
C {capa.sym} 1520 1550 0 0 {name=Cw9 m=1 value=3.4f footprint=1206 device="wire load"}
N 1520 1500 1520 1520 {lab=s1}
C {lab_pin.sym} 1520 1500 0 0 {name=l74 lab=s1}
C {capa.sym} 1660 1550 0 0 {name=Cw10 m=1 value=3.8f footprint=1206 device="wire load"}
N 1660 1500 1660 1520 {lab=s2}
C {lab_pin.sym} 1660 1500 0 0 {name=l75 lab=s2}
C {capa.sym} 1800 1550 0 0 {name=Cw11 m=1 value=3.4f footprint=1206 device="wire load"}
N 1800 1500 1800 1520 {lab=s3}
C {lab_pin.sym} 1800 1500 0 0 {name=l76 lab=s3}
C {capa.sym} 1940 1550 0 0 {name=Cw12 m=1 value=1.8f footprint=1206 device="wire load"}
N 1940 1500 1940 1520 {lab=sp}
C {lab_pin.sym} 1940 1500 0 0 {name=l77 lab=sp}
