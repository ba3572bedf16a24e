v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -100 80 -100 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vdd dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vss dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp_int dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn_int dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=ota_out dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=vg dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vbp dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=vbpc dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=vbn dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=vbnc dir=in}
B 5 77.5 37.5 82.5 42.5 {name=fold_p dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=fold_n dir=inout}
T {vdd} -55 -105 0 0 0.15 0.15 {}
T {vss} -55 -85 0 0 0.15 0.15 {}
T {inp_int} -55 -65 0 0 0.15 0.15 {}
T {inn_int} -55 -45 0 0 0.15 0.15 {}
T {ota_out} 55 -105 0 1 0.15 0.15 {}
T {vg} -55 -5 0 0 0.15 0.15 {}
T {vbp} -55 15 0 0 0.15 0.15 {}
T {vbpc} -55 35 0 0 0.15 0.15 {}
T {vbn} -55 55 0 0 0.15 0.15 {}
T {vbnc} -55 75 0 0 0.15 0.15 {}
T {fold_p} 55 35 0 1 0.15 0.15 {}
T {fold_n} 55 55 0 1 0.15 0.15 {}
T {@symname} -50 -140 0 0 0.2 0.2 {}
T {@name} -50 125 0 0 0.2 0.2 {}
