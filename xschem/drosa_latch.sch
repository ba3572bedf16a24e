v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -240 0 0 {name=p3 lab=ota_out}
C {ipin.sym} -800 -210 0 0 {name=p4 lab=vref}
C {ipin.sym} -800 -180 0 0 {name=p5 lab=lclk}
C {opin.sym} -800 -150 0 0 {name=p6 lab=cmp}
T {STRONGARM} -420 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 0 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} -180 30 0 1 {name=p8 lab=oa}
C {lab_pin.sym} -220 0 0 0 {name=p9 lab=ob}
C {lab_pin.sym} -180 0 0 1 {name=p10 lab=vdd}
T {W/L 1/0.5: pair sigma 22 mV, x0.03 at the input (tt)} -300 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p11 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=p12 lab=ob}
C {lab_pin.sym} 180 0 0 0 {name=p13 lab=oa}
C {lab_pin.sym} 220 0 0 1 {name=p14 lab=vdd}
T {W/L 1/0.5: as M5} 160 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 0 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=p15 lab=vdd}
C {lab_pin.sym} -380 30 0 1 {name=p16 lab=oa}
C {lab_pin.sym} -420 0 0 0 {name=p17 lab=lclk}
C {lab_pin.sym} -380 0 0 1 {name=p18 lab=vdd}
T {W/L 1/0.5: precharge within the 3 us lclk low, L for low leakage} -560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p19 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=p20 lab=ob}
C {lab_pin.sym} 380 0 0 0 {name=p21 lab=lclk}
C {lab_pin.sym} 420 0 0 1 {name=p22 lab=vdd}
T {W/L 1/0.5: as M7} 380 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 150 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 120 0 1 {name=p23 lab=oa}
C {lab_pin.sym} -180 180 0 1 {name=p24 lab=fa}
C {lab_pin.sym} -220 150 0 0 {name=p25 lab=ob}
C {lab_pin.sym} -180 150 0 1 {name=p26 lab=vss}
T {W/L 1/0.5: pair sigma 6.7 mV, x0.1 at the input (tt)} -300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=p27 lab=ob}
C {lab_pin.sym} 220 180 0 1 {name=p28 lab=fb}
C {lab_pin.sym} 180 150 0 0 {name=p29 lab=oa}
C {lab_pin.sym} 220 150 0 1 {name=p30 lab=vss}
T {W/L 1/0.5: as M3} 160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 150 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 120 0 1 {name=p31 lab=vdd}
C {lab_pin.sym} -380 180 0 1 {name=p32 lab=fa}
C {lab_pin.sym} -420 150 0 0 {name=p33 lab=lclk}
C {lab_pin.sym} -380 150 0 1 {name=p34 lab=vdd}
T {W/L 1/0.5: as M7} -560 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 150 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=p35 lab=vdd}
C {lab_pin.sym} 420 180 0 1 {name=p36 lab=fb}
C {lab_pin.sym} 380 150 0 0 {name=p37 lab=lclk}
C {lab_pin.sym} 420 150 0 1 {name=p38 lab=vdd}
T {W/L 1/0.5: as M7} 380 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 300 0 0 {name=M1 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=p39 lab=fa}
C {lab_pin.sym} -180 330 0 1 {name=p40 lab=tail}
C {lab_pin.sym} -220 300 0 0 {name=p41 lab=ota_out}
C {lab_pin.sym} -180 300 0 1 {name=p42 lab=vss}
T {W/L 4/1 nf 2: pair sigma 3.9 mV, 3 sigma offset 11 mV over 10 seeds at tt and ss_cold} -420 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=M2 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=p43 lab=fb}
C {lab_pin.sym} 220 330 0 1 {name=p44 lab=tail}
C {lab_pin.sym} 180 300 0 0 {name=p45 lab=vref_l}
C {lab_pin.sym} 220 300 0 1 {name=p46 lab=vss}
T {W/L 4/1 nf 2: as M1} 160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M0 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=p47 lab=tail}
C {lab_pin.sym} 20 480 0 1 {name=p48 lab=vss}
C {lab_pin.sym} -20 450 0 0 {name=p49 lab=lclk}
C {lab_pin.sym} 20 450 0 1 {name=p50 lab=vss}
T {W/L 4/0.15 nf 2: 1 mV resolves in 7 ns at ss_cold} -120 500 0 0 0.2 0.2 {}
T {VREF ISOLATION} 560 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 300 0 0 {name=R1 L=108 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 1 {name=p51 lab=vref}
C {lab_pin.sym} 600 330 0 1 {name=p52 lab=vref_l}
C {lab_pin.sym} 580 300 0 0 {name=p53 lab=vss}
T {L 108: 100 kohm, holds the kick on vref_l through the decision} 520 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=p54 lab=vref_l}
C {lab_pin.sym} 800 330 0 1 {name=p55 lab=vss}
T {12 x 12: 295 fF, the gate kick on vref_l matches ota_out (300 fF)} 520 390 0 0 0.2 0.2 {}
T {OUTPUT BUFFERS} 960 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M11 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=p56 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=p57 lab=ia}
C {lab_pin.sym} 980 0 0 0 {name=p58 lab=oa}
C {lab_pin.sym} 1020 0 0 1 {name=p59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=p60 lab=ia}
C {lab_pin.sym} 1020 130 0 1 {name=p61 lab=vss}
C {lab_pin.sym} 980 100 0 0 {name=p62 lab=oa}
C {lab_pin.sym} 1020 100 0 1 {name=p63 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M13 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p64 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=p65 lab=sa}
C {lab_pin.sym} 1180 0 0 0 {name=p66 lab=ia}
C {lab_pin.sym} 1220 0 0 1 {name=p67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=p68 lab=sa}
C {lab_pin.sym} 1220 130 0 1 {name=p69 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=p70 lab=ia}
C {lab_pin.sym} 1220 100 0 1 {name=p71 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=M15 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=p72 lab=vdd}
C {lab_pin.sym} 1020 330 0 1 {name=p73 lab=ib}
C {lab_pin.sym} 980 300 0 0 {name=p74 lab=ob}
C {lab_pin.sym} 1020 300 0 1 {name=p75 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=p76 lab=ib}
C {lab_pin.sym} 1020 430 0 1 {name=p77 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=p78 lab=ob}
C {lab_pin.sym} 1020 400 0 1 {name=p79 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=M17 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=p80 lab=vdd}
C {lab_pin.sym} 1220 330 0 1 {name=p81 lab=sb}
C {lab_pin.sym} 1180 300 0 0 {name=p82 lab=ib}
C {lab_pin.sym} 1220 300 0 1 {name=p83 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=p84 lab=sb}
C {lab_pin.sym} 1220 430 0 1 {name=p85 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=p86 lab=ib}
C {lab_pin.sym} 1220 400 0 1 {name=p87 lab=vss}
T {Minimum inverters, so oa and ob load the same whatever the SR state} 960 480 0 0 0.2 0.2 {}
T {NAND SR LATCH} 1360 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M19 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=p88 lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=p89 lab=cmp}
C {lab_pin.sym} 1380 0 0 0 {name=p90 lab=sa}
C {lab_pin.sym} 1420 0 0 1 {name=p91 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 0 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1570 -30 0 1 {name=p92 lab=vdd}
C {lab_pin.sym} 1570 30 0 1 {name=p93 lab=cmp}
C {lab_pin.sym} 1530 0 0 0 {name=p94 lab=qb}
C {lab_pin.sym} 1570 0 0 1 {name=p95 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=p96 lab=cmp}
C {lab_pin.sym} 1420 130 0 1 {name=p97 lab=n1}
C {lab_pin.sym} 1380 100 0 0 {name=p98 lab=sa}
C {lab_pin.sym} 1420 100 0 1 {name=p99 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=p100 lab=n1}
C {lab_pin.sym} 1420 230 0 1 {name=p101 lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=p102 lab=qb}
C {lab_pin.sym} 1420 200 0 1 {name=p103 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=M23 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=p104 lab=vdd}
C {lab_pin.sym} 1420 330 0 1 {name=p105 lab=qb}
C {lab_pin.sym} 1380 300 0 0 {name=p106 lab=sb}
C {lab_pin.sym} 1420 300 0 1 {name=p107 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 300 0 0 {name=M24 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1570 270 0 1 {name=p108 lab=vdd}
C {lab_pin.sym} 1570 330 0 1 {name=p109 lab=qb}
C {lab_pin.sym} 1530 300 0 0 {name=p110 lab=cmp}
C {lab_pin.sym} 1570 300 0 1 {name=p111 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=p112 lab=qb}
C {lab_pin.sym} 1420 430 0 1 {name=p113 lab=n2}
C {lab_pin.sym} 1380 400 0 0 {name=p114 lab=sb}
C {lab_pin.sym} 1420 400 0 1 {name=p115 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=p116 lab=n2}
C {lab_pin.sym} 1420 530 0 1 {name=p117 lab=vss}
C {lab_pin.sym} 1380 500 0 0 {name=p118 lab=cmp}
C {lab_pin.sym} 1420 500 0 1 {name=p119 lab=vss}
T {W 1: drives the kit buf_1 and the other NAND} 1360 570 0 0 0.2 0.2 {}
T {WIRING ESTIMATES} -420 580 0 0 0.4 0.4 {}
C {capa.sym} -400 680 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} -400 650 0 1 {name=p120 lab=oa}
C {lab_pin.sym} -400 710 0 1 {name=p121 lab=vss}
C {capa.sym} -300 680 0 0 {name=C3 value=2f m=1}
C {lab_pin.sym} -300 650 0 1 {name=p122 lab=ob}
C {lab_pin.sym} -300 710 0 1 {name=p123 lab=vss}
C {capa.sym} -200 680 0 0 {name=C4 value=1f m=1}
C {lab_pin.sym} -200 650 0 1 {name=p124 lab=fa}
C {lab_pin.sym} -200 710 0 1 {name=p125 lab=vss}
C {capa.sym} -100 680 0 0 {name=C5 value=1f m=1}
C {lab_pin.sym} -100 650 0 1 {name=p126 lab=fb}
C {lab_pin.sym} -100 710 0 1 {name=p127 lab=vss}
C {capa.sym} 0 680 0 0 {name=C6 value=1f m=1}
C {lab_pin.sym} 0 650 0 1 {name=p128 lab=tail}
C {lab_pin.sym} 0 710 0 1 {name=p129 lab=vss}
C {capa.sym} 100 680 0 0 {name=C7 value=2f m=1}
C {lab_pin.sym} 100 650 0 1 {name=p130 lab=ota_out}
C {lab_pin.sym} 100 710 0 1 {name=p131 lab=vss}
C {capa.sym} 200 680 0 0 {name=C8 value=2f m=1}
C {lab_pin.sym} 200 650 0 1 {name=p132 lab=vref_l}
C {lab_pin.sym} 200 710 0 1 {name=p133 lab=vss}
C {capa.sym} 300 680 0 0 {name=C9 value=2f m=1}
C {lab_pin.sym} 300 650 0 1 {name=p134 lab=cmp}
C {lab_pin.sym} 300 710 0 1 {name=p135 lab=vss}
T {Estimates of wiring, a few fF a net} -420 740 0 0 0.2 0.2 {}
