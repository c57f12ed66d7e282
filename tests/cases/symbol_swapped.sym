v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include tapmux3.spice"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 7 0 -100 0 -80 {}
L 7 0 100 0 80 {}
L 7 -80 -50 -60 -50 {}
L 7 -80 -30 -60 -30 {}
L 7 -80 -10 -60 -10 {}
L 7 -80 10 -60 10 {}
L 7 -80 30 -60 30 {}
L 7 -80 50 -60 50 {}
L 7 80 0 60 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=in1 dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=in0 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=in2 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=sel0 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=sel1 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=en dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {vdd} -8 -76 0 0 0.2 0.2 {}
T {vss} -8 64 0 0 0.2 0.2 {}
T {in0} -55 -56 0 0 0.2 0.2 {}
T {in1} -55 -36 0 0 0.2 0.2 {}
T {in2} -55 -16 0 0 0.2 0.2 {}
T {sel0} -55 4 0 0 0.2 0.2 {}
T {sel1} -55 24 0 0 0.2 0.2 {}
T {en} -55 44 0 0 0.2 0.2 {}
T {out} 55 -6 0 1 0.2 0.2 {}
T {@symname} -28 -8 0 0 0.3 0.3 {}
T {@name} 65 -100 0 0 0.2 0.2 {}
T {test input: tapmux3 with the boxes of in0 and in1 in swapped order} -52 105 0 0 0.1 0.1 {}
