v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE, ALWAYS ON} -40 -520 0 0 0.3 0.3 {}
T {OTA BIAS LINES, OFF WHILE EN_BIAS IS LOW} 560 -520 0 0 0.3 0.3 {}
T {DAC UNIT BIAS, ALWAYS ON} 1520 -520 0 0 0.3 0.3 {}
T {ENABLE} 2000 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=8 W=4.8 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vss}
T {10 units of 0.5 uA: the diode that
sets the bench node, same unit as the sinks} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2 L=8 W=4.8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=p5 lab=pref}
C {lab_pin.sym} 220 0 0 0 {name=p6 lab=ibias}
C {lab_pin.sym} 260 30 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=p8 lab=vss}
T {4 units: 2 uA into pref} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=p10 lab=pref}
C {lab_pin.sym} 20 -270 0 1 {name=p11 lab=pref}
C {lab_pin.sym} 20 -300 0 1 {name=p12 lab=vdd}
T {PMOS unit, 2 uA} -60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -300 0 0 {name=M4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -330 0 1 {name=p13 lab=vdd}
C {lab_pin.sym} 220 -300 0 0 {name=p14 lab=pref}
C {lab_pin.sym} 260 -270 0 1 {name=p15 lab=vg}
C {lab_pin.sym} 260 -300 0 1 {name=p16 lab=vdd}
T {2 uA into R1, a copy of M3} 200 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=R1 W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -230 0 1 {name=p17 lab=vg}
C {lab_pin.sym} 400 -170 0 1 {name=p18 lab=vss}
C {lab_pin.sym} 380 -200 0 0 {name=p19 lab=vss}
T {about 100 kohm at 2 uA: vg 0.19 to 0.22 V,
pair source 0.45 to 0.70 V at 0.6 V in,
wells forward-biased 0.21 V or less at 70 C.
2 uA into 100 kohm rather than 1 uA into
180, so C1 recovers with a 2 us time constant} 330 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -300 0 0 {name=M7 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=p20 lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=p21 lab=pref}
C {lab_pin.sym} 660 -270 0 1 {name=p22 lab=vbn}
C {lab_pin.sym} 660 -300 0 1 {name=p23 lab=vdd}
T {2 uA into the vbn diode, stays on
so that vbn rises from its own diode
and not by charge sharing with ibias} 580 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M8 L=8 W=4.8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=p24 lab=vbn}
C {lab_pin.sym} 620 0 0 0 {name=p25 lab=vbn}
C {lab_pin.sym} 660 30 0 1 {name=p26 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=p27 lab=vss}
T {4 units: sinks of 25 units carry 12.5 uA} 600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 200 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=p28 lab=vbn}
C {lab_pin.sym} 620 200 0 0 {name=p29 lab=en_n}
C {lab_pin.sym} 660 230 0 1 {name=p30 lab=vss}
C {lab_pin.sym} 660 200 0 1 {name=p31 lab=vss}
T {sinks off} 600 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=M10 L=8 W=4.8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=p32 lab=vbp}
C {lab_pin.sym} 860 0 0 0 {name=p33 lab=vbn}
C {lab_pin.sym} 900 30 0 1 {name=p34 lab=vss}
C {lab_pin.sym} 900 0 0 1 {name=p35 lab=vss}
T {tail current taken from vbn, so the
tail can never run ahead of the sinks
while the lines come up after en_bias} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -300 0 0 {name=M11 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 -330 0 1 {name=p36 lab=vdd}
C {lab_pin.sym} 860 -300 0 0 {name=p37 lab=vbp}
C {lab_pin.sym} 900 -270 0 1 {name=p38 lab=vbp}
C {lab_pin.sym} 900 -300 0 1 {name=p39 lab=vdd}
T {tail of 9 units: 18 uA} 840 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -450 0 0 {name=M12 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 -480 0 1 {name=p40 lab=vdd}
C {lab_pin.sym} 860 -450 0 0 {name=p41 lab=en_bias}
C {lab_pin.sym} 900 -420 0 1 {name=p42 lab=vbp}
C {lab_pin.sym} 900 -450 0 1 {name=p43 lab=vdd}
T {tail off} 940 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -300 0 0 {name=M13 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 -330 0 1 {name=p44 lab=vdd}
C {lab_pin.sym} 1100 -300 0 0 {name=p45 lab=vbp}
C {lab_pin.sym} 1140 -270 0 1 {name=p46 lab=vbnc}
C {lab_pin.sym} 1140 -300 0 1 {name=p47 lab=vdd}
T {about 1 uA} 1080 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=M14 L=5 W=0.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=p48 lab=vbnc}
C {lab_pin.sym} 1100 0 0 0 {name=p49 lab=vbnc}
C {lab_pin.sym} 1140 30 0 1 {name=p50 lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=p51 lab=vss}
T {W/L 0.17 against 5 for the cascodes:
folded nodes at 0.155 to 0.195 V, midway
between the sinks' and the cascodes'
vdsat + 50 mV at 0.35 V out} 1080 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 200 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 170 0 1 {name=p52 lab=vbnc}
C {lab_pin.sym} 1100 200 0 0 {name=p53 lab=en_n}
C {lab_pin.sym} 1140 230 0 1 {name=p54 lab=vss}
C {lab_pin.sym} 1140 200 0 1 {name=p55 lab=vss}
T {cascodes off} 1080 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=M16 L=8 W=4.8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=p56 lab=vbpc}
C {lab_pin.sym} 1340 0 0 0 {name=p57 lab=vbn}
C {lab_pin.sym} 1380 30 0 1 {name=p58 lab=vss}
C {lab_pin.sym} 1380 0 0 1 {name=p59 lab=vss}
T {2 units: 1 uA} 1320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -300 0 0 {name=M17 L=4 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -330 0 1 {name=p60 lab=vdd}
C {lab_pin.sym} 1340 -300 0 0 {name=p61 lab=vbpc}
C {lab_pin.sym} 1380 -270 0 1 {name=p62 lab=vbpc}
C {lab_pin.sym} 1380 -300 0 1 {name=p63 lab=vdd}
T {W/L 2.25: mirror drains 0.13 to 0.16 V
below vdd. That keeps the mirror 50 mV
above its vdsat and leaves its cascodes
enough at ff_hot and at 0.85 V out on 1.14 V} 1320 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -450 0 0 {name=M18 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -480 0 1 {name=p64 lab=vdd}
C {lab_pin.sym} 1340 -450 0 0 {name=p65 lab=en_bias}
C {lab_pin.sym} 1380 -420 0 1 {name=p66 lab=vbpc}
C {lab_pin.sym} 1380 -450 0 1 {name=p67 lab=vdd}
T {mirror cascodes off} 1420 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M19 L=8 W=4.8 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p68 lab=vdac}
C {lab_pin.sym} 1580 0 0 0 {name=p69 lab=ibias}
C {lab_pin.sym} 1620 30 0 1 {name=p70 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=p71 lab=vss}
T {6 units: 3 uA. At power-up the unit
gates follow vdd up, and this current
pulls vdac down to its value} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=M20 L=20 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=p72 lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=p73 lab=vdac}
C {lab_pin.sym} 1620 -270 0 1 {name=p74 lab=vdac}
C {lab_pin.sym} 1620 -300 0 1 {name=p75 lab=vdd}
T {32 single sections of the DAC unit
(a unit is 4 of them in series, 4.2 times
less current): about 22 nA a unit.
Short replica at 3 uA, so the 15 pF line
settles with a 0.7 us time constant} 1560 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 -300 0 0 {name=M5 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2060 -330 0 1 {name=p76 lab=vdd}
C {lab_pin.sym} 2020 -300 0 0 {name=p77 lab=en_bias}
C {lab_pin.sym} 2060 -270 0 1 {name=p78 lab=en_n}
C {lab_pin.sym} 2060 -300 0 1 {name=p79 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 0 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 1 {name=p80 lab=en_n}
C {lab_pin.sym} 2020 0 0 0 {name=p81 lab=en_bias}
C {lab_pin.sym} 2060 30 0 1 {name=p82 lab=vss}
C {lab_pin.sym} 2060 0 0 1 {name=p83 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=10 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=p94 lab=vg}
C {lab_pin.sym} 400 430 0 1 {name=p95 lab=vss}
T {20 pF, ten 2 pF units. The pair wells couple
about 1 pF into vg. Without C1 a 0.1 V input
step moves vg by 56 mV and out takes 0.7 us
to settle within 1 mV. With it vg moves 6 mV
and out settles in 0.33 us. C1 also holds the
gates still under the signal, which costs
3 to 7% of the unity-gain frequency} 330 460 0 0 0.2 0.2 {}
C {iopin.sym} -400 -500 0 0 {name=p84 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p85 lab=vss}
C {iopin.sym} -400 -460 0 0 {name=p86 lab=ibias}
C {ipin.sym} -400 -440 0 0 {name=p87 lab=en_bias}
C {opin.sym} -400 -420 0 0 {name=p88 lab=vg}
C {opin.sym} -400 -400 0 0 {name=p89 lab=vbp}
C {opin.sym} -400 -380 0 0 {name=p90 lab=vbpc}
C {opin.sym} -400 -360 0 0 {name=p91 lab=vbn}
C {opin.sym} -400 -340 0 0 {name=p92 lab=vbnc}
C {opin.sym} -400 -320 0 0 {name=p93 lab=vdac}
