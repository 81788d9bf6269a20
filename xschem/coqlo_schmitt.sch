v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coqlo_schmitt: Schmitt shaper, pulse latch and hold of the discharge pulse} 160 -300 0 0 0.5 0.5 {}
T {trigger} 330 -160 0 0 0.3 0.3 {}
T {pulse latch} 1100 -160 0 0 0.3 0.3 {}
T {The latch is set while the comparator is high or EN is low, and reset by the hold.
Set wins, so a comparator still high at the end of the hold keeps the pulse on until it falls.} 1100 -120 0 0 0.2 0.2 {}
T {output} 2300 -160 0 0 0.3 0.3 {}
T {MP12 is 0.25 um long because the pulse is held on while EN is low.
At 0.15 um it leaked 75 nA at ff, 105 C, 1.98 V.} 2300 -120 0 0 0.2 0.2 {}
T {hold} 330 650 0 0 0.3 0.3 {}
T {CH is filled while the pulse is low and discharged through RH from the pulse's rising edge, so the
timer starts when the comparator fires and its release stays out of the period. The pulse ends when
the node crosses the threshold of a low-Vt inverter, a fixed share of VDD. The switches sit at the
ground end of RH. At its top the switch was a follower that let only VDD - Vt across RH, and the
node's fall to VDD/2 took 42 ns longer at 1.62 V than at 1.98 V (ss, -40 C).} 330 690 0 0 0.2 0.2 {}
T {disable} 1100 650 0 0 0.3 0.3 {}
T {While EN is low the pulse is held on and the hold node is parked at VDD, so the ramp
stays empty and the first pulse after EN is timed like the rest.} 1100 690 0 0 0.2 0.2 {}
T {pulse latch, reset side} 2480 650 0 0 0.3 0.3 {}
T {MP9 and MP10 are 0.25 um long because back is low while EN is low.
At 0.15 um each leaked 8 nA at ff, 105 C, 1.98 V.} 2480 690 0 0 0.2 0.2 {}
C {iopin.sym} 160 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 160 620 0 1 {name=p2 lab=VSS}
C {ipin.sym} 200 400 0 0 {name=p3 lab=EN}
C {ipin.sym} 200 280 0 0 {name=p4 lab=IN}
C {opin.sym} 2900 280 0 0 {name=p5 lab=OUT}

N 160 0 2760 0 {lab=VDD}
N 160 620 2760 620 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MP1 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-up stack} 550 92 0 0 0.2 0.2 {}
N 420 0 420 70 {lab=VDD}
N 420 100 460 100 {lab=VDD}
C {lab_pin.sym} 460 100 0 1 {name=l1 lab=VDD}
N 200 280 360 280 {lab=IN}
N 360 100 360 220 {lab=IN}
N 360 100 380 100 {lab=IN}
N 420 130 420 160 {lab=p1}
N 420 160 420 190 {lab=p1}

C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=MP2 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-up stack} 550 212 0 0 0.2 0.2 {}
N 360 220 360 280 {lab=IN}
N 360 220 380 220 {lab=IN}
N 420 220 460 220 {lab=VDD}
C {lab_pin.sym} 460 220 0 1 {name=l2 lab=VDD}
N 420 250 420 280 {lab=outb}
N 420 280 420 310 {lab=outb}

C {sky130_fd_pr/nfet_01v8.sym} 400 460 0 0 {name=MN1 model=nfet_01v8 spiceprefix=X W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down stack} 550 452 0 0 0.2 0.2 {}
N 360 340 360 460 {lab=IN}
N 360 460 380 460 {lab=IN}
N 420 460 460 460 {lab=VSS}
C {lab_pin.sym} 460 460 0 1 {name=l3 lab=VSS}
N 420 490 420 620 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 400 340 0 0 {name=MN2 model=nfet_01v8 spiceprefix=X W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down stack} 550 332 0 0 0.2 0.2 {}
N 360 280 360 340 {lab=IN}
N 360 340 380 340 {lab=IN}
N 420 340 460 340 {lab=VSS}
C {lab_pin.sym} 460 340 0 1 {name=l4 lab=VSS}
N 420 370 420 400 {lab=n1}
N 420 400 420 430 {lab=n1}

C {sky130_fd_pr/pfet_01v8.sym} 760 190 2 1 {name=MP3 model=pfet_01v8 spiceprefix=X W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sets the falling threshold} 910 182 0 0 0.2 0.2 {}
N 420 160 780 160 {lab=p1}
C {lab_wire.sym} 600 160 0 0 {name=l5 lab=p1}
N 780 190 820 190 {lab=VDD}
C {lab_pin.sym} 820 190 0 1 {name=l6 lab=VDD}
N 780 220 780 240 {lab=VSS}
C {lab_pin.sym} 780 240 0 1 {name=l7 lab=VSS}
N 720 190 720 280 {lab=outb}
N 720 190 740 190 {lab=outb}

C {sky130_fd_pr/nfet_01v8.sym} 760 370 2 1 {name=MN3 model=nfet_01v8 spiceprefix=X W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sets the rising threshold} 910 362 0 0 0.2 0.2 {}
N 420 400 780 400 {lab=n1}
C {lab_wire.sym} 600 400 0 0 {name=l8 lab=n1}
N 780 370 820 370 {lab=VSS}
C {lab_pin.sym} 820 370 0 1 {name=l9 lab=VSS}
N 780 340 780 320 {lab=VDD}
C {lab_pin.sym} 780 320 0 1 {name=l10 lab=VDD}
N 720 280 720 370 {lab=outb}
N 720 370 740 370 {lab=outb}
N 420 280 720 280 {lab=outb}
N 720 280 1120 280 {lab=outb}
C {lab_wire.sym} 1000 280 0 0 {name=l11 lab=outb}

C {sky130_fd_pr/pfet_01v8.sym} 1160 220 0 0 {name=MP6 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND3 of outb, EN and back} 1290 212 0 0 0.2 0.2 {}
N 1180 0 1180 190 {lab=VDD}
N 1180 220 1220 220 {lab=VDD}
C {lab_pin.sym} 1220 220 0 1 {name=l12 lab=VDD}
N 1120 220 1120 280 {lab=outb}
N 1120 220 1140 220 {lab=outb}
N 1180 250 1180 280 {lab=pulse}
N 1180 280 1180 310 {lab=pulse}

C {sky130_fd_pr/pfet_01v8.sym} 1560 220 0 0 {name=MP7 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND3 of outb, EN and back} 1690 212 0 0 0.2 0.2 {}
N 1580 0 1580 190 {lab=VDD}
N 1500 220 1540 220 {lab=EN}
C {lab_pin.sym} 1500 220 0 0 {name=l13 lab=EN}
N 1580 220 1620 220 {lab=VDD}
C {lab_pin.sym} 1620 220 0 1 {name=l14 lab=VDD}
N 1580 250 1580 280 {lab=pulse}

C {sky130_fd_pr/pfet_01v8.sym} 1960 220 0 0 {name=MP8 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND3 of outb, EN and back} 2090 212 0 0 0.2 0.2 {}
N 1980 0 1980 190 {lab=VDD}
N 1900 220 1940 220 {lab=back}
C {lab_pin.sym} 1900 220 0 0 {name=l15 lab=back}
N 1980 220 2020 220 {lab=VDD}
C {lab_pin.sym} 2020 220 0 1 {name=l16 lab=VDD}
N 1980 250 1980 280 {lab=pulse}
N 1180 280 1580 280 {lab=pulse}
N 1580 280 1980 280 {lab=pulse}
N 1980 280 2320 280 {lab=pulse}
C {lab_wire.sym} 2200 280 0 0 {name=l17 lab=pulse}

C {sky130_fd_pr/nfet_01v8.sym} 1160 340 0 0 {name=MN10 model=nfet_01v8 spiceprefix=X W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND3 of outb, EN and back, three in series
at three times the minimum width} 1290 324 0 0 0.2 0.2 {}
N 1120 280 1120 340 {lab=outb}
N 1120 340 1140 340 {lab=outb}
N 1180 340 1220 340 {lab=VSS}
C {lab_pin.sym} 1220 340 0 1 {name=l18 lab=VSS}
N 1180 370 1180 410 {lab=s1}
C {lab_wire.sym} 1180 390 0 1 {name=l19 lab=s1}

C {sky130_fd_pr/nfet_01v8.sym} 1160 440 0 0 {name=MN11 model=nfet_01v8 spiceprefix=X W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND3 of outb, EN and back, three in series
at three times the minimum width} 1290 424 0 0 0.2 0.2 {}
N 1100 440 1140 440 {lab=EN}
C {lab_pin.sym} 1100 440 0 0 {name=l20 lab=EN}
N 1180 440 1220 440 {lab=VSS}
C {lab_pin.sym} 1220 440 0 1 {name=l21 lab=VSS}
N 1180 470 1180 510 {lab=s2}
C {lab_wire.sym} 1180 490 0 1 {name=l22 lab=s2}

C {sky130_fd_pr/nfet_01v8.sym} 1160 540 0 0 {name=MN12 model=nfet_01v8 spiceprefix=X W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND3 of outb, EN and back, three in series
at three times the minimum width} 1290 524 0 0 0.2 0.2 {}
N 1100 540 1140 540 {lab=back}
C {lab_pin.sym} 1100 540 0 0 {name=l23 lab=back}
N 1180 540 1220 540 {lab=VSS}
C {lab_pin.sym} 1220 540 0 1 {name=l24 lab=VSS}
N 1180 570 1180 620 {lab=VSS}

C {lab_pin.sym} 200 820 0 0 {name=l25 lab=VDD}
N 200 820 3200 820 {lab=VDD}
C {lab_pin.sym} 200 1540 0 0 {name=l26 lab=VSS}
N 200 1540 3200 1540 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2560 900 0 0 {name=MP9 model=pfet_01v8 spiceprefix=X W=0.64 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND2 of relb and pulse,
0.25 um long} 2690 884 0 0 0.2 0.2 {}
N 2580 820 2580 870 {lab=VDD}
N 2580 900 2620 900 {lab=VDD}
C {lab_pin.sym} 2620 900 0 1 {name=l27 lab=VDD}
N 2520 900 2520 960 {lab=relb}
N 2520 900 2540 900 {lab=relb}
N 2580 930 2580 960 {lab=back}
N 2580 960 2580 990 {lab=back}

C {sky130_fd_pr/pfet_01v8.sym} 2960 900 0 0 {name=MP10 model=pfet_01v8 spiceprefix=X W=0.64 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND2 of relb and pulse,
0.25 um long} 3090 884 0 0 0.2 0.2 {}
N 2980 820 2980 870 {lab=VDD}
N 2900 900 2940 900 {lab=pulse}
C {lab_pin.sym} 2900 900 0 0 {name=l28 lab=pulse}
N 2980 900 3020 900 {lab=VDD}
C {lab_pin.sym} 3020 900 0 1 {name=l29 lab=VDD}
N 2980 930 2980 960 {lab=back}
N 2580 960 2980 960 {lab=back}
N 2980 960 3120 960 {lab=back}
C {lab_pin.sym} 3120 960 0 1 {name=l30 lab=back}

C {sky130_fd_pr/nfet_01v8.sym} 2560 1020 0 0 {name=MN13 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND2 of relb and pulse} 2690 1012 0 0 0.2 0.2 {}
N 2520 960 2520 1020 {lab=relb}
N 2520 1020 2540 1020 {lab=relb}
N 2580 1020 2620 1020 {lab=VSS}
C {lab_pin.sym} 2620 1020 0 1 {name=l31 lab=VSS}
N 2580 1050 2580 1090 {lab=s3}
C {lab_wire.sym} 2580 1070 0 1 {name=l32 lab=s3}

C {sky130_fd_pr/nfet_01v8.sym} 2560 1120 0 0 {name=MN14 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND2 of relb and pulse} 2690 1112 0 0 0.2 0.2 {}
N 2500 1120 2540 1120 {lab=pulse}
C {lab_pin.sym} 2500 1120 0 0 {name=l33 lab=pulse}
N 2580 1120 2620 1120 {lab=VSS}
C {lab_pin.sym} 2620 1120 0 1 {name=l34 lab=VSS}
N 2580 1150 2580 1540 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 620 900 0 0 {name=MP5 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fills CH in the microseconds
between pulses} 770 882 0 0 0.2 0.2 {}
N 640 820 640 870 {lab=VDD}
N 560 900 600 900 {lab=pulse}
C {lab_pin.sym} 560 900 0 0 {name=l35 lab=pulse}
N 640 900 680 900 {lab=VDD}
C {lab_pin.sym} 680 900 0 1 {name=l36 lab=VDD}
N 640 930 640 960 {lab=hold}
N 640 960 640 980 {lab=hold}

C {sky130_fd_pr/res_high_po_0p35.sym} 640 1010 0 0 {name=RH1 model=res_high_po_0p35 spiceprefix=X L=257 mult=1}
T {about 1 MOhm in four pieces} 760 1002 0 0 0.2 0.2 {}
N 590 1010 620 1010 {lab=VSS}
C {lab_pin.sym} 590 1010 0 0 {name=l37 lab=VSS}
N 640 1040 640 1070 {lab=r1}
C {lab_wire.sym} 640 1055 0 0 {name=l38 lab=r1}

C {sky130_fd_pr/res_high_po_0p35.sym} 640 1100 0 0 {name=RH2 model=res_high_po_0p35 spiceprefix=X L=257 mult=1}
N 590 1100 620 1100 {lab=VSS}
C {lab_pin.sym} 590 1100 0 0 {name=l39 lab=VSS}
N 640 1130 640 1160 {lab=r2}
C {lab_wire.sym} 640 1145 0 0 {name=l40 lab=r2}

C {sky130_fd_pr/res_high_po_0p35.sym} 640 1190 0 0 {name=RH3 model=res_high_po_0p35 spiceprefix=X L=257 mult=1}
N 590 1190 620 1190 {lab=VSS}
C {lab_pin.sym} 590 1190 0 0 {name=l41 lab=VSS}
N 640 1220 640 1250 {lab=r3}
C {lab_wire.sym} 640 1235 0 0 {name=l42 lab=r3}

C {sky130_fd_pr/res_high_po_0p35.sym} 640 1280 0 0 {name=RH4 model=res_high_po_0p35 spiceprefix=X L=257 mult=1}
N 590 1280 620 1280 {lab=VSS}
C {lab_pin.sym} 590 1280 0 0 {name=l43 lab=VSS}
N 640 1310 640 1340 {lab=rbot}
C {lab_wire.sym} 640 1325 0 0 {name=l44 lab=rbot}

C {sky130_fd_pr/nfet_01v8.sym} 620 1370 0 0 {name=MN5 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {a few kOhm against RH} 770 1362 0 0 0.2 0.2 {}
N 560 1370 600 1370 {lab=pulse}
C {lab_pin.sym} 560 1370 0 0 {name=l45 lab=pulse}
N 640 1370 680 1370 {lab=VSS}
C {lab_pin.sym} 680 1370 0 1 {name=l46 lab=VSS}
N 640 1400 640 1430 {lab=ren}
C {lab_wire.sym} 640 1415 0 0 {name=l47 lab=ren}

C {sky130_fd_pr/nfet_01v8.sym} 620 1460 0 0 {name=MN6 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {opens RH while EN is low, so the
parked node draws no current} 770 1444 0 0 0.2 0.2 {}
N 560 1460 600 1460 {lab=EN}
C {lab_pin.sym} 560 1460 0 0 {name=l48 lab=EN}
N 640 1460 680 1460 {lab=VSS}
C {lab_pin.sym} 680 1460 0 1 {name=l49 lab=VSS}
N 640 1490 640 1540 {lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1050 0 0 {name=CH model=cap_mim_m3_1 spiceprefix=X W=12 L=12 MF=1}
T {about 290 fF, a pulse of 212 ns at tt
and 150 ns at ff, 105 C, 1.98 V, where
the comparator stays high 99 ns} 1480 1030 0 0 0.2 0.2 {}
N 640 960 1120 960 {lab=hold}
N 1120 960 1360 960 {lab=hold}
N 1360 960 1360 1020 {lab=hold}
N 1360 1080 1360 1540 {lab=VSS}
C {lab_wire.sym} 1280 960 0 0 {name=l50 lab=hold}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 900 0 0 {name=MDP model=pfet_01v8_lvt spiceprefix=X W=1.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {with MDN, a threshold near a fixed
share of VDD, so the hold alone moves
under 2 ns over 1.62 to 1.98 V} 1890 868 0 0 0.2 0.2 {}
N 1780 850 1780 870 {lab=rel_supply}
C {lab_pin.sym} 1780 850 0 0 {name=l82 lab=rel_supply}
N 1780 900 1820 900 {lab=VDD}
C {lab_pin.sym} 1820 900 0 1 {name=l51 lab=VDD}
N 1360 960 1720 960 {lab=hold}
N 1720 900 1720 960 {lab=hold}
N 1720 900 1740 900 {lab=hold}
N 1780 930 1780 960 {lab=rel}
N 1780 960 1780 990 {lab=rel}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1020 0 0 {name=MDN model=nfet_01v8_lvt spiceprefix=X W=1.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {long: at 0.15 um the threshold fell
from 48% to 44% of VDD over 1.62 to
1.98 V (ss, -40 C)} 1890 1008 0 0 0.2 0.2 {}
N 1720 960 1720 1020 {lab=hold}
N 1720 1020 1740 1020 {lab=hold}
N 1780 1020 1820 1020 {lab=VSS}
C {lab_pin.sym} 1820 1020 0 1 {name=l52 lab=VSS}
N 1780 1050 1780 1540 {lab=VSS}
N 1780 960 2120 960 {lab=rel}
C {lab_wire.sym} 2080 960 0 0 {name=l53 lab=rel}

C {sky130_fd_pr/pfet_01v8.sym} 2160 900 0 0 {name=MP11 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {squares the slow edge of rel} 2290 892 0 0 0.2 0.2 {}
N 2180 820 2180 870 {lab=VDD}
N 2180 900 2220 900 {lab=VDD}
C {lab_pin.sym} 2220 900 0 1 {name=l54 lab=VDD}
N 2120 900 2120 960 {lab=rel}
N 2120 900 2140 900 {lab=rel}
N 2180 930 2180 960 {lab=relb}
N 2180 960 2180 990 {lab=relb}

C {sky130_fd_pr/nfet_01v8.sym} 2160 1020 0 0 {name=MN15 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {squares the slow edge of rel} 2290 1012 0 0 0.2 0.2 {}
N 2120 960 2120 1020 {lab=rel}
N 2120 1020 2140 1020 {lab=rel}
N 2180 1020 2220 1020 {lab=VSS}
C {lab_pin.sym} 2220 1020 0 1 {name=l55 lab=VSS}
N 2180 1050 2180 1540 {lab=VSS}
N 2180 960 2520 960 {lab=relb}
C {lab_wire.sym} 2480 960 0 0 {name=l56 lab=relb}

C {sky130_fd_pr/pfet_01v8.sym} 1100 900 0 0 {name=MPEN model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {parks the hold node at VDD} 1230 892 0 0 0.2 0.2 {}
N 1120 820 1120 870 {lab=VDD}
N 1040 900 1080 900 {lab=EN}
C {lab_pin.sym} 1040 900 0 0 {name=l57 lab=EN}
N 1120 900 1160 900 {lab=VDD}
C {lab_pin.sym} 1160 900 0 1 {name=l58 lab=VDD}
N 1120 930 1120 960 {lab=hold}

C {sky130_fd_pr/pfet_01v8.sym} 2360 220 0 0 {name=MP12 model=pfet_01v8 spiceprefix=X W=1.26 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer,
0.25 um long} 2490 204 0 0 0.2 0.2 {}
N 2380 0 2380 190 {lab=VDD}
N 2380 220 2420 220 {lab=VDD}
C {lab_pin.sym} 2420 220 0 1 {name=l59 lab=VDD}
N 2320 220 2320 280 {lab=pulse}
N 2320 220 2340 220 {lab=pulse}
N 2380 250 2380 280 {lab=pulse_b}
N 2380 280 2380 310 {lab=pulse_b}

C {sky130_fd_pr/nfet_01v8.sym} 2360 340 0 0 {name=MN16 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer} 2490 332 0 0 0.2 0.2 {}
N 2320 280 2320 340 {lab=pulse}
N 2320 340 2340 340 {lab=pulse}
N 2380 340 2420 340 {lab=VSS}
C {lab_pin.sym} 2420 340 0 1 {name=l60 lab=VSS}
N 2380 370 2380 620 {lab=VSS}
N 2380 280 2600 280 {lab=pulse_b}
C {lab_wire.sym} 2540 280 0 0 {name=l61 lab=pulse_b}

C {sky130_fd_pr/pfet_01v8.sym} 2640 220 0 0 {name=MP4 model=pfet_01v8 spiceprefix=X W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives the discharge gate
and the divider clock} 2770 200 0 0 0.2 0.2 {}
N 2660 0 2660 190 {lab=VDD}
N 2660 220 2700 220 {lab=VDD}
C {lab_pin.sym} 2700 220 0 1 {name=l62 lab=VDD}
N 2600 220 2600 280 {lab=pulse_b}
N 2600 220 2620 220 {lab=pulse_b}
N 2660 250 2660 280 {lab=OUT}
N 2660 280 2660 310 {lab=OUT}

C {sky130_fd_pr/nfet_01v8.sym} 2640 340 0 0 {name=MN4 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives the discharge gate
and the divider clock} 2770 332 0 0 0.2 0.2 {}
N 2600 280 2600 340 {lab=pulse_b}
N 2600 340 2620 340 {lab=pulse_b}
N 2660 340 2700 340 {lab=VSS}
C {lab_pin.sym} 2700 340 0 1 {name=l63 lab=VSS}
N 2660 370 2660 620 {lab=VSS}
N 2660 280 2900 280 {lab=OUT}

T {threshold supply} 3400 650 0 0 0.3 0.3 {}
T {While EN is low the parked hold node turns MDP off with all of VDD across it, and
the low-Vt device leaked 0.9 uA at ff, 105 C, 1.98 V. MP13 cuts its supply then.} 3400 690 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3560 900 0 0 {name=MP13 model=pfet_01v8 spiceprefix=X W=12 L=0.25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {wide, so the threshold moves by under 11 mV,
and 0.25 um long to leak little while open} 3690 868 0 0 0.2 0.2 {}
N 3580 820 3580 870 {lab=VDD}
C {lab_pin.sym} 3580 820 0 0 {name=l83 lab=VDD}
N 3500 900 3540 900 {lab=en_b}
C {lab_pin.sym} 3500 900 0 0 {name=l84 lab=en_b}
N 3580 900 3620 900 {lab=VDD}
C {lab_pin.sym} 3620 900 0 1 {name=l85 lab=VDD}
N 3580 930 3580 960 {lab=rel_supply}
C {lab_pin.sym} 3580 960 0 1 {name=l86 lab=rel_supply}

C {sky130_fd_pr/pfet_01v8.sym} 3560 1160 0 0 {name=MP14 model=pfet_01v8 spiceprefix=X W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {EN inverter, 0.25 um long because
it is off while EN is high} 3690 1152 0 0 0.2 0.2 {}
N 3580 1100 3580 1130 {lab=VDD}
C {lab_pin.sym} 3580 1100 0 0 {name=l87 lab=VDD}
N 3480 1160 3540 1160 {lab=EN}
N 3480 1160 3480 1220 {lab=EN}
N 3480 1220 3480 1280 {lab=EN}
C {lab_pin.sym} 3480 1220 0 0 {name=l88 lab=EN}
N 3580 1160 3620 1160 {lab=VDD}
C {lab_pin.sym} 3620 1160 0 1 {name=l89 lab=VDD}
N 3580 1190 3580 1220 {lab=en_b}
N 3580 1220 3580 1250 {lab=en_b}
N 3580 1220 3660 1220 {lab=en_b}
C {lab_pin.sym} 3660 1220 0 1 {name=l90 lab=en_b}

C {sky130_fd_pr/nfet_01v8.sym} 3560 1280 0 0 {name=MN17 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {EN inverter} 3690 1272 0 0 0.2 0.2 {}
N 3480 1280 3540 1280 {lab=EN}
N 3580 1280 3620 1280 {lab=VSS}
C {lab_pin.sym} 3620 1280 0 1 {name=l91 lab=VSS}
N 3580 1310 3580 1340 {lab=VSS}
C {lab_pin.sym} 3580 1340 0 0 {name=l92 lab=VSS}

T {estimated wire loads} 330 1600 0 0 0.3 0.3 {}
C {lab_pin.sym} 340 1760 0 0 {name=l64 lab=VSS}
N 340 1760 2960 1760 {lab=VSS}
C {capa.sym} 400 1730 0 0 {name=Cw1 m=1 value=3.0f footprint=1206 device="wire load"}
N 400 1680 400 1700 {lab=back}
C {lab_pin.sym} 400 1680 0 0 {name=l65 lab=back}
C {capa.sym} 540 1730 0 0 {name=Cw2 m=1 value=3.4f footprint=1206 device="wire load"}
N 540 1680 540 1700 {lab=hold}
C {lab_pin.sym} 540 1680 0 0 {name=l66 lab=hold}
C {capa.sym} 680 1730 0 0 {name=Cw3 m=1 value=2.2f footprint=1206 device="wire load"}
N 680 1680 680 1700 {lab=n1}
C {lab_pin.sym} 680 1680 0 0 {name=l67 lab=n1}
C {capa.sym} 820 1730 0 0 {name=Cw4 m=1 value=3.4f footprint=1206 device="wire load"}
N 820 1680 820 1700 {lab=outb}
C {lab_pin.sym} 820 1680 0 0 {name=l68 lab=outb}
C {capa.sym} 960 1730 0 0 {name=Cw5 m=1 value=2.2f footprint=1206 device="wire load"}
N 960 1680 960 1700 {lab=p1}
C {lab_pin.sym} 960 1680 0 0 {name=l69 lab=p1}
C {capa.sym} 1100 1730 0 0 {name=Cw6 m=1 value=5.0f footprint=1206 device="wire load"}
N 1100 1680 1100 1700 {lab=pulse}
C {lab_pin.sym} 1100 1680 0 0 {name=l70 lab=pulse}
C {capa.sym} 1240 1730 0 0 {name=Cw7 m=1 value=2.6f footprint=1206 device="wire load"}
N 1240 1680 1240 1700 {lab=pulse_b}
C {lab_pin.sym} 1240 1680 0 0 {name=l71 lab=pulse_b}
C {capa.sym} 1380 1730 0 0 {name=Cw8 m=1 value=1.8f footprint=1206 device="wire load"}
N 1380 1680 1380 1700 {lab=r1}
C {lab_pin.sym} 1380 1680 0 0 {name=l72 lab=r1}
C {capa.sym} 1520 1730 0 0 {name=Cw9 m=1 value=1.8f footprint=1206 device="wire load"}
N 1520 1680 1520 1700 {lab=r2}
C {lab_pin.sym} 1520 1680 0 0 {name=l73 lab=r2}
C {capa.sym} 1660 1730 0 0 {name=Cw10 m=1 value=1.8f footprint=1206 device="wire load"}
N 1660 1680 1660 1700 {lab=r3}
C {lab_pin.sym} 1660 1680 0 0 {name=l74 lab=r3}
C {capa.sym} 1800 1730 0 0 {name=Cw11 m=1 value=1.8f footprint=1206 device="wire load"}
N 1800 1680 1800 1700 {lab=rbot}
C {lab_pin.sym} 1800 1680 0 0 {name=l75 lab=rbot}
C {capa.sym} 1940 1730 0 0 {name=Cw12 m=1 value=2.6f footprint=1206 device="wire load"}
N 1940 1680 1940 1700 {lab=rel}
C {lab_pin.sym} 1940 1680 0 0 {name=l76 lab=rel}
C {capa.sym} 2080 1730 0 0 {name=Cw13 m=1 value=2.6f footprint=1206 device="wire load"}
N 2080 1680 2080 1700 {lab=relb}
C {lab_pin.sym} 2080 1680 0 0 {name=l77 lab=relb}
C {capa.sym} 2220 1730 0 0 {name=Cw14 m=1 value=1.8f footprint=1206 device="wire load"}
N 2220 1680 2220 1700 {lab=ren}
C {lab_pin.sym} 2220 1680 0 0 {name=l78 lab=ren}
C {capa.sym} 2360 1730 0 0 {name=Cw15 m=1 value=1.8f footprint=1206 device="wire load"}
N 2360 1680 2360 1700 {lab=s1}
C {lab_pin.sym} 2360 1680 0 0 {name=l79 lab=s1}
C {capa.sym} 2500 1730 0 0 {name=Cw16 m=1 value=1.8f footprint=1206 device="wire load"}
N 2500 1680 2500 1700 {lab=s2}
C {lab_pin.sym} 2500 1680 0 0 {name=l80 lab=s2}
C {capa.sym} 2640 1730 0 0 {name=Cw17 m=1 value=1.8f footprint=1206 device="wire load"}
N 2640 1680 2640 1700 {lab=s3}
C {lab_pin.sym} 2640 1680 0 0 {name=l81 lab=s3}
C {capa.sym} 2780 1730 0 0 {name=Cw18 m=1 value=2.2f footprint=1206 device="wire load"}
N 2780 1680 2780 1700 {lab=en_b}
C {lab_pin.sym} 2780 1680 0 0 {name=l93 lab=en_b}
C {capa.sym} 2920 1730 0 0 {name=Cw19 m=1 value=1.8f footprint=1206 device="wire load"}
N 2920 1680 2920 1700 {lab=rel_supply}
C {lab_pin.sym} 2920 1680 0 0 {name=l94 lab=rel_supply}
