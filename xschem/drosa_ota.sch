v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TAIL} -40 -620 0 0 0.3 0.3 {}
T {BULK-DRIVEN PAIR, ABBA WELLS, GATES AT VG} 200 -620 0 0 0.3 0.3 {}
T {FOLDING SINKS AND NMOS CASCODES} 200 40 0 0 0.3 0.3 {}
T {LOW-VOLTAGE CASCODE MIRROR} 1280 -620 0 0 0.3 0.3 {}
T {CLAMPS WHILE DISABLED} 1280 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=M1 L=2 W=4 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=p2 lab=vbp}
C {lab_pin.sym} 20 -470 0 1 {name=p3 lab=src}
C {lab_pin.sym} 20 -500 0 1 {name=p4 lab=vdd}
T {9 bias units: 18 uA, gmb 30 uS or more
a side at ff_hot} -60 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -300 0 0 {name=M2 L=1 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -330 0 1 {name=p5 lab=src}
C {lab_pin.sym} 220 -300 0 0 {name=p6 lab=vg}
C {lab_pin.sym} 260 -270 0 1 {name=p7 lab=fold_p}
C {lab_pin.sym} 260 -300 0 1 {name=p8 lab=inp_int}
T {A1. W/L 200 each, 400 a side. L 1 um
halves the drain conductance of L 0.5
and gives 400 um2 a side for offset} 180 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -300 0 0 {name=M3 L=1 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -330 0 1 {name=p9 lab=src}
C {lab_pin.sym} 460 -300 0 0 {name=p10 lab=vg}
C {lab_pin.sym} 500 -270 0 1 {name=p11 lab=fold_n}
C {lab_pin.sym} 500 -300 0 1 {name=p12 lab=inn_int}
T {B1} 460 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -300 0 0 {name=M4 L=1 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -330 0 1 {name=p13 lab=src}
C {lab_pin.sym} 700 -300 0 0 {name=p14 lab=vg}
C {lab_pin.sym} 740 -270 0 1 {name=p15 lab=fold_n}
C {lab_pin.sym} 740 -300 0 1 {name=p16 lab=inn_int}
T {B2} 700 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -300 0 0 {name=M5 L=1 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -330 0 1 {name=p17 lab=src}
C {lab_pin.sym} 940 -300 0 0 {name=p18 lab=vg}
C {lab_pin.sym} 980 -270 0 1 {name=p19 lab=fold_p}
C {lab_pin.sym} 980 -300 0 1 {name=p20 lab=inp_int}
T {A2} 940 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=M6 L=8 W=4.8 nf=1 mult=25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=p21 lab=fold_p}
C {lab_pin.sym} 220 300 0 0 {name=p22 lab=vbn}
C {lab_pin.sym} 260 330 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 260 300 0 1 {name=p24 lab=vss}
T {25 bias units: 12.5 uA, 9 from the pair,
2.9 up the cascode, 0.6 from the DAC.
W/L 15 for 0.08 V saturation, L 8 and
960 um2 for 0.8 mV of input offset} 180 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=M7 L=8 W=4.8 nf=1 mult=25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=p25 lab=fold_n}
C {lab_pin.sym} 700 300 0 0 {name=p26 lab=vbn}
C {lab_pin.sym} 740 330 0 1 {name=p27 lab=vss}
C {lab_pin.sym} 740 300 0 1 {name=p28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 140 0 0 {name=M8 L=4 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 110 0 1 {name=p29 lab=mir}
C {lab_pin.sym} 220 140 0 0 {name=p30 lab=vbnc}
C {lab_pin.sym} 260 170 0 1 {name=p31 lab=fold_p}
C {lab_pin.sym} 260 140 0 1 {name=p32 lab=vss}
T {Standard VT: 1.5 times the intrinsic gain
of the low-VT device, 64 dB at 0.6 V out.
L 4 keeps the folded-node pole near 20 MHz} 320 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 140 0 0 {name=M9 L=4 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 110 0 1 {name=p33 lab=ota_out}
C {lab_pin.sym} 700 140 0 0 {name=p34 lab=vbnc}
C {lab_pin.sym} 740 170 0 1 {name=p35 lab=fold_n}
C {lab_pin.sym} 740 140 0 1 {name=p36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -500 0 0 {name=M10 L=2 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 -530 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} 1300 -500 0 0 {name=p38 lab=mir}
C {lab_pin.sym} 1340 -470 0 1 {name=p39 lab=ml}
C {lab_pin.sym} 1340 -500 0 1 {name=p40 lab=vdd}
T {W/L 40 at 2.9 uA: vdsat 60 to 80 mV,
still 160 um2 for offset and mirror pole.
VSG 0.28 V or more at ff_hot leaves room
for the cascode between ml and mir} 1260 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -500 0 0 {name=M11 L=2 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=p41 lab=vdd}
C {lab_pin.sym} 1780 -500 0 0 {name=p42 lab=mir}
C {lab_pin.sym} 1820 -470 0 1 {name=p43 lab=mr}
C {lab_pin.sym} 1820 -500 0 1 {name=p44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -300 0 0 {name=M12 L=3 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 -330 0 1 {name=p45 lab=ml}
C {lab_pin.sym} 1300 -300 0 0 {name=p46 lab=vbpc}
C {lab_pin.sym} 1340 -270 0 1 {name=p47 lab=mir}
C {lab_pin.sym} 1340 -300 0 1 {name=p48 lab=vdd}
T {W/L 80: vdsat 50 to 65 mV. With the
mirror this fits 0.29 V above 0.85 V out
at 1.14 V with 65 mV or more of margin each.
L 3 for gain and PSRR at ff_hot. Longer
slows vbpc at en_bias by microseconds} 1260 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=M13 L=3 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=p49 lab=mr}
C {lab_pin.sym} 1780 -300 0 0 {name=p50 lab=vbpc}
C {lab_pin.sym} 1820 -270 0 1 {name=p51 lab=ota_out}
C {lab_pin.sym} 1820 -300 0 1 {name=p52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 300 0 0 {name=M16 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 270 0 1 {name=p53 lab=vdd}
C {lab_pin.sym} 1300 300 0 0 {name=p54 lab=vbn}
C {lab_pin.sym} 1340 330 0 1 {name=p55 lab=hold}
C {lab_pin.sym} 1340 300 0 1 {name=p56 lab=vdd}
T {Weak pull-up: a few nA once vbn is up} 1260 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 500 0 0 {name=M17 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 470 0 1 {name=p57 lab=hold}
C {lab_pin.sym} 1300 500 0 0 {name=p58 lab=vbn}
C {lab_pin.sym} 1340 530 0 1 {name=p59 lab=vss}
C {lab_pin.sym} 1340 500 0 1 {name=p60 lab=vss}
T {Standard VT, so hold falls only once vbn
is near 0.5 V and the sinks carry more
than the DAC puts into the folded nodes} 1260 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M14 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=p73 lab=fold_p}
C {lab_pin.sym} 1780 300 0 0 {name=p74 lab=hold}
C {lab_pin.sym} 1820 330 0 1 {name=p75 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=p76 lab=vss}
T {Holds the folded nodes at vss while the OTA
is off, so the DAC units stay in saturation
and vdac sees no kick when en_bias rises} 1740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 300 0 0 {name=M15 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 270 0 1 {name=p77 lab=fold_n}
C {lab_pin.sym} 2020 300 0 0 {name=p78 lab=hold}
C {lab_pin.sym} 2060 330 0 1 {name=p79 lab=vss}
C {lab_pin.sym} 2060 300 0 1 {name=p80 lab=vss}
C {iopin.sym} -400 -600 0 0 {name=p61 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p62 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p63 lab=inp_int}
C {ipin.sym} -400 -540 0 0 {name=p64 lab=inn_int}
C {opin.sym} -400 -520 0 0 {name=p65 lab=ota_out}
C {ipin.sym} -400 -500 0 0 {name=p66 lab=vg}
C {ipin.sym} -400 -480 0 0 {name=p67 lab=vbp}
C {ipin.sym} -400 -460 0 0 {name=p68 lab=vbpc}
C {ipin.sym} -400 -440 0 0 {name=p69 lab=vbn}
C {ipin.sym} -400 -420 0 0 {name=p70 lab=vbnc}
C {iopin.sym} -400 -400 0 0 {name=p71 lab=fold_p}
C {iopin.sym} -400 -380 0 0 {name=p72 lab=fold_n}
