v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coqlo_bias: bias from VREF12 on a degenerated NMOS, no self-biased loop} 100 -620 0 0 0.5 0.5 {}
T {holds the PMOS diode off
while EN is low} 110 -325 0 0 0.2 0.2 {}
T {low Vt keeps Mref saturated
down to 1.57 V at ss, -40 C} 800 -345 0 0 0.2 0.2 {}
T {near weak inversion, so Vgs stays near 0.55 V
and R sets 0.4 uA} 800 -255 0 0 0.2 0.2 {}
T {1.6 MOhm in four pieces,
a loose current is fine here} 800 -165 0 0 0.2 0.2 {}
T {cuts the reference while EN is low, 1 mV drop} 800 205 0 0 0.2 0.2 {}
T {1:1 copy into the NMOS diode} 1220 -345 0 0 0.2 0.2 {}
T {weak diode puts VBPC about 0.15 V
below the mirror's gate} 1420 -290 0 0 0.2 0.2 {}
T {0.4 uA, the OTA tail is half of it} 1110 -75 0 0 0.2 0.2 {}
T {holds the NMOS bias off
while EN is low} 1360 50 0 0 0.2 0.2 {}
T {0.2 uA into the cascode bias diode} 1840 -135 0 0 0.2 0.2 {}
T {parks the cascode gate at VDD
while EN is low} 2100 -335 0 0 0.2 0.2 {}
T {minimum inverter} 110 230 0 0 0.2 0.2 {}
T {estimated wire loads} 200 400 0 0 0.3 0.3 {}

C {iopin.sym} 100 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} 100 320 0 1 {name=p2 lab=VSS}
C {ipin.sym} 100 -360 0 0 {name=p3 lab=EN}
C {ipin.sym} 100 -240 0 0 {name=p4 lab=VREF12}
C {opin.sym} 2200 -120 0 0 {name=p5 lab=VBN}
C {opin.sym} 2200 -240 0 0 {name=p6 lab=VBPC}
N 100 -440 340 -440 {lab=VDD}
N 340 -440 660 -440 {lab=VDD}
N 660 -440 1100 -440 {lab=VDD}
N 1100 -440 1700 -440 {lab=VDD}
N 1700 -440 2000 -440 {lab=VDD}
N 100 320 300 320 {lab=VSS}
N 300 320 660 320 {lab=VSS}
N 660 320 1100 320 {lab=VSS}
N 1100 320 1340 320 {lab=VSS}
N 1340 320 1700 320 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 640 -240 0 0 {name=Mref model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 -150 0 0 {name=Rref1 model=res_high_po_0p35 spiceprefix=X L=400 mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 -60 0 0 {name=Rref2 model=res_high_po_0p35 spiceprefix=X L=400 mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 30 0 0 {name=Rref3 model=res_high_po_0p35 spiceprefix=X L=400 mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 120 0 0 {name=Rref4 model=res_high_po_0p35 spiceprefix=X L=400 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=Msw model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -360 0 1 {name=Mpd model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -360 0 0 {name=Mpo model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -120 0 1 {name=Mnd model=nfet_01v8 spiceprefix=X W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -120 0 0 {name=Mnc model=nfet_01v8 spiceprefix=X W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -360 0 0 {name=Mpc model=pfet_01v8_lvt spiceprefix=X W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 320 -360 0 0 {name=Moffp model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=Moffn model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -360 0 0 {name=Moffc model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 280 180 0 0 {name=Minvn model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 280 60 0 0 {name=Minvp model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}

N 340 -440 340 -390 {lab=VDD}
N 100 -360 300 -360 {lab=EN}
N 340 -360 420 -360 {lab=VDD}
C {lab_pin.sym} 420 -360 0 1 {name=l1 lab=VDD}
N 340 -330 340 -300 {lab=pref}
N 340 -300 660 -300 {lab=pref}
C {lab_wire.sym} 500 -300 0 0 {name=l2 lab=pref}

N 660 -440 660 -390 {lab=VDD}
N 660 -360 540 -360 {lab=VDD}
C {lab_pin.sym} 540 -360 0 0 {name=l3 lab=VDD}
N 660 -330 660 -300 {lab=pref}
N 660 -300 660 -270 {lab=pref}
N 700 -360 780 -360 {lab=pref}
N 780 -360 780 -300 {lab=pref}
N 660 -300 780 -300 {lab=pref}
N 780 -360 1060 -360 {lab=pref}
N 100 -240 620 -240 {lab=VREF12}
N 660 -240 740 -240 {lab=VSS}
C {lab_pin.sym} 740 -240 0 1 {name=l4 lab=VSS}

N 660 -210 660 -180 {lab=sref}
C {lab_pin.sym} 660 -195 0 1 {name=l5 lab=sref}
N 640 -150 580 -150 {lab=VSS}
C {lab_pin.sym} 580 -150 0 0 {name=l6 lab=VSS}
N 660 -120 660 -90 {lab=r1}
C {lab_pin.sym} 660 -105 0 1 {name=l7 lab=r1}
N 640 -60 580 -60 {lab=VSS}
C {lab_pin.sym} 580 -60 0 0 {name=l8 lab=VSS}
N 660 -30 660 0 {lab=r2}
C {lab_pin.sym} 660 -15 0 1 {name=l9 lab=r2}
N 640 30 580 30 {lab=VSS}
C {lab_pin.sym} 580 30 0 0 {name=l10 lab=VSS}
N 660 60 660 90 {lab=r3}
C {lab_pin.sym} 660 75 0 1 {name=l11 lab=r3}
N 640 120 580 120 {lab=VSS}
C {lab_pin.sym} 580 120 0 0 {name=l12 lab=VSS}
N 660 150 660 190 {lab=sw}
C {lab_pin.sym} 660 170 0 1 {name=l13 lab=sw}
N 620 220 580 220 {lab=EN}
C {lab_pin.sym} 580 220 0 0 {name=l14 lab=EN}
N 660 220 740 220 {lab=VSS}
C {lab_pin.sym} 740 220 0 1 {name=l15 lab=VSS}
N 660 250 660 320 {lab=VSS}

N 1100 -440 1100 -390 {lab=VDD}
N 1100 -360 1180 -360 {lab=VDD}
C {lab_pin.sym} 1180 -360 0 1 {name=l16 lab=VDD}
N 1100 -330 1100 -200 {lab=VBN}
N 1100 -200 1100 -150 {lab=VBN}
N 1140 -120 1200 -120 {lab=VBN}
N 1200 -120 1200 -200 {lab=VBN}
N 1100 -200 1200 -200 {lab=VBN}
N 1100 -120 980 -120 {lab=VSS}
C {lab_pin.sym} 980 -120 0 0 {name=l17 lab=VSS}
N 1100 -90 1100 320 {lab=VSS}
N 1200 -120 1340 -120 {lab=VBN}
N 1340 -120 1660 -120 {lab=VBN}
C {lab_wire.sym} 1520 -120 0 0 {name=l18 lab=VBN}

N 1340 -120 1340 -30 {lab=VBN}
N 1300 0 1270 0 {lab=EN_b}
C {lab_pin.sym} 1270 0 0 0 {name=l19 lab=EN_b}
N 1340 0 1420 0 {lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l20 lab=VSS}
N 1340 30 1340 320 {lab=VSS}

N 1700 -440 1700 -390 {lab=VDD}
N 1700 -360 1780 -360 {lab=VDD}
C {lab_pin.sym} 1780 -360 0 1 {name=l21 lab=VDD}
N 1660 -360 1640 -360 {lab=VBPC}
N 1640 -360 1640 -300 {lab=VBPC}
N 1640 -300 1700 -300 {lab=VBPC}
N 1700 -330 1700 -300 {lab=VBPC}
N 1700 -300 1700 -240 {lab=VBPC}
N 1700 -240 1700 -150 {lab=VBPC}
N 1700 -240 2000 -240 {lab=VBPC}
N 2000 -240 2200 -240 {lab=VBPC}
N 1700 -120 1780 -120 {lab=VSS}
C {lab_pin.sym} 1780 -120 0 1 {name=l22 lab=VSS}
N 1700 -90 1700 320 {lab=VSS}
N 2160 -120 2200 -120 {lab=VBN}

N 2000 -440 2000 -390 {lab=VDD}
N 2000 -330 2000 -240 {lab=VBPC}
N 1960 -360 1900 -360 {lab=EN}
C {lab_pin.sym} 1900 -360 0 0 {name=l23 lab=EN}
N 2000 -360 2080 -360 {lab=VDD}
C {lab_pin.sym} 2080 -360 0 1 {name=l24 lab=VDD}

N 300 30 300 0 {lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l25 lab=VDD}
N 300 60 380 60 {lab=VDD}
C {lab_pin.sym} 380 60 0 1 {name=l26 lab=VDD}
N 300 180 380 180 {lab=VSS}
C {lab_pin.sym} 380 180 0 1 {name=l27 lab=VSS}
N 260 60 240 60 {lab=EN}
N 240 60 240 120 {lab=EN}
N 240 120 240 180 {lab=EN}
N 240 180 260 180 {lab=EN}
N 200 120 240 120 {lab=EN}
C {lab_pin.sym} 200 120 0 0 {name=l28 lab=EN}
N 300 90 300 120 {lab=EN_b}
N 300 120 300 150 {lab=EN_b}
N 300 120 440 120 {lab=EN_b}
C {lab_pin.sym} 440 120 0 1 {name=l29 lab=EN_b}
N 300 210 300 320 {lab=VSS}

C {capa.sym} 240 500 0 0 {name=Cw1 m=1 value=2.2f footprint=1206 device="wire load"}
C {capa.sym} 380 500 0 0 {name=Cw2 m=1 value=3.0f footprint=1206 device="wire load"}
C {capa.sym} 520 500 0 0 {name=Cw3 m=1 value=1.8f footprint=1206 device="wire load"}
C {capa.sym} 660 500 0 0 {name=Cw4 m=1 value=1.8f footprint=1206 device="wire load"}
C {capa.sym} 800 500 0 0 {name=Cw5 m=1 value=1.8f footprint=1206 device="wire load"}
C {capa.sym} 940 500 0 0 {name=Cw6 m=1 value=1.8f footprint=1206 device="wire load"}
C {capa.sym} 1080 500 0 0 {name=Cw7 m=1 value=1.8f footprint=1206 device="wire load"}
C {capa.sym} 1220 500 0 0 {name=Cw8 m=1 value=1.4f footprint=1206 device="wire load"}
N 240 470 240 450 {lab=EN_b}
C {lab_pin.sym} 240 450 0 0 {name=l30 lab=EN_b}
N 380 470 380 450 {lab=pref}
C {lab_pin.sym} 380 450 0 0 {name=l31 lab=pref}
N 520 470 520 450 {lab=r1}
C {lab_pin.sym} 520 450 0 0 {name=l32 lab=r1}
N 660 470 660 450 {lab=r2}
C {lab_pin.sym} 660 450 0 0 {name=l33 lab=r2}
N 800 470 800 450 {lab=r3}
C {lab_pin.sym} 800 450 0 0 {name=l34 lab=r3}
N 940 470 940 450 {lab=sref}
C {lab_pin.sym} 940 450 0 0 {name=l35 lab=sref}
N 1080 470 1080 450 {lab=sw}
C {lab_pin.sym} 1080 450 0 0 {name=l36 lab=sw}
N 1220 470 1220 450 {lab=VBN}
C {lab_pin.sym} 1220 450 0 0 {name=l37 lab=VBN}
N 200 560 240 560 {lab=VSS}
C {lab_pin.sym} 200 560 0 0 {name=l38 lab=VSS}
N 240 530 240 560 {lab=VSS}
N 240 560 380 560 {lab=VSS}
N 380 530 380 560 {lab=VSS}
N 380 560 520 560 {lab=VSS}
N 520 530 520 560 {lab=VSS}
N 520 560 660 560 {lab=VSS}
N 660 530 660 560 {lab=VSS}
N 660 560 800 560 {lab=VSS}
N 800 530 800 560 {lab=VSS}
N 800 560 940 560 {lab=VSS}
N 940 530 940 560 {lab=VSS}
N 940 560 1080 560 {lab=VSS}
N 1080 530 1080 560 {lab=VSS}
N 1080 560 1220 560 {lab=VSS}
N 1220 530 1220 560 {lab=VSS}
