v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {drosa_ota.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -100 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -80 -80 0 0 {name=p2 lab=vss}
C {lab_pin.sym} -80 -60 0 0 {name=p3 lab=inp_int}
C {lab_pin.sym} -80 -40 0 0 {name=p4 lab=inn_int}
C {lab_pin.sym} -80 0 0 0 {name=p5 lab=vg}
C {lab_pin.sym} -80 20 0 0 {name=p6 lab=vbp}
C {lab_pin.sym} -80 40 0 0 {name=p7 lab=vbpc}
C {lab_pin.sym} -80 60 0 0 {name=p8 lab=vbn}
C {lab_pin.sym} -80 80 0 0 {name=p9 lab=vbnc}
C {lab_pin.sym} 80 -100 0 1 {name=p10 lab=ota_out}
C {lab_pin.sym} 80 40 0 1 {name=p11 lab=fold_p}
C {lab_pin.sym} 80 60 0 1 {name=p12 lab=fold_n}
C {drosa_trim_dac.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 320 -100 0 0 {name=p13 lab=vdd}
C {lab_pin.sym} 320 -80 0 0 {name=p14 lab=vss}
C {lab_pin.sym} 320 -60 0 0 {name=p15 lab=vdac}
C {lab_pin.sym} 320 -40 0 0 {name=p16 lab=code0}
C {lab_pin.sym} 320 -20 0 0 {name=p17 lab=code1}
C {lab_pin.sym} 320 0 0 0 {name=p18 lab=code2}
C {lab_pin.sym} 320 20 0 0 {name=p19 lab=code3}
C {lab_pin.sym} 320 40 0 0 {name=p20 lab=code4}
C {lab_pin.sym} 320 60 0 0 {name=p21 lab=code5}
C {lab_pin.sym} 320 80 0 0 {name=p22 lab=half}
C {lab_pin.sym} 480 -100 0 1 {name=p23 lab=fold_p}
C {lab_pin.sym} 480 -80 0 1 {name=p24 lab=fold_n}
T {No estimated loads: the core is simulated extracted, with its wiring and the n-well to substrate capacitance of the pair wells} 680 -120 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p37 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p38 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p39 lab=inp_int}
C {ipin.sym} -400 -140 0 0 {name=p40 lab=inn_int}
C {opin.sym} -400 -120 0 0 {name=p41 lab=ota_out}
C {ipin.sym} -400 -100 0 0 {name=p42 lab=vg}
C {ipin.sym} -400 -80 0 0 {name=p43 lab=vbp}
C {ipin.sym} -400 -60 0 0 {name=p44 lab=vbpc}
C {ipin.sym} -400 -40 0 0 {name=p45 lab=vbn}
C {ipin.sym} -400 -20 0 0 {name=p46 lab=vbnc}
C {ipin.sym} -400 0 0 0 {name=p47 lab=vdac}
C {ipin.sym} -400 20 0 0 {name=p48 lab=code0}
C {ipin.sym} -400 40 0 0 {name=p49 lab=code1}
C {ipin.sym} -400 60 0 0 {name=p50 lab=code2}
C {ipin.sym} -400 80 0 0 {name=p51 lab=code3}
C {ipin.sym} -400 100 0 0 {name=p52 lab=code4}
C {ipin.sym} -400 120 0 0 {name=p53 lab=code5}
C {ipin.sym} -400 140 0 0 {name=p54 lab=half}
