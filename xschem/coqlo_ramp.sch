v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coqlo_ramp: ramp capacitor of MIM units with its NMOS discharge switch} 100 -520 0 0 0.5 0.5 {}
T {five units of at most 30 um, 6.8 pF, places code 32 near 100 kHz on the schematic} 1100 -370 0 0 0.2 0.2 {}
T {under 0.3 kOhm at ss, 105 C, 1.62 V,
so 8.1 pF empties in the reset pulse} 560 -150 0 0 0.2 0.2 {}
T {holds the ramp discharged
while EN is low} 900 -150 0 0 0.2 0.2 {}
T {minimum inverter} 110 60 0 0 0.2 0.2 {}
T {estimated wire loads} 200 180 0 0 0.3 0.3 {}

C {iopin.sym} 100 -420 0 1 {name=p1 lab=VDD}
C {iopin.sym} 100 100 0 1 {name=p2 lab=VSS}
C {ipin.sym} 100 -20 0 0 {name=p3 lab=EN}
C {ipin.sym} 100 -200 0 0 {name=p4 lab=DIS}
C {iopin.sym} 2020 -320 0 0 {name=p5 lab=RAMP}
N 100 -420 140 -420 {lab=VDD}
N 100 100 300 100 {lab=VSS}
N 300 100 520 100 {lab=VSS}
N 520 100 880 100 {lab=VSS}
N 880 100 1100 100 {lab=VSS}
N 1100 100 1300 100 {lab=VSS}
N 1300 100 1500 100 {lab=VSS}
N 1500 100 1700 100 {lab=VSS}
N 1700 100 1900 100 {lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -110 0 0 {name=Cu1 model=cap_mim_m3_1 spiceprefix=X W=26.05 L=26.05 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -110 0 0 {name=Cu2 model=cap_mim_m3_1 spiceprefix=X W=26.05 L=26.05 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -110 0 0 {name=Cu3 model=cap_mim_m3_1 spiceprefix=X W=26.05 L=26.05 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -110 0 0 {name=Cu4 model=cap_mim_m3_1 spiceprefix=X W=26.05 L=26.05 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -110 0 0 {name=Cu5 model=cap_mim_m3_1 spiceprefix=X W=26.05 L=26.05 MF=1}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=Mdis model=nfet_01v8 spiceprefix=X W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 860 -200 0 0 {name=Mhold model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 280 40 0 0 {name=Minvn model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 280 -80 0 0 {name=Minvp model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}

N 520 -320 880 -320 {lab=RAMP}
N 880 -320 1100 -320 {lab=RAMP}
N 1100 -320 1300 -320 {lab=RAMP}
N 1300 -320 1500 -320 {lab=RAMP}
N 1500 -320 1700 -320 {lab=RAMP}
N 1700 -320 1900 -320 {lab=RAMP}
N 1900 -320 2020 -320 {lab=RAMP}
N 1100 -320 1100 -140 {lab=RAMP}
N 1300 -320 1300 -140 {lab=RAMP}
N 1500 -320 1500 -140 {lab=RAMP}
N 1700 -320 1700 -140 {lab=RAMP}
N 1900 -320 1900 -140 {lab=RAMP}
N 1100 -80 1100 100 {lab=VSS}
N 1300 -80 1300 100 {lab=VSS}
N 1500 -80 1500 100 {lab=VSS}
N 1700 -80 1700 100 {lab=VSS}
N 1900 -80 1900 100 {lab=VSS}

N 100 -200 480 -200 {lab=DIS}
N 520 -320 520 -230 {lab=RAMP}
N 520 -200 600 -200 {lab=VSS}
C {lab_pin.sym} 600 -200 0 1 {name=l1 lab=VSS}
N 520 -170 520 100 {lab=VSS}

N 880 -320 880 -230 {lab=RAMP}
N 840 -200 800 -200 {lab=en_b}
C {lab_pin.sym} 800 -200 0 0 {name=l2 lab=en_b}
N 880 -200 960 -200 {lab=VSS}
C {lab_pin.sym} 960 -200 0 1 {name=l3 lab=VSS}
N 880 -170 880 100 {lab=VSS}

N 300 -110 300 -130 {lab=VDD}
C {lab_pin.sym} 300 -130 0 0 {name=l4 lab=VDD}
N 300 -80 380 -80 {lab=VDD}
C {lab_pin.sym} 380 -80 0 1 {name=l5 lab=VDD}
N 300 40 380 40 {lab=VSS}
C {lab_pin.sym} 380 40 0 1 {name=l6 lab=VSS}
N 100 -20 240 -20 {lab=EN}
N 260 -80 240 -80 {lab=EN}
N 240 -80 240 -20 {lab=EN}
N 240 -20 240 40 {lab=EN}
N 240 40 260 40 {lab=EN}
N 300 -50 300 -20 {lab=en_b}
N 300 -20 300 10 {lab=en_b}
N 300 -20 420 -20 {lab=en_b}
C {lab_pin.sym} 420 -20 0 1 {name=l7 lab=en_b}
N 300 70 300 100 {lab=VSS}

C {capa.sym} 240 260 0 0 {name=Cw1 m=1 value=2.2f footprint=1206 device="wire load"}
N 240 230 240 210 {lab=en_b}
C {lab_pin.sym} 240 210 0 0 {name=l8 lab=en_b}
N 240 290 240 310 {lab=VSS}
C {lab_pin.sym} 240 310 0 0 {name=l9 lab=VSS}
