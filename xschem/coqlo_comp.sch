v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coqlo_comp: ramp comparator, two stages with a PMOS input pair} 160 -300 0 0 0.5 0.5 {}
T {first stage} 400 -180 0 0 0.3 0.3 {}
T {The tail runs at about 6 uA. The pair's channel couples the ramp's 0.6 V step into
the tail, and the tail must recharge it while the ramp is held, or the next ramp
starts fast. At 2 uA that took longer than any hold we could keep flat.} 400 -140 0 0 0.2 0.2 {}
T {second stage} 1360 -180 0 0 0.3 0.3 {}
T {input filter} -760 380 0 0 0.3 0.3 {}
T {At each discharge the ramp drags the tail down by 0.4 V, and MP2's gate
area couples that onto INN. Riso and Cint (RC about 4 us with MP2's gate)
hold the kick inside the cell: 0.3 mV on VREF06 against 40 mV without them,
osc deck at tt with the bench's 25 kOhm source. No DC flows in Riso, so the
threshold keeps its value; the ripple left at the decision moves the
frequency by under 0.2% at every corner, which the trim takes out.
The filter also holds the tail's step at enable, so the first ramps
run up to 1% long, and Riso adds kT/C of Cint at the input.} -760 420 0 0 0.2 0.2 {}
T {MN3 runs at the current density of MN1 (a third of its W/L for a third of its
current), so it trips where the first stage balances. A low-Vt 2/1 device
tripped 0.26 V lower and left 3.5 mV of offset at ff, 105 C.} 1360 -140 0 0 0.2 0.2 {}
T {disable and start-up blanking} 400 860 0 0 0.3 0.3 {}
T {OUT is held low until a slow copy of the bias has charged holdb, so the second stage
cannot fire before the first stage is biased (its tail charges later than OUT's small node).} 400 900 0 0 0.2 0.2 {}
C {iopin.sym} 160 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 160 800 0 1 {name=p2 lab=VSS}
C {ipin.sym} 200 1160 0 0 {name=p3 lab=EN}
C {ipin.sym} 200 100 0 0 {name=p4 lab=VBP}
C {ipin.sym} 200 260 0 0 {name=p5 lab=VBPC}
C {ipin.sym} 200 560 0 0 {name=p6 lab=INP}
C {ipin.sym} 200 460 0 0 {name=p7 lab=INN}
C {opin.sym} 2040 440 0 0 {name=p8 lab=OUT}

N 160 0 1900 0 {lab=VDD}
N 160 800 1900 800 {lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MT1 model=pfet_01v8_lvt spiceprefix=X W=60 L=5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {three times the mirror's W/L,
about 3 uA} 530 82 0 0 0.2 0.2 {}
N 420 0 420 70 {lab=VDD}
N 200 100 380 100 {lab=VBP}
N 420 100 460 100 {lab=VDD}
C {lab_pin.sym} 460 100 0 1 {name=l1 lab=VDD}
T {no tail cascode, because inputs near 0.6 V leave
the tail about 200 mV at 1.57 V, ss, -40 C} 440 220 0 0 0.2 0.2 {}
N 420 130 420 340 {lab=tail}
N 420 340 420 430 {lab=tail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 100 0 0 {name=MT2 model=pfet_01v8_lvt spiceprefix=X W=60 L=5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches MT1} 1010 92 0 0 0.2 0.2 {}
N 900 0 900 70 {lab=VDD}
N 820 100 860 100 {lab=VBP}
C {lab_pin.sym} 820 100 0 0 {name=l2 lab=VBP}
N 900 100 940 100 {lab=VDD}
C {lab_pin.sym} 940 100 0 1 {name=l3 lab=VDD}
N 900 130 900 340 {lab=tail}
N 900 340 900 430 {lab=tail}
N 420 340 900 340 {lab=tail}
C {lab_wire.sym} 660 340 0 0 {name=l8 lab=tail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 460 0 0 {name=MP1 model=pfet_01v8_lvt spiceprefix=X W=40 L=3.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {140 um2 for 1.3 mV pair sigma,
lvt for headroom at ss cold} 1010 442 0 0 0.2 0.2 {}
N 820 460 860 460 {lab=INP}
C {lab_pin.sym} 820 460 0 0 {name=l9 lab=INP}
N 900 460 940 460 {lab=tail}
C {lab_pin.sym} 940 460 0 1 {name=l10 lab=tail}
N 900 490 900 580 {lab=x}
N 900 580 900 650 {lab=x}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 460 0 0 {name=MP2 model=pfet_01v8_lvt spiceprefix=X W=40 L=3.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches MP1} 530 452 0 0 0.2 0.2 {}
N 200 460 260 460 {lab=INN}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 430 0 0 {name=Riso model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
T {1 MOhm, drawn as 40 stripes
of 25 um in series} 20 485 0 0 0.15 0.15 {}
N 220 430 240 430 {lab=VSS}
C {lab_pin.sym} 220 430 0 0 {name=l40 lab=VSS}
N 260 400 320 400 {lab=inn_f}
N 320 400 320 460 {lab=inn_f}
N 320 460 380 460 {lab=inn_f}
C {lab_wire.sym} 290 400 0 0 {name=l41 lab=inn_f}
N 320 460 320 500 {lab=inn_f}
N 320 500 360 500 {lab=inn_f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 530 0 0 {name=Cint1 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 530 0 0 {name=Cint2 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
T {2 x 1.8 pF, the largest
MIM the kit draws} 440 505 0 0 0.15 0.15 {}
N 320 560 360 560 {lab=VSS}
N 320 560 320 590 {lab=VSS}
C {lab_pin.sym} 320 590 0 0 {name=l42 lab=VSS}
N 420 460 460 460 {lab=tail}
C {lab_pin.sym} 460 460 0 1 {name=l11 lab=tail}
N 420 490 420 560 {lab=d2}
N 420 560 420 650 {lab=d2}

C {sky130_fd_pr/nfet_01v8.sym} 440 680 0 1 {name=MN1 model=nfet_01v8 spiceprefix=X W=6 L=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {long L keeps its offset share small,
wide for the 3 uA per side,
two fingers of 3 um, as drawn} 540 700 0 0 0.2 0.2 {}
N 420 560 520 560 {lab=d2}
N 520 560 520 680 {lab=d2}
N 460 680 520 680 {lab=d2}
C {lab_wire.sym} 480 560 0 0 {name=l12 lab=d2}
N 380 680 420 680 {lab=VSS}
C {lab_pin.sym} 380 680 0 0 {name=l13 lab=VSS}
N 420 710 420 800 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 880 680 0 0 {name=MN2 model=nfet_01v8 spiceprefix=X W=6 L=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches MN1} 1010 672 0 0 0.2 0.2 {}
N 520 680 860 680 {lab=d2}
N 900 680 940 680 {lab=VSS}
C {lab_pin.sym} 940 680 0 1 {name=l14 lab=VSS}
N 900 710 900 800 {lab=VSS}
N 900 580 1280 580 {lab=x}
C {lab_wire.sym} 1100 580 0 0 {name=l15 lab=x}

C {sky130_fd_pr/nfet_01v8.sym} 1360 680 0 0 {name=MN3 model=nfet_01v8 spiceprefix=X W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {after a discharge x returns only as
the tail recovers, so OUT stays high
24 to 85 ns at tt from -40 to 105 C} 1490 700 0 0 0.2 0.2 {}
N 1280 580 1280 680 {lab=x}
N 1280 680 1340 680 {lab=x}
N 1380 680 1420 680 {lab=VSS}
C {lab_pin.sym} 1420 680 0 1 {name=l16 lab=VSS}
N 1380 710 1380 800 {lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 100 0 0 {name=ML1 model=pfet_01v8_lvt spiceprefix=X W=20 L=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {the mirror's W/L, about 1 uA as load} 1490 92 0 0 0.2 0.2 {}
N 1380 0 1380 70 {lab=VDD}
N 1300 100 1340 100 {lab=VBP}
C {lab_pin.sym} 1300 100 0 0 {name=l17 lab=VBP}
N 1380 100 1420 100 {lab=VDD}
C {lab_pin.sym} 1420 100 0 1 {name=l18 lab=VDD}
N 1380 130 1380 230 {lab=out_m}
C {lab_wire.sym} 1380 180 0 0 {name=l19 lab=out_m}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 260 0 0 {name=ML2 model=pfet_01v8_lvt spiceprefix=X W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit cascode} 1490 252 0 0 0.2 0.2 {}
N 1300 260 1340 260 {lab=VBPC}
C {lab_pin.sym} 1300 260 0 0 {name=l20 lab=VBPC}
N 1380 260 1420 260 {lab=VDD}
C {lab_pin.sym} 1420 260 0 1 {name=l21 lab=VDD}
N 1380 290 1380 440 {lab=OUT}
N 1380 440 1380 650 {lab=OUT}
N 1380 440 1860 440 {lab=OUT}
N 1860 440 2040 440 {lab=OUT}

C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MEP model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum inverter} 530 1092 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1000 0 0 {name=l22 lab=VDD}
N 200 1000 1660 1000 {lab=VDD}
C {lab_pin.sym} 200 1340 0 0 {name=l23 lab=VSS}
N 200 1340 1660 1340 {lab=VSS}
N 420 1000 420 1070 {lab=VDD}
N 200 1160 360 1160 {lab=EN}
N 360 1100 360 1160 {lab=EN}
N 360 1100 380 1100 {lab=EN}
N 420 1100 460 1100 {lab=VDD}
C {lab_pin.sym} 460 1100 0 1 {name=l24 lab=VDD}
N 420 1130 420 1160 {lab=enb}
N 420 1160 420 1190 {lab=enb}

C {sky130_fd_pr/nfet_01v8.sym} 400 1220 0 0 {name=MEN model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum inverter} 530 1212 0 0 0.2 0.2 {}
N 360 1160 360 1220 {lab=EN}
N 360 1220 380 1220 {lab=EN}
N 420 1220 460 1220 {lab=VSS}
C {lab_pin.sym} 460 1220 0 1 {name=l25 lab=VSS}
N 420 1250 420 1340 {lab=VSS}
N 420 1160 800 1160 {lab=enb}
C {lab_wire.sym} 620 1160 0 0 {name=l26 lab=enb}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 1100 0 0 {name=MHC model=pfet_01v8_lvt spiceprefix=X W=1 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {about 25 nA, a fortieth of the
mirror's W/L, starts with the bias} 1010 1082 0 0 0.2 0.2 {}
N 900 1000 900 1070 {lab=VDD}
N 820 1100 860 1100 {lab=VBP}
C {lab_pin.sym} 820 1100 0 0 {name=l27 lab=VBP}
N 900 1100 940 1100 {lab=VDD}
C {lab_pin.sym} 940 1100 0 1 {name=l28 lab=VDD}
N 900 1130 900 1160 {lab=holdb}
N 900 1160 900 1190 {lab=holdb}

C {sky130_fd_pr/nfet_01v8.sym} 880 1220 0 0 {name=MHR model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {empties holdb while EN is low} 1010 1212 0 0 0.2 0.2 {}
N 800 1160 800 1220 {lab=enb}
N 800 1220 860 1220 {lab=enb}
N 900 1220 940 1220 {lab=VSS}
C {lab_pin.sym} 940 1220 0 1 {name=l29 lab=VSS}
N 900 1250 900 1340 {lab=VSS}
N 900 1160 1240 1160 {lab=holdb}
C {lab_wire.sym} 1080 1160 0 0 {name=l30 lab=holdb}

C {sky130_fd_pr/nfet_01v8.sym} 1240 1240 1 0 {name=MHK model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {34 fF gate: about 1 us at 25 nA
before blanking ends} 1300 1200 0 0 0.2 0.2 {}
N 1240 1160 1240 1220 {lab=holdb}
N 1210 1260 1240 1260 {lab=VSS}
N 1240 1260 1270 1260 {lab=VSS}
N 1240 1260 1240 1340 {lab=VSS}
N 1240 1160 1560 1160 {lab=holdb}

C {sky130_fd_pr/pfet_01v8.sym} 1600 1100 0 0 {name=MHP model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum inverter} 1730 1092 0 0 0.2 0.2 {}
N 1620 1000 1620 1070 {lab=VDD}
N 1560 1100 1560 1160 {lab=holdb}
N 1560 1100 1580 1100 {lab=holdb}
N 1620 1100 1660 1100 {lab=VDD}
C {lab_pin.sym} 1660 1100 0 1 {name=l31 lab=VDD}
N 1620 1130 1620 1160 {lab=hold}
N 1620 1160 1620 1190 {lab=hold}

C {sky130_fd_pr/nfet_01v8.sym} 1600 1220 0 0 {name=MHN model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum inverter} 1730 1212 0 0 0.2 0.2 {}
N 1560 1160 1560 1220 {lab=holdb}
N 1560 1220 1580 1220 {lab=holdb}
N 1620 1220 1660 1220 {lab=VSS}
C {lab_pin.sym} 1660 1220 0 1 {name=l32 lab=VSS}
N 1620 1250 1620 1340 {lab=VSS}
N 1620 1160 1880 1160 {lab=hold}
C {lab_pin.sym} 1880 1160 0 1 {name=l33 lab=hold}

C {sky130_fd_pr/nfet_01v8.sym} 1840 680 0 0 {name=MOFF model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {outruns the 1 uA load} 1970 672 0 0 0.2 0.2 {}
N 1860 440 1860 650 {lab=OUT}
N 1780 680 1820 680 {lab=hold}
C {lab_pin.sym} 1780 680 0 0 {name=l34 lab=hold}
N 1860 680 1900 680 {lab=VSS}
C {lab_pin.sym} 1900 680 0 1 {name=l35 lab=VSS}
N 1860 710 1860 800 {lab=VSS}
