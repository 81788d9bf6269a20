v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coqlo_mirror: low-voltage cascode PMOS mirror, 1:1 from the string to the ramp} 0 -220 0 0 0.5 0.5 {}
T {Typed out by xschem/mksch.py from xschem/src/coqlo_mirror.net; edit that file and rerun make netlist.} 0 -170 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VBPC}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VBP}
C {iopin.sym} -300 200 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mmi model=pfet_01v8_lvt spiceprefix=X W=50 L=12.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l_Mmi_d lab=x_in}
C {lab_pin.sym} -20 0 0 0 {name=l_Mmi_g lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=l_Mmi_s lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_Mmi_b lab=VDD}
T {625 um^2 puts the current's mismatch sigma under 0.8%, lvt for 0.7 V of input headroom} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=Mci model=pfet_01v8_lvt spiceprefix=X W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 30 0 0 {name=l_Mci_d lab=VBP}
C {lab_pin.sym} 400 0 0 0 {name=l_Mci_g lab=VBPC}
C {lab_pin.sym} 440 -30 0 0 {name=l_Mci_s lab=x_in}
C {lab_pin.sym} 440 0 0 0 {name=l_Mci_b lab=VDD}
T {input cascode, its drain is the input and sets VBP (low-voltage cascode)} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=Mmo model=pfet_01v8_lvt spiceprefix=X W=50 L=12.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 30 0 0 {name=l_Mmo_d lab=x_out}
C {lab_pin.sym} 820 0 0 0 {name=l_Mmo_g lab=VBP}
C {lab_pin.sym} 860 -30 0 0 {name=l_Mmo_s lab=VDD}
C {lab_pin.sym} 860 0 0 0 {name=l_Mmo_b lab=VDD}
T {output main device, same as the input one} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=Mco model=pfet_01v8_lvt spiceprefix=X W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 30 0 0 {name=l_Mco_d lab=OUT}
C {lab_pin.sym} 1240 0 0 0 {name=l_Mco_g lab=VBPC}
C {lab_pin.sym} 1280 -30 0 0 {name=l_Mco_s lab=x_out}
C {lab_pin.sym} 1280 0 0 0 {name=l_Mco_b lab=VDD}
T {output cascode holds the copy flat over the 0 to 0.6 V ramp and over VDD} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Moff model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 0 {name=l_Moff_d lab=VBP}
C {lab_pin.sym} -20 200 0 0 {name=l_Moff_g lab=EN}
C {lab_pin.sym} 20 170 0 0 {name=l_Moff_s lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l_Moff_b lab=VDD}
T {holds the mirror off while EN is low} 60 240 0 0 0.2 0.2 {}
