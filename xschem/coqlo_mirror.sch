v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coqlo_mirror: low-voltage cascode PMOS mirror, 1:1 from the string to the ramp} 100 -520 0 0 0.5 0.5 {}
T {1600 um^2 puts the mirror's share of the current's
mismatch sigma near 0.38%, lvt for 0.7 V of input headroom} 600 -360 0 0 0.2 0.2 {}
T {input cascode, its drain is the input
and sets VBP (low-voltage cascode)} 760 -200 0 0 0.2 0.2 {}
T {output main device, same as the input one} 1380 -310 0 0 0.2 0.2 {}
T {output cascode holds the copy flat
over the 0 to 0.6 V ramp and over VDD} 1380 -200 0 0 0.2 0.2 {}
T {holds the mirror off
while EN is low} 110 -200 0 0 0.2 0.2 {}

C {iopin.sym} 100 -380 0 1 {name=p1 lab=VDD}
C {iopin.sym} 100 0 0 1 {name=p2 lab=VSS}
C {ipin.sym} 100 -260 0 0 {name=p3 lab=EN}
C {ipin.sym} 100 -60 0 0 {name=p4 lab=VBPC}
C {ipin.sym} 100 -120 0 0 {name=p5 lab=VBP}
C {opin.sym} 1440 -100 0 0 {name=p6 lab=OUT}
N 100 -380 240 -380 {lab=VDD}
N 240 -380 520 -380 {lab=VDD}
N 520 -380 1220 -380 {lab=VDD}
N 100 0 140 0 {lab=VSS}
N 100 -60 140 -60 {lab=VBPC}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -300 0 1 {name=Mmi model=pfet_01v8_lvt spiceprefix=X W=80 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -180 0 1 {name=Mci model=pfet_01v8_lvt spiceprefix=X W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=Mmo model=pfet_01v8_lvt spiceprefix=X W=80 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -180 0 0 {name=Mco model=pfet_01v8_lvt spiceprefix=X W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 220 -260 0 0 {name=Moff model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}

N 240 -380 240 -290 {lab=VDD}
N 100 -260 200 -260 {lab=EN}
N 240 -260 320 -260 {lab=VDD}
C {lab_pin.sym} 320 -260 0 1 {name=l1 lab=VDD}
N 240 -230 240 -120 {lab=VBP}
N 100 -120 240 -120 {lab=VBP}
N 240 -120 520 -120 {lab=VBP}

N 520 -380 520 -330 {lab=VDD}
N 520 -300 440 -300 {lab=VDD}
C {lab_pin.sym} 440 -300 0 0 {name=l2 lab=VDD}
N 520 -270 520 -210 {lab=x_in}
C {lab_pin.sym} 520 -240 0 1 {name=l3 lab=x_in}
N 520 -180 440 -180 {lab=VDD}
C {lab_pin.sym} 440 -180 0 0 {name=l4 lab=VDD}
N 560 -180 620 -180 {lab=VBPC}
C {lab_pin.sym} 620 -180 0 1 {name=l5 lab=VBPC}
N 520 -150 520 -120 {lab=VBP}
N 520 -120 700 -120 {lab=VBP}
N 700 -120 700 -300 {lab=VBP}
N 560 -300 700 -300 {lab=VBP}
N 700 -300 1180 -300 {lab=VBP}

N 1220 -380 1220 -330 {lab=VDD}
N 1220 -300 1300 -300 {lab=VDD}
C {lab_pin.sym} 1300 -300 0 1 {name=l6 lab=VDD}
N 1220 -270 1220 -210 {lab=x_out}
C {lab_pin.sym} 1220 -240 0 0 {name=l7 lab=x_out}
N 1220 -180 1300 -180 {lab=VDD}
C {lab_pin.sym} 1300 -180 0 1 {name=l8 lab=VDD}
N 1180 -180 1120 -180 {lab=VBPC}
C {lab_pin.sym} 1120 -180 0 0 {name=l9 lab=VBPC}
N 1220 -150 1220 -100 {lab=OUT}
N 1220 -100 1440 -100 {lab=OUT}
