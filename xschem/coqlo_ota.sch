v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coqlo_ota: cascoded OTA with a 1:N weak-inversion pair for the PTAT term} 100 -600 0 0 0.5 0.5 {}
T {mirror load, long because its drain follows VDD and Mlo's does not,
small so its pole stays above 1 MHz} 600 -405 0 0 0.2 0.2 {}
T {output side of the load,
0.6 mV of FB over 1.62 to 1.98 V} 1250 -410 0 0 0.2 0.2 {}
T {cascodes} 600 -290 0 0 0.3 0.3 {}
T {low Vt keeps 0.32 V across it at ss, -40 C, 1.62 V} 600 -255 0 0 0.2 0.2 {}
T {Both drains of the pair are cascoded from VREF12,
so they sit near 0.7 V at any VDD. Without the cascodes
the diode side followed VDD and DIBL moved FB by 13 mV/V.} 600 -225 0 0 0.2 0.2 {}
T {matches Mcwide} 1270 -230 0 0 0.2 0.2 {}
T {1:32 pair} 600 -160 0 0 0.3 0.3 {}
T {32 units of 10/4 on VREF06, weak inversion,
FB settles n kT/q ln 32 above VREF06} 600 -125 0 0 0.2 0.2 {}
T {one unit on the feedback side, 40 um^2
for 0.9 mV of threshold sigma} 1270 -110 0 0 0.2 0.2 {}
T {half of the bias diode, 0.2 uA} 900 30 0 0 0.2 0.2 {}
T {decouples VREF06 inside the macro
against the comparator's kick} 140 60 0 0 0.2 0.2 {}
T {start-up boost} 1480 -440 0 0 0.3 0.3 {}
T {parks the follower gate at VREF12
while EN is low} 1700 -360 0 0 0.2 0.2 {}
T {about 1.8 pF dominant pole: with 0.8 pF the 10/4 pair
left 53.6 deg of phase margin at ff, 65 deg now} 1720 -150 0 0 0.2 0.2 {}

C {iopin.sym} 100 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} 100 200 0 1 {name=p2 lab=VSS}
C {ipin.sym} 100 -300 0 0 {name=p3 lab=EN}
C {ipin.sym} 100 40 0 0 {name=p4 lab=VBN}
C {ipin.sym} 100 -100 0 0 {name=p5 lab=VREF06}
C {ipin.sym} 100 -220 0 0 {name=p6 lab=VREF12}
C {ipin.sym} 100 -160 0 0 {name=p7 lab=FB}
C {opin.sym} 1820 -290 0 0 {name=p8 lab=OUT}
N 100 -440 420 -440 {lab=VDD}
N 420 -440 1120 -440 {lab=VDD}
N 100 200 770 200 {lab=VSS}
N 770 200 1680 200 {lab=VSS}
N 100 -300 140 -300 {lab=EN}
N 100 -160 140 -160 {lab=FB}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=Mwide model=nfet_01v8_lvt spiceprefix=X W=320 L=4 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -100 0 1 {name=Mone model=nfet_01v8_lvt spiceprefix=X W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -220 0 0 {name=Mcwide model=nfet_01v8_lvt spiceprefix=X W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -220 0 1 {name=Mcone model=nfet_01v8_lvt spiceprefix=X W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -360 0 1 {name=Mld model=pfet_01v8_lvt spiceprefix=X W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -360 0 0 {name=Mlo model=pfet_01v8_lvt spiceprefix=X W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 750 40 0 0 {name=Mtail model=nfet_01v8 spiceprefix=X W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -200 0 0 {name=Ccomp model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -40 0 0 {name=Cref model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -320 0 0 {name=Mpre model=pfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}

N 420 -440 420 -390 {lab=VDD}
N 1120 -440 1120 -390 {lab=VDD}
N 420 -360 320 -360 {lab=VDD}
C {lab_pin.sym} 320 -360 0 0 {name=l1 lab=VDD}
N 1120 -360 1200 -360 {lab=VDD}
C {lab_pin.sym} 1200 -360 0 1 {name=l2 lab=VDD}
N 460 -360 540 -360 {lab=mir}
N 540 -360 1080 -360 {lab=mir}
N 540 -360 540 -300 {lab=mir}
N 420 -300 540 -300 {lab=mir}
C {lab_wire.sym} 490 -300 0 0 {name=l3 lab=mir}
N 420 -330 420 -300 {lab=mir}
N 420 -300 420 -250 {lab=mir}

N 100 -220 380 -220 {lab=VREF12}
N 420 -220 500 -220 {lab=VSS}
C {lab_pin.sym} 500 -220 0 1 {name=l4 lab=VSS}
N 1120 -220 1040 -220 {lab=VSS}
C {lab_pin.sym} 1040 -220 0 0 {name=l5 lab=VSS}
N 1160 -220 1190 -220 {lab=VREF12}
C {lab_pin.sym} 1190 -220 0 1 {name=l6 lab=VREF12}
N 420 -190 420 -130 {lab=dwide}
C {lab_pin.sym} 420 -160 0 1 {name=l7 lab=dwide}
N 1120 -190 1120 -130 {lab=done}
C {lab_pin.sym} 1120 -160 0 0 {name=l8 lab=done}

N 100 -100 240 -100 {lab=VREF06}
N 240 -100 380 -100 {lab=VREF06}
N 240 -100 240 -70 {lab=VREF06}
N 240 -10 240 10 {lab=VSS}
C {lab_pin.sym} 240 10 0 0 {name=l9 lab=VSS}
N 420 -100 500 -100 {lab=VSS}
C {lab_pin.sym} 500 -100 0 1 {name=l10 lab=VSS}
N 1120 -100 1040 -100 {lab=VSS}
C {lab_pin.sym} 1040 -100 0 0 {name=l11 lab=VSS}
N 1160 -100 1190 -100 {lab=FB}
C {lab_pin.sym} 1190 -100 0 1 {name=l12 lab=FB}

N 420 -70 420 -30 {lab=tail}
N 1120 -70 1120 -30 {lab=tail}
N 420 -30 770 -30 {lab=tail}
N 770 -30 1120 -30 {lab=tail}
C {lab_wire.sym} 640 -30 0 0 {name=l13 lab=tail}
N 770 -30 770 10 {lab=tail}
N 100 40 730 40 {lab=VBN}
N 770 40 850 40 {lab=VSS}
C {lab_pin.sym} 850 40 0 1 {name=l14 lab=VSS}
N 770 70 770 200 {lab=VSS}

N 1120 -330 1120 -290 {lab=OUT}
N 1120 -290 1120 -250 {lab=OUT}
N 1120 -290 1560 -290 {lab=OUT}
N 1560 -290 1680 -290 {lab=OUT}
N 1680 -290 1820 -290 {lab=OUT}
N 1680 -290 1680 -230 {lab=OUT}
N 1680 -170 1680 200 {lab=VSS}
N 1560 -350 1560 -380 {lab=VREF12}
C {lab_pin.sym} 1560 -380 0 0 {name=l15 lab=VREF12}
N 1520 -320 1490 -320 {lab=EN}
C {lab_pin.sym} 1490 -320 0 0 {name=l16 lab=EN}
N 1560 -320 1620 -320 {lab=VDD}
C {lab_pin.sym} 1620 -320 0 1 {name=l17 lab=VDD}
